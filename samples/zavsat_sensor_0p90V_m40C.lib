library (zavsat_sensor_0p90V_m40C) {
  comment : "Zavsat sensor_0p90V_m40C: mos_tt, 0.9 V, -40.0 C; every table from the project's own ngspice runs";
  comment : "sg13g2_dfrbp_1 CK->Q: scaling calculator from device fits, anchors at 6 (VDD, T) points";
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
      capacitance : 0.00241383;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0010917;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00334681;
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
            "0.398523, 0.523536", \
            "0.438693, 0.563706" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.366659, 0.483134", \
            "0.406754, 0.52323" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.033749, 0.191994", \
            "0.0337522, 0.191994" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0303487, 0.169261", \
            "0.0303457, 0.169261" \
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
      capacitance : 0.00216451;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00233497;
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
            "0.0377141, 0.156935", \
            "0.0778578, 0.198355" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0631084, 0.284145", \
            "0.0983834, 0.321812" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.025851, 0.189796", \
            "0.0314433, 0.189795" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0449106, 0.327406", \
            "0.0454347, 0.327406" \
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
            "0.0436938, 0.163575", \
            "0.0843726, 0.205009" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0738201, 0.293601", \
            "0.114826, 0.336394" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0311357, 0.195462", \
            "0.0337934, 0.195462" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0449136, 0.327406", \
            "0.0449165, 0.327406" \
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
      capacitance : 0.00214435;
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
            "0.0324534, 0.151996", \
            "0.0717366, 0.193237" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0317671, 0.140851", \
            "0.0734356, 0.184489" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0195634, 0.183504", \
            "0.0275936, 0.183504" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0169956, 0.160544", \
            "0.0236859, 0.160544" \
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
      capacitance : 0.00297802;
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
            "0.125854, 0.168672", \
            "0.168183, 0.210852" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.106, 0.145299", \
            "0.147283, 0.186323" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.032669, 0.0696123", \
            "0.0326667, 0.0696477" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0273392, 0.0624567", \
            "0.0273466, 0.0625073" \
          );
        }
      }
    }
  }
}
