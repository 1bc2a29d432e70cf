/* Written by splitdelay.characterise (python3 -m splitdelay.characterise --out build/char --lib build/lib --verilog build/verilog); do not edit. */
/* The sds_clock_delay tables hold with VCTRL at 1.82 V. */
library (splitdelay_tt) {
  comment : "sds_clock_delay tables hold with VCTRL at 1.82 V";
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 0.35;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.002;
  default_input_pin_cap : 0.002;
  default_output_pin_cap : 0;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 3.3;
  operating_conditions (tt) {
    process : 1;
    temperature : 27;
    voltage : 3.3;
  }
  default_operating_conditions : tt;
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.35");
    index_2 ("0.002, 0.006, 0.015, 0.035");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.35");
    index_2 ("0.002, 0.006, 0.015, 0.035");
  }
  lu_table_template (pulse_template) {
    variable_1 : related_pin_transition;
    index_1 ("0.06");
  }
  lu_table_template (constraint_template) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.06");
    index_2 ("0.06");
  }
  cell (sds_tap) {
    area : 16.1280;
    cell_leakage_power : 0.00000;
    leakage_power () {
      value : 0.00000;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (sds_data_delay) {
    area : 112.8960;
    cell_leakage_power : 0.00216;
    leakage_power () {
      when : "!A & A_N";
      value : 0.00217;
    }
    leakage_power () {
      when : "A & !A_N";
      value : 0.00215;
    }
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
      capacitance : 0.006264;
      rise_capacitance : 0.006263;
      fall_capacitance : 0.006265;
      max_transition : 0.35;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.006342;
      rise_capacitance : 0.006341;
      fall_capacitance : 0.006343;
      max_transition : 0.35;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A_N";
      max_capacitance : 0.035;
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
          "0.07099, 0.09078, 0.13498, 0.23244", \
          "0.08568, 0.10532, 0.14867, 0.24527", \
          "0.11865, 0.13875, 0.18334, 0.27975", \
          "0.18349, 0.20766, 0.25640, 0.35630" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.06654, 0.08867, 0.13868, 0.24976", \
          "0.06829, 0.08979, 0.13835, 0.24833", \
          "0.07608, 0.09672, 0.14435, 0.25152", \
          "0.09491, 0.11639, 0.16292, 0.26675" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.07506, 0.09633, 0.14360, 0.24759", \
          "0.08874, 0.10971, 0.15610, 0.25919", \
          "0.12041, 0.14166, 0.18877, 0.29119", \
          "0.18370, 0.20854, 0.25927, 0.36432" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.06045, 0.08198, 0.13042, 0.23819", \
          "0.06440, 0.08543, 0.13283, 0.23982", \
          "0.07452, 0.09514, 0.14215, 0.24702", \
          "0.09823, 0.11958, 0.16563, 0.26822" );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (energy_template) {
          values ( \
          "0.15964, 0.17586, 0.21141, 0.28818", \
          "0.16840, 0.18292, 0.21586, 0.29013", \
          "0.20228, 0.21491, 0.24389, 0.31164", \
          "0.28340, 0.29643, 0.32368, 0.38396" );
        }
        fall_power (energy_template) {
          values ( \
          "0.15850, 0.17471, 0.21026, 0.28700", \
          "0.16728, 0.18181, 0.21472, 0.28897", \
          "0.20126, 0.21383, 0.24278, 0.31050", \
          "0.28254, 0.29551, 0.32266, 0.38288" );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.035;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
          "0.07190, 0.09162, 0.13574, 0.23310", \
          "0.08656, 0.10612, 0.14942, 0.24596", \
          "0.11943, 0.13953, 0.18407, 0.28042", \
          "0.18434, 0.20842, 0.25709, 0.35697" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.06711, 0.08935, 0.13943, 0.25058", \
          "0.06887, 0.09040, 0.13905, 0.24909", \
          "0.07655, 0.09727, 0.14498, 0.25220", \
          "0.09519, 0.11679, 0.16342, 0.26735" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.07581, 0.09700, 0.14421, 0.24814", \
          "0.08945, 0.11036, 0.15672, 0.25977", \
          "0.12106, 0.14231, 0.18938, 0.29177", \
          "0.18439, 0.20917, 0.25986, 0.36491" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.06098, 0.08261, 0.13114, 0.23902", \
          "0.06493, 0.08603, 0.13351, 0.24061", \
          "0.07493, 0.09569, 0.14279, 0.24774", \
          "0.09848, 0.11992, 0.16612, 0.26885" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
          "0.15850, 0.17471, 0.21026, 0.28700", \
          "0.16728, 0.18181, 0.21472, 0.28897", \
          "0.20126, 0.21383, 0.24278, 0.31050", \
          "0.28254, 0.29551, 0.32266, 0.38288" );
        }
        fall_power (energy_template) {
          values ( \
          "0.15964, 0.17586, 0.21141, 0.28818", \
          "0.16840, 0.18292, 0.21586, 0.29013", \
          "0.20228, 0.21491, 0.24389, 0.31164", \
          "0.28340, 0.29643, 0.32368, 0.38396" );
        }
      }
    }
  }
  cell (sds_clock_delay) {
    area : 112.8960;
    cell_leakage_power : 0.00310;
    leakage_power () {
      when : "!A";
      value : 0.00297;
    }
    leakage_power () {
      when : "A";
      value : 0.00323;
    }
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
      capacitance : 0.015110;
      rise_capacitance : 0.015110;
      fall_capacitance : 0.015111;
      max_transition : 0.35;
    }
    pin (VCTRL) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.014382;
      rise_capacitance : 0.014381;
      fall_capacitance : 0.014383;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 0.035;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
          "0.14036, 0.15352, 0.17720, 0.21968", \
          "0.13923, 0.15230, 0.17583, 0.21817", \
          "0.14501, 0.15807, 0.18163, 0.22406", \
          "0.16266, 0.17549, 0.19889, 0.24158" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.03267, 0.04340, 0.06470, 0.11000", \
          "0.03268, 0.04346, 0.06483, 0.11003", \
          "0.03279, 0.04360, 0.06521, 0.11060", \
          "0.03276, 0.04398, 0.06632, 0.11234" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.09088, 0.10655, 0.14132, 0.21595", \
          "0.10178, 0.11720, 0.15155, 0.22597", \
          "0.12442, 0.13947, 0.17295, 0.24661", \
          "0.16457, 0.17957, 0.21163, 0.28371" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.03763, 0.05663, 0.09870, 0.19084", \
          "0.03780, 0.05681, 0.09869, 0.19082", \
          "0.03838, 0.05715, 0.09864, 0.19078", \
          "0.03973, 0.05875, 0.09916, 0.19069" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
          "0.10219, 0.10221, 0.10494, 0.10833", \
          "0.10168, 0.10152, 0.10396, 0.10709", \
          "0.11662, 0.11623, 0.11832, 0.12109", \
          "0.16971, 0.16848, 0.16972, 0.17042" );
        }
        fall_power (energy_template) {
          values ( \
          "0.25094, 0.25274, 0.25641, 0.26071", \
          "0.24853, 0.24996, 0.25297, 0.25698", \
          "0.26034, 0.26168, 0.26375, 0.26663", \
          "0.30548, 0.30585, 0.30703, 0.30992" );
        }
      }
    }
  }
  cell (sds_sample_latch) {
    area : 112.8960;
    cell_leakage_power : 0.00429;
    leakage_power () {
      when : "!D & !CK & D_N";
      value : 0.00428;
    }
    leakage_power () {
      when : "D & !CK & !D_N";
      value : 0.00428;
    }
    leakage_power () {
      when : "!D & CK & D_N";
      value : 0.00430;
    }
    leakage_power () {
      when : "D & CK & !D_N";
      value : 0.00431;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    latch (IQ, IQN) {
      enable : "!CK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.006183;
      rise_capacitance : 0.006183;
      fall_capacitance : 0.006184;
      max_transition : 0.35;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
          "-0.03010" );
        }
        fall_constraint (constraint_template) {
          values ( \
          "-0.02917" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
          "0.06414" );
        }
        fall_constraint (constraint_template) {
          values ( \
          "0.03748" );
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.006262;
      rise_capacitance : 0.006261;
      fall_capacitance : 0.006263;
      max_transition : 0.35;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
          "-0.02917" );
        }
        fall_constraint (constraint_template) {
          values ( \
          "-0.03010" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
          "0.03748" );
        }
        fall_constraint (constraint_template) {
          values ( \
          "0.06414" );
        }
      }
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002850;
      rise_capacitance : 0.002849;
      fall_capacitance : 0.002850;
      max_transition : 0.35;
      clock : true;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        fall_constraint (pulse_template) {
          values ("0.30101");
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.035;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
          "0.33863, 0.37048, 0.43353, 0.56868", \
          "0.34584, 0.37770, 0.44073, 0.57588", \
          "0.36576, 0.39757, 0.46057, 0.59571", \
          "0.40897, 0.44069, 0.50359, 0.63869" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.05131, 0.08500, 0.16537, 0.35291", \
          "0.05125, 0.08508, 0.16540, 0.35290", \
          "0.05130, 0.08495, 0.16533, 0.35289", \
          "0.05118, 0.08496, 0.16528, 0.35287" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.26909, 0.30020, 0.35660, 0.46778", \
          "0.27577, 0.30686, 0.36327, 0.47446", \
          "0.28970, 0.32082, 0.37733, 0.48864", \
          "0.31249, 0.34357, 0.40023, 0.51202" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.04965, 0.07685, 0.13509, 0.27053", \
          "0.04967, 0.07688, 0.13514, 0.27055", \
          "0.04960, 0.07688, 0.13531, 0.27072", \
          "0.04933, 0.07665, 0.13565, 0.27148" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          values ( \
          "0.30817, 0.31432, 0.31887, 0.32040", \
          "0.30399, 0.31012, 0.31468, 0.31622", \
          "0.30140, 0.30752, 0.31209, 0.31362", \
          "0.30863, 0.31498, 0.31992, 0.32152" );
        }
        fall_power (energy_template) {
          values ( \
          "0.28454, 0.30242, 0.31420, 0.31797", \
          "0.28016, 0.29811, 0.30994, 0.31372", \
          "0.27537, 0.29449, 0.30709, 0.31107", \
          "0.27215, 0.29746, 0.31389, 0.31895" );
        }
      }
      timing () {
        related_pin : "D_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
          "0.33863, 0.37048, 0.43353, 0.56868", \
          "0.34584, 0.37770, 0.44073, 0.57588", \
          "0.36576, 0.39757, 0.46057, 0.59571", \
          "0.40897, 0.44069, 0.50359, 0.63869" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.05131, 0.08500, 0.16537, 0.35291", \
          "0.05125, 0.08508, 0.16540, 0.35290", \
          "0.05130, 0.08495, 0.16533, 0.35289", \
          "0.05118, 0.08496, 0.16528, 0.35287" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.26909, 0.30020, 0.35660, 0.46778", \
          "0.27577, 0.30686, 0.36327, 0.47446", \
          "0.28970, 0.32082, 0.37733, 0.48864", \
          "0.31249, 0.34357, 0.40023, 0.51202" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.04965, 0.07685, 0.13509, 0.27053", \
          "0.04967, 0.07688, 0.13514, 0.27055", \
          "0.04960, 0.07688, 0.13531, 0.27072", \
          "0.04933, 0.07665, 0.13565, 0.27148" );
        }
      }
      internal_power () {
        related_pin : "D_N";
        rise_power (energy_template) {
          values ( \
          "0.30817, 0.31432, 0.31887, 0.32040", \
          "0.30399, 0.31012, 0.31468, 0.31622", \
          "0.30140, 0.30752, 0.31209, 0.31362", \
          "0.30863, 0.31498, 0.31992, 0.32152" );
        }
        fall_power (energy_template) {
          values ( \
          "0.28454, 0.30242, 0.31420, 0.31797", \
          "0.28016, 0.29811, 0.30994, 0.31372", \
          "0.27537, 0.29449, 0.30709, 0.31107", \
          "0.27215, 0.29746, 0.31389, 0.31895" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template) {
          values ( \
          "0.60232, 0.63394, 0.69679, 0.83194", \
          "0.61318, 0.64480, 0.70766, 0.84280", \
          "0.64090, 0.67251, 0.73538, 0.87052", \
          "0.69876, 0.73038, 0.79324, 0.92838" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.05074, 0.08447, 0.16502, 0.35280", \
          "0.05073, 0.08442, 0.16500, 0.35280", \
          "0.05071, 0.08441, 0.16499, 0.35280", \
          "0.05066, 0.08449, 0.16503, 0.35279" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.43358, 0.46375, 0.51939, 0.63251", \
          "0.44446, 0.47462, 0.53027, 0.64338", \
          "0.47212, 0.50228, 0.55792, 0.67104", \
          "0.52971, 0.55985, 0.61549, 0.72860" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.04711, 0.07405, 0.13454, 0.27340", \
          "0.04712, 0.07405, 0.13451, 0.27339", \
          "0.04713, 0.07407, 0.13450, 0.27339", \
          "0.04713, 0.07412, 0.13454, 0.27340" );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
          "0.41090, 0.41691, 0.42156, 0.42317", \
          "0.40999, 0.41600, 0.42065, 0.42225", \
          "0.41087, 0.41689, 0.42154, 0.42314", \
          "0.41714, 0.42316, 0.42782, 0.42942" );
        }
        fall_power (energy_template) {
          values ( \
          "0.32656, 0.36885, 0.41228, 0.42081", \
          "0.32559, 0.36788, 0.41136, 0.41990", \
          "0.32640, 0.36872, 0.41224, 0.42077", \
          "0.33243, 0.37483, 0.41843, 0.42700" );
        }
      }
    }
  }
  cell (sds_deskew_latch) {
    area : 112.8960;
    cell_leakage_power : 0.00157;
    leakage_power () {
      when : "!D & !CK";
      value : 0.00155;
    }
    leakage_power () {
      when : "D & !CK";
      value : 0.00160;
    }
    leakage_power () {
      when : "!D & CK";
      value : 0.00155;
    }
    leakage_power () {
      when : "D & CK";
      value : 0.00160;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    latch (IQ, IQN) {
      enable : "CK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.003651;
      rise_capacitance : 0.003661;
      fall_capacitance : 0.003642;
      max_transition : 0.35;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          values ( \
          "0.04343" );
        }
        fall_constraint (constraint_template) {
          values ( \
          "0.13058" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
          "0.02415" );
        }
        fall_constraint (constraint_template) {
          values ( \
          "-0.11341" );
        }
      }
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002684;
      rise_capacitance : 0.002683;
      fall_capacitance : 0.002684;
      max_transition : 0.35;
      clock : true;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          values ("0.25514");
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.035;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
          "0.20644, 0.24286, 0.31128, 0.44999", \
          "0.20951, 0.24592, 0.31433, 0.45303", \
          "0.21736, 0.25380, 0.32219, 0.46084", \
          "0.23830, 0.27492, 0.34329, 0.48176" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.05655, 0.09298, 0.17286, 0.35603", \
          "0.05648, 0.09300, 0.17287, 0.35603", \
          "0.05669, 0.09330, 0.17310, 0.35611", \
          "0.05848, 0.09484, 0.17426, 0.35672" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.24962, 0.28987, 0.35865, 0.47962", \
          "0.25535, 0.29558, 0.36435, 0.48532", \
          "0.26665, 0.30691, 0.37564, 0.49659", \
          "0.29987, 0.34037, 0.40936, 0.53063" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.06615, 0.09876, 0.15838, 0.28534", \
          "0.06615, 0.09877, 0.15838, 0.28535", \
          "0.06656, 0.09924, 0.15869, 0.28549", \
          "0.06844, 0.10113, 0.16050, 0.28678" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          values ( \
          "0.06498, 0.07445, 0.07933, 0.07956", \
          "0.06428, 0.07375, 0.07862, 0.07884", \
          "0.06517, 0.07458, 0.07936, 0.07950", \
          "0.07360, 0.08256, 0.08675, 0.08646" );
        }
        fall_power (energy_template) {
          values ( \
          "0.12710, 0.13186, 0.13588, 0.13598", \
          "0.12631, 0.13105, 0.13506, 0.13516", \
          "0.12675, 0.13140, 0.13531, 0.13534", \
          "0.13346, 0.13805, 0.14210, 0.14192" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
          "0.38786, 0.42423, 0.49246, 0.63095", \
          "0.39641, 0.43279, 0.50101, 0.63951", \
          "0.41568, 0.45206, 0.52029, 0.65878", \
          "0.44989, 0.48627, 0.55449, 0.69299" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.05655, 0.09309, 0.17279, 0.35596", \
          "0.05661, 0.09305, 0.17279, 0.35597", \
          "0.05653, 0.09309, 0.17279, 0.35596", \
          "0.05656, 0.09306, 0.17278, 0.35597" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.31349, 0.35329, 0.42200, 0.54302", \
          "0.32199, 0.36178, 0.43048, 0.55150", \
          "0.34113, 0.38091, 0.44960, 0.57062", \
          "0.37573, 0.41547, 0.48412, 0.60513" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.06430, 0.09693, 0.15726, 0.28487", \
          "0.06423, 0.09693, 0.15725, 0.28487", \
          "0.06433, 0.09695, 0.15727, 0.28487", \
          "0.06437, 0.09704, 0.15735, 0.28494" );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
          "0.12971, 0.13908, 0.14404, 0.14414", \
          "0.12919, 0.13857, 0.14352, 0.14362", \
          "0.13056, 0.13993, 0.14489, 0.14501", \
          "0.13757, 0.14690, 0.15185, 0.15197" );
        }
        fall_power (energy_template) {
          values ( \
          "0.14440, 0.14942, 0.15371, 0.15406", \
          "0.14385, 0.14889, 0.15317, 0.15352", \
          "0.14512, 0.15013, 0.15441, 0.15476", \
          "0.15254, 0.15748, 0.16166, 0.16199" );
        }
      }
    }
  }
}
