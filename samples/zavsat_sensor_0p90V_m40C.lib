library (zavsat_sensor_0p90V_m40C) {
  comment : "Zavsat sensor_0p90V_m40C: mos_tt, 0.9 V, -40.0 C; every table from the project's own ngspice runs";
  comment : "sg13g2_dfrbp_1 CK->Q: scaling calculator from device fits, anchors at 9 (VDD, T) points";
  comment : "other cells: direct transient runs at this corner";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 0.9;
  voltage_map (VDD, 0.9);
  voltage_map (VSS, 0);
  operating_conditions (sensor_0p90V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 0.9;
  }
  default_operating_conditions : sensor_0p90V_m40C;
  lu_table_template (zavsat_delay_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00241058;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00109071;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00334261;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.404064, 0.529143", \
            "0.453459, 0.578217" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.369996, 0.486389", \
            "0.420375, 0.536784" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0335155, 0.191112", \
            "0.0335568, 0.191112" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0300866, 0.168827", \
            "0.0301066, 0.168836" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00216176;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00233146;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.037697, 0.156909", \
            "0.0778516, 0.198351" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0630918, 0.284123", \
            "0.0983812, 0.321806" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0258618, 0.189801", \
            "0.0314836, 0.189803" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.044926, 0.327411", \
            "0.0454564, 0.32741" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0436713, 0.163542", \
            "0.0843727, 0.204998" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0737922, 0.293565", \
            "0.114833, 0.336395" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0311534, 0.195462", \
            "0.0338342, 0.195463" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0449303, 0.327409", \
            "0.0449324, 0.327409" \
          );
        }
      }
    }
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00214175;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0324286, 0.151969", \
            "0.0717287, 0.19323" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0317448, 0.140817", \
            "0.0734229, 0.184484" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0195934, 0.183509", \
            "0.0276408, 0.183508" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0170261, 0.160552", \
            "0.0237265, 0.16055" \
          );
        }
      }
    }
  }
  cell (sg13g2_buf_4) {
    area : 14.5152;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00297389;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.125818, 0.168633", \
            "0.168176, 0.210846" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.105973, 0.145272", \
            "0.14728, 0.18632" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0326765, 0.0696219", \
            "0.0326877, 0.0696502" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0273544, 0.0624663", \
            "0.0273566, 0.0625167" \
          );
        }
      }
    }
  }
}
