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
      capacitance : 0.00241066;
      rise_capacitance : 0.00248922;
      fall_capacitance : 0.00233209;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00109078;
      rise_capacitance : 0.00108523;
      fall_capacitance : 0.00109633;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00334276;
      rise_capacitance : 0.00331051;
      fall_capacitance : 0.003375;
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
            "0.403907, 0.529033", \
            "0.453871, 0.578207" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.370017, 0.486649", \
            "0.421275, 0.537127" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0334661, 0.190299", \
            "0.0335421, 0.190345" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0299886, 0.167934", \
            "0.0299482, 0.167755" \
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
            "0.28226, 0.444368", \
            "0.333285, 0.494" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.304984, 0.488463", \
            "0.354578, 0.537586" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0501735, 0.208967", \
            "0.0501844, 0.20899" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0625701, 0.208924", \
            "0.0626094, 0.208806" \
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
      capacitance : 0.00241428;
      rise_capacitance : 0.00249618;
      fall_capacitance : 0.00233238;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00109079;
      rise_capacitance : 0.00108523;
      fall_capacitance : 0.00109635;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00334297;
      rise_capacitance : 0.00331078;
      fall_capacitance : 0.00337516;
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
            "0.493798, 0.566377", \
            "0.543997, 0.616137" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.434988, 0.504652", \
            "0.486399, 0.555487" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.037741, 0.108528", \
            "0.0378619, 0.108531" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0333532, 0.0999036", \
            "0.0332956, 0.0998049" \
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
            "0.289751, 0.393612", \
            "0.341146, 0.444356" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.323304, 0.446407", \
            "0.373197, 0.496182" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0486637, 0.137865", \
            "0.0486317, 0.137789" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0618073, 0.155072", \
            "0.0617302, 0.154947" \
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
      capacitance : 0.00241221;
      rise_capacitance : 0.00249191;
      fall_capacitance : 0.00233251;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00131713;
      rise_capacitance : 0.00135884;
      fall_capacitance : 0.00127542;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0013966;
      rise_capacitance : 0.00144179;
      fall_capacitance : 0.00135141;
    }
    pin (SCD) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00133476;
      rise_capacitance : 0.00135445;
      fall_capacitance : 0.00131507;
    }
    pin (SCE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00253673;
      rise_capacitance : 0.00271642;
      fall_capacitance : 0.00235704;
    }
    pin (SET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00417027;
      rise_capacitance : 0.00428013;
      fall_capacitance : 0.0040604;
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
            "0.630625, 0.756546", \
            "0.680971, 0.805993" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.530737, 0.648208", \
            "0.580051, 0.697056" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0345607, 0.191499", \
            "0.0345602, 0.191546" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0316541, 0.169826", \
            "0.0316181, 0.169722" \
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
            "0.431745, 0.58536", \
            "0.480946, 0.633619" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.518847, 0.68758", \
            "0.569186, 0.737035" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0491083, 0.203682", \
            "0.0491489, 0.203709" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.059863, 0.199333", \
            "0.0598295, 0.199285" \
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
      capacitance : 0.0017614;
      rise_capacitance : 0.00181829;
      fall_capacitance : 0.00170452;
    }
    pin (GATE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.0020508;
      rise_capacitance : 0.00206349;
      fall_capacitance : 0.00203811;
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
            "0.313136, 0.438359", \
            "0.36069, 0.4853" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.334136, 0.451384", \
            "0.38316, 0.49993" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0303984, 0.189432", \
            "0.0304162, 0.189542" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.029399, 0.167537", \
            "0.0293707, 0.167381" \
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
            "0.354275, 0.479245", \
            "0.401393, 0.525707" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.313033, 0.430021", \
            "0.358372, 0.475113" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0300506, 0.189416", \
            "0.0300805, 0.189506" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0286125, 0.167516", \
            "0.028588, 0.167414" \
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
      capacitance : 0.00175432;
      rise_capacitance : 0.00180797;
      fall_capacitance : 0.00170068;
    }
    pin (GATE_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00204973;
      rise_capacitance : 0.00206799;
      fall_capacitance : 0.00203147;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0023076;
      rise_capacitance : 0.00235013;
      fall_capacitance : 0.00226507;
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
            "0.433938, 0.568744", \
            "0.480588, 0.614462" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.333881, 0.453999", \
            "0.3809, 0.500622" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0401842, 0.195242", \
            "0.0402442, 0.195295" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0319007, 0.168834", \
            "0.0318834, 0.168744" \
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
            "0.392161, 0.526477", \
            "0.439565, 0.572888" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.342295, 0.462003", \
            "0.387464, 0.506707" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0396881, 0.195116", \
            "0.0397129, 0.195184" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0310075, 0.168831", \
            "0.0309945, 0.168778" \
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
      capacitance : 0.00216195;
      rise_capacitance : 0.00227213;
      fall_capacitance : 0.00205177;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00233156;
      rise_capacitance : 0.00239087;
      fall_capacitance : 0.00227224;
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
            "0.0377048, 0.156917", \
            "0.0778596, 0.198359" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0630968, 0.284129", \
            "0.0983886, 0.321815" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0258714, 0.189802", \
            "0.0314882, 0.189801" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0449156, 0.32741", \
            "0.0454518, 0.327411" \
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
            "0.0436796, 0.16355", \
            "0.0843805, 0.205007" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0738, 0.293571", \
            "0.114841, 0.336404" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.031162, 0.19546", \
            "0.0338394, 0.195462" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0449299, 0.327406", \
            "0.0449327, 0.32741" \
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
      capacitance : 0.00214196;
      rise_capacitance : 0.00219669;
      fall_capacitance : 0.00208723;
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
            "0.0324428, 0.151978", \
            "0.0717359, 0.193239" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0317534, 0.140826", \
            "0.0734307, 0.184494" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.019585, 0.18351", \
            "0.0276364, 0.18351" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.017001, 0.160552", \
            "0.0237074, 0.160551" \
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
      capacitance : 0.00297399;
      rise_capacitance : 0.00319;
      fall_capacitance : 0.00275798;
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
            "0.125827, 0.168643", \
            "0.168187, 0.210852" \
          );
        }
        cell_fall (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.105982, 0.14528", \
            "0.147289, 0.186328" \
          );
        }
        rise_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0326833, 0.0696198", \
            "0.0326885, 0.069649" \
          );
        }
        fall_transition (zavsat_delay_0) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0273604, 0.062465", \
            "0.0273616, 0.0625159" \
          );
        }
      }
    }
  }
}
