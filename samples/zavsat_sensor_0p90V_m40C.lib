library (zavsat_sensor_0p90V_m40C) {
  comment : "Zavsat sensor_0p90V_m40C: mos_tt, 0.9 V, -40.0 C; every table from the project's own ngspice runs";
  comment : "sequential cells (sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_slgcp_1): scaling calculator from device fits, 9 (VDD, T) anchors per table entry, its middle supply placed at the crossing a first fit predicts";
  comment : "other cells: direct transient runs at this corner";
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
            "0.403899, 0.529023", \
            "0.453863, 0.578201" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.370012, 0.48664", \
            "0.421259, 0.537121" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0334273, 0.190299", \
            "0.0335686, 0.190341" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0299888, 0.167929", \
            "0.0299382, 0.167756" \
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
            "0.282251, 0.444359", \
            "0.333281, 0.493993" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.30498, 0.488455", \
            "0.35457, 0.537582" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0501772, 0.208967", \
            "0.050176, 0.208991" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.06257, 0.208927", \
            "0.0626301, 0.208802" \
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
            "0.493789, 0.566373", \
            "0.543992, 0.616129" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.434978, 0.504644", \
            "0.486388, 0.555481" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0377495, 0.108536", \
            "0.037799, 0.108531" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0333678, 0.099912", \
            "0.0332796, 0.0997961" \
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
            "0.289743, 0.393603", \
            "0.341139, 0.444351" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.323296, 0.446401", \
            "0.373188, 0.496174" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0486126, 0.137864", \
            "0.0486568, 0.137792" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0617926, 0.155078", \
            "0.0617552, 0.154958" \
          );
        }
      }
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
            "0.630626, 0.756541", \
            "0.680969, 0.805992" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.530737, 0.648202", \
            "0.580051, 0.697053" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0345255, 0.191496", \
            "0.0345947, 0.191555" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0316673, 0.169828", \
            "0.0316544, 0.169725" \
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
            "0.431739, 0.585357", \
            "0.480949, 0.633619" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.518834, 0.687573", \
            "0.569184, 0.73703" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0491141, 0.203689", \
            "0.0491732, 0.20371" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0598482, 0.19934", \
            "0.0598336, 0.199279" \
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
            "0.313137, 0.438361", \
            "0.360691, 0.485301" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.334121, 0.451375", \
            "0.383145, 0.499922" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0303905, 0.18943", \
            "0.0303672, 0.189543" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0293818, 0.167534", \
            "0.0293571, 0.167378" \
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
            "0.354265, 0.479233", \
            "0.401385, 0.525699" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.313023, 0.430011", \
            "0.35836, 0.475102" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0301043, 0.189414", \
            "0.0300758, 0.189511" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0285749, 0.167512", \
            "0.0285938, 0.167407" \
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
            "0.433935, 0.568738", \
            "0.480582, 0.614454" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.333875, 0.453993", \
            "0.380896, 0.500615" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0402006, 0.195246", \
            "0.0402215, 0.195292" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0319238, 0.168831", \
            "0.0319109, 0.168737" \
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
            "0.392149, 0.526465", \
            "0.439555, 0.572885" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.342291, 0.46199", \
            "0.387452, 0.506696" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0396747, 0.195117", \
            "0.0397042, 0.195185" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0310209, 0.168824", \
            "0.0309656, 0.168779" \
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
