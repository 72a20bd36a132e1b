library (zavsat_sensor_0p90V_m40C) {
  comment : "Zavsat sensor_0p90V_m40C: mos_tt, 0.9 V, -40.0 C; every table from the project's own ngspice runs";
  comment : "sequential cells (sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_slgcp_1): scaling calculator from device fits, anchors at 9 (VDD, T) points";
  comment : "other cells: direct transient runs at this corner";
  comment : "left out, its model missed an accuracy gate (the run's report says which): sg13g2_dfrbp_2 CLK->Q_N";
  comment : "left out, its model missed an accuracy gate (the run's report says which): sg13g2_slgcp_1 CLK->GCLK";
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
    cell_footprint : "dfrbp";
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
      rise_capacitance : 0.00248916;
      fall_capacitance : 0.002332;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00109071;
      rise_capacitance : 0.00108517;
      fall_capacitance : 0.00109625;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00334261;
      rise_capacitance : 0.00331042;
      fall_capacitance : 0.0033748;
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
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.282181, 0.444302", \
            "0.332189, 0.493882" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.305089, 0.488444", \
            "0.354145, 0.53761" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0501664, 0.209643", \
            "0.0501735, 0.209636" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0626212, 0.209309", \
            "0.062674, 0.209321" \
          );
        }
      }
    }
  }
  cell (sg13g2_dfrbp_2) {
    area : 54.432;
    cell_footprint : "dfrbp";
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
      capacitance : 0.00241419;
      rise_capacitance : 0.00249609;
      fall_capacitance : 0.00233229;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00109072;
      rise_capacitance : 0.00108517;
      fall_capacitance : 0.00109627;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00334282;
      rise_capacitance : 0.00331069;
      fall_capacitance : 0.00337496;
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
            "0.49403, 0.56655", \
            "0.54371, 0.615984" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.434999, 0.50451", \
            "0.485625, 0.554957" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0377341, 0.108908", \
            "0.0376943, 0.108916" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0334141, 0.100292", \
            "0.0334293, 0.100299" \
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
  cell (sg13g2_sdfbbp_1) {
    area : 63.504;
    cell_footprint : "sdfbbp";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      next_state : "(SCE*SCD)+(!SCE*D)";
      clocked_on : "CLK";
      clear : "!RESET_B";
      preset : "!SET_B";
      clear_preset_var1 : "H";
      clear_preset_var2 : "L";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00241212;
      rise_capacitance : 0.00249182;
      fall_capacitance : 0.00233242;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00131703;
      rise_capacitance : 0.00135874;
      fall_capacitance : 0.00127532;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00139656;
      rise_capacitance : 0.00144176;
      fall_capacitance : 0.00135136;
    }
    pin (SCD) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0013347;
      rise_capacitance : 0.00135439;
      fall_capacitance : 0.00131502;
    }
    pin (SCE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00253661;
      rise_capacitance : 0.00271631;
      fall_capacitance : 0.00235691;
    }
    pin (SET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00417012;
      rise_capacitance : 0.00428004;
      fall_capacitance : 0.0040602;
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
            "0.6306, 0.756449", \
            "0.680902, 0.806356" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.530675, 0.647877", \
            "0.579949, 0.697164" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0346232, 0.192343", \
            "0.0346571, 0.19234" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0317683, 0.170646", \
            "0.0317737, 0.170644" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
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
            "0.431645, 0.585261", \
            "0.480733, 0.633938" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.518705, 0.687355", \
            "0.568986, 0.737378" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0491243, 0.204396", \
            "0.0491349, 0.204395" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0598703, 0.199779", \
            "0.059867, 0.199779" \
          );
        }
      }
    }
  }
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    cell_footprint : "dlhq";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00176133;
      rise_capacitance : 0.00181822;
      fall_capacitance : 0.00170444;
    }
    pin (GATE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00205072;
      rise_capacitance : 0.00206342;
      fall_capacitance : 0.00203802;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.313167, 0.438476", \
            "0.36053, 0.485603" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.33405, 0.451113", \
            "0.38288, 0.500055" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0305694, 0.190344", \
            "0.0305594, 0.190345" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0294486, 0.168383", \
            "0.0294263, 0.168378" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.35434, 0.479402", \
            "0.401307, 0.526322" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.312938, 0.429735", \
            "0.358326, 0.47536" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0302467, 0.190337", \
            "0.0301941, 0.190338" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0286626, 0.168339", \
            "0.028674, 0.168348" \
          );
        }
      }
    }
  }
  cell (sg13g2_dllrq_1) {
    area : 29.0304;
    cell_footprint : "dllrq";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    latch (IQ, IQN) {
      enable : "!GATE_N";
      data_in : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00175424;
      rise_capacitance : 0.0018079;
      fall_capacitance : 0.00170059;
    }
    pin (GATE_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00204965;
      rise_capacitance : 0.00206792;
      fall_capacitance : 0.00203137;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0023075;
      rise_capacitance : 0.00235007;
      fall_capacitance : 0.00226493;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "GATE_N";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.43398, 0.568747", \
            "0.480265, 0.614739" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.33388, 0.45381", \
            "0.380482, 0.500644" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0401952, 0.196052", \
            "0.0402116, 0.196051" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0319452, 0.169719", \
            "0.0319652, 0.169714" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.39215, 0.526559", \
            "0.439673, 0.573742" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.342169, 0.461681", \
            "0.387503, 0.507153" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0397165, 0.196004", \
            "0.0397074, 0.195994" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0310987, 0.169663", \
            "0.0310157, 0.16967" \
          );
        }
      }
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_footprint : "nand2";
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
      rise_capacitance : 0.00227196;
      fall_capacitance : 0.00205157;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00233146;
      rise_capacitance : 0.00239078;
      fall_capacitance : 0.00227213;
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
    cell_footprint : "inv";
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
      rise_capacitance : 0.00219648;
      fall_capacitance : 0.00208703;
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
    cell_footprint : "buf";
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
      rise_capacitance : 0.00318991;
      fall_capacitance : 0.00275787;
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
