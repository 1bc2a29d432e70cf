/* Written by splitdelay.characterise (python3 -m splitdelay.characterise --out build/char --lib build/lib --verilog build/verilog); do not edit. */
/* The sds_clock_delay tables hold with VCTRL at 1.84 V. */
library (splitdelay_ss) {
  comment : "sds_clock_delay tables hold with VCTRL at 1.84 V";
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
  nom_temperature : 125;
  nom_voltage : 3;
  operating_conditions (ss) {
    process : 1;
    temperature : 125;
    voltage : 3;
  }
  default_operating_conditions : ss;
  voltage_map (VDD, 3);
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
    cell_leakage_power : 0.24063;
    leakage_power () {
      when : "!A & A_N";
      value : 0.24064;
    }
    leakage_power () {
      when : "A & !A_N";
      value : 0.24062;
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
      capacitance : 0.006034;
      rise_capacitance : 0.006033;
      fall_capacitance : 0.006036;
      max_transition : 0.35;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.006112;
      rise_capacitance : 0.006111;
      fall_capacitance : 0.006114;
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
          "0.10331, 0.13335, 0.20029, 0.34777", \
          "0.11723, 0.14676, 0.21309, 0.36023", \
          "0.15042, 0.18079, 0.24758, 0.39292", \
          "0.21988, 0.25287, 0.32220, 0.47143" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.09759, 0.13074, 0.20547, 0.37166", \
          "0.09853, 0.13084, 0.20467, 0.37095", \
          "0.10539, 0.13749, 0.20987, 0.37188", \
          "0.12712, 0.15777, 0.22738, 0.38663" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.10552, 0.13636, 0.20483, 0.35537", \
          "0.11873, 0.14905, 0.21694, 0.36720", \
          "0.15146, 0.18237, 0.25043, 0.39873", \
          "0.22067, 0.25402, 0.32428, 0.47586" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.09065, 0.12322, 0.19662, 0.35991", \
          "0.09338, 0.12516, 0.19762, 0.36068", \
          "0.10211, 0.13377, 0.20490, 0.36400", \
          "0.12507, 0.15596, 0.22523, 0.38222" );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (energy_template) {
          values ( \
          "0.12780, 0.14041, 0.16772, 0.22643", \
          "0.12957, 0.14134, 0.16774, 0.22596", \
          "0.14373, 0.15405, 0.17800, 0.23264", \
          "0.18284, 0.19249, 0.21373, 0.26307" );
        }
        fall_power (energy_template) {
          values ( \
          "0.12686, 0.13947, 0.16678, 0.22548", \
          "0.12862, 0.14040, 0.16679, 0.22503", \
          "0.14279, 0.15310, 0.17706, 0.23179", \
          "0.18200, 0.19161, 0.21280, 0.26578" );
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
          "0.10460, 0.13452, 0.20132, 0.34869", \
          "0.11844, 0.14790, 0.21414, 0.36118", \
          "0.15158, 0.18188, 0.24860, 0.39387", \
          "0.22098, 0.25394, 0.32320, 0.47237" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.09840, 0.13175, 0.20665, 0.37295", \
          "0.09931, 0.13179, 0.20578, 0.37215", \
          "0.10617, 0.13838, 0.21086, 0.37298", \
          "0.12764, 0.15848, 0.22822, 0.38761" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.10669, 0.13742, 0.20579, 0.35625", \
          "0.11991, 0.15015, 0.21793, 0.36811", \
          "0.15260, 0.18345, 0.25141, 0.39967", \
          "0.22174, 0.25504, 0.32528, 0.47683" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.09152, 0.12427, 0.19784, 0.36122", \
          "0.09415, 0.12610, 0.19874, 0.36193", \
          "0.10297, 0.13466, 0.20593, 0.36514", \
          "0.12562, 0.15665, 0.22609, 0.38324" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
          "0.12686, 0.13947, 0.16678, 0.22548", \
          "0.12862, 0.14040, 0.16679, 0.22503", \
          "0.14279, 0.15310, 0.17706, 0.23179", \
          "0.18200, 0.19161, 0.21280, 0.26578" );
        }
        fall_power (energy_template) {
          values ( \
          "0.12780, 0.14041, 0.16772, 0.22643", \
          "0.12957, 0.14134, 0.16774, 0.22596", \
          "0.14373, 0.15405, 0.17800, 0.23264", \
          "0.18284, 0.19249, 0.21373, 0.26307" );
        }
      }
    }
  }
  cell (sds_clock_delay) {
    area : 112.8960;
    cell_leakage_power : 0.32063;
    leakage_power () {
      when : "!A";
      value : 0.32086;
    }
    leakage_power () {
      when : "A";
      value : 0.32041;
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
      capacitance : 0.014447;
      rise_capacitance : 0.014446;
      fall_capacitance : 0.014448;
      max_transition : 0.35;
    }
    pin (VCTRL) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.013817;
      rise_capacitance : 0.013816;
      fall_capacitance : 0.013818;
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
          "0.18997, 0.20976, 0.24568, 0.31064", \
          "0.18959, 0.20926, 0.24504, 0.30991", \
          "0.19882, 0.21849, 0.25424, 0.31919", \
          "0.22577, 0.24529, 0.28100, 0.34600" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.04576, 0.06246, 0.09597, 0.16797", \
          "0.04574, 0.06245, 0.09600, 0.16798", \
          "0.04589, 0.06271, 0.09657, 0.16850", \
          "0.04645, 0.06365, 0.09790, 0.16988" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.13411, 0.15619, 0.20379, 0.30507", \
          "0.14474, 0.16666, 0.21398, 0.31520", \
          "0.16773, 0.18935, 0.23604, 0.33690", \
          "0.21049, 0.23199, 0.27742, 0.37693" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.05111, 0.07738, 0.13494, 0.26196", \
          "0.05120, 0.07745, 0.13496, 0.26196", \
          "0.05175, 0.07785, 0.13516, 0.26201", \
          "0.05376, 0.07960, 0.13581, 0.26211" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
          "0.07829, 0.07965, 0.08314, 0.08701", \
          "0.07507, 0.07631, 0.07966, 0.08344", \
          "0.07857, 0.07964, 0.08274, 0.08625", \
          "0.09980, 0.10032, 0.10242, 0.10474" );
        }
        fall_power (energy_template) {
          values ( \
          "0.20006, 0.20187, 0.20508, 0.20864", \
          "0.19670, 0.19826, 0.20122, 0.20471", \
          "0.19873, 0.19984, 0.20212, 0.20524", \
          "0.21484, 0.21576, 0.21794, 0.22065" );
        }
      }
    }
  }
  cell (sds_sample_latch) {
    area : 112.8960;
    cell_leakage_power : 0.49396;
    leakage_power () {
      when : "!D & !CK & D_N";
      value : 0.45523;
    }
    leakage_power () {
      when : "D & !CK & !D_N";
      value : 0.45523;
    }
    leakage_power () {
      when : "!D & CK & D_N";
      value : 0.45522;
    }
    leakage_power () {
      when : "D & CK & !D_N";
      value : 0.61015;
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
      capacitance : 0.005936;
      rise_capacitance : 0.005935;
      fall_capacitance : 0.005936;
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
          "-0.03010" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
          "0.08772" );
        }
        fall_constraint (constraint_template) {
          values ( \
          "0.03850" );
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.006014;
      rise_capacitance : 0.006014;
      fall_capacitance : 0.006015;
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
          "-0.03010" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
          "0.03850" );
        }
        fall_constraint (constraint_template) {
          values ( \
          "0.08772" );
        }
      }
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002778;
      rise_capacitance : 0.002778;
      fall_capacitance : 0.002779;
      max_transition : 0.35;
      clock : true;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        fall_constraint (pulse_template) {
          values ("0.46714");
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
          "0.51122, 0.56122, 0.65997, 0.87112", \
          "0.51928, 0.56928, 0.66803, 0.87919", \
          "0.53939, 0.58939, 0.68812, 0.89928", \
          "0.58652, 0.63648, 0.73517, 0.94630" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.07962, 0.13298, 0.25999, 0.55551", \
          "0.07955, 0.13297, 0.26000, 0.55550", \
          "0.07965, 0.13298, 0.26000, 0.55551", \
          "0.07975, 0.13302, 0.25999, 0.55550" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.41186, 0.45835, 0.54140, 0.70206", \
          "0.42069, 0.46718, 0.55021, 0.71084", \
          "0.43996, 0.48645, 0.56949, 0.73015", \
          "0.47647, 0.52295, 0.60619, 0.76711" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.07601, 0.11660, 0.20218, 0.39829", \
          "0.07597, 0.11660, 0.20216, 0.39825", \
          "0.07606, 0.11661, 0.20219, 0.39829", \
          "0.07602, 0.11675, 0.20256, 0.39869" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          values ( \
          "0.24750, 0.25283, 0.25671, 0.25802", \
          "0.24525, 0.25058, 0.25446, 0.25577", \
          "0.24248, 0.24781, 0.25170, 0.25301", \
          "0.24314, 0.24851, 0.25247, 0.25379" );
        }
        fall_power (energy_template) {
          values ( \
          "0.22983, 0.24329, 0.25242, 0.25581", \
          "0.22766, 0.24104, 0.25013, 0.25352", \
          "0.22471, 0.23814, 0.24727, 0.25075", \
          "0.22320, 0.23785, 0.24776, 0.25193" );
        }
      }
      timing () {
        related_pin : "D_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
          "0.51122, 0.56122, 0.65997, 0.87112", \
          "0.51928, 0.56928, 0.66803, 0.87919", \
          "0.53939, 0.58939, 0.68812, 0.89928", \
          "0.58652, 0.63648, 0.73517, 0.94630" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.07962, 0.13298, 0.25999, 0.55551", \
          "0.07955, 0.13297, 0.26000, 0.55550", \
          "0.07965, 0.13298, 0.26000, 0.55551", \
          "0.07975, 0.13302, 0.25999, 0.55550" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.41186, 0.45835, 0.54140, 0.70206", \
          "0.42069, 0.46718, 0.55021, 0.71084", \
          "0.43996, 0.48645, 0.56949, 0.73015", \
          "0.47647, 0.52295, 0.60619, 0.76711" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.07601, 0.11660, 0.20218, 0.39829", \
          "0.07597, 0.11660, 0.20216, 0.39825", \
          "0.07606, 0.11661, 0.20219, 0.39829", \
          "0.07602, 0.11675, 0.20256, 0.39869" );
        }
      }
      internal_power () {
        related_pin : "D_N";
        rise_power (energy_template) {
          values ( \
          "0.24750, 0.25283, 0.25671, 0.25802", \
          "0.24525, 0.25058, 0.25446, 0.25577", \
          "0.24248, 0.24781, 0.25170, 0.25301", \
          "0.24314, 0.24851, 0.25247, 0.25379" );
        }
        fall_power (energy_template) {
          values ( \
          "0.22983, 0.24329, 0.25242, 0.25581", \
          "0.22766, 0.24104, 0.25013, 0.25352", \
          "0.22471, 0.23814, 0.24727, 0.25075", \
          "0.22320, 0.23785, 0.24776, 0.25193" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template) {
          values ( \
          "0.92396, 0.97354, 1.07195, 1.28306", \
          "0.93420, 0.98378, 1.08219, 1.29330", \
          "0.96108, 1.01066, 1.10907, 1.32018", \
          "1.02064, 1.07022, 1.16863, 1.37974" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.07877, 0.13215, 0.25944, 0.55532", \
          "0.07877, 0.13214, 0.25943, 0.55532", \
          "0.07877, 0.13215, 0.25944, 0.55532", \
          "0.07882, 0.13216, 0.25943, 0.55533" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.67666, 0.72157, 0.80356, 0.96758", \
          "0.68690, 0.73181, 0.81379, 0.97781", \
          "0.71377, 0.75868, 0.84067, 1.00469", \
          "0.77333, 0.81824, 0.90023, 1.06425" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.07196, 0.11234, 0.20174, 0.40353", \
          "0.07196, 0.11234, 0.20174, 0.40353", \
          "0.07196, 0.11234, 0.20174, 0.40353", \
          "0.07202, 0.11234, 0.20175, 0.40354" );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
          "0.33142, 0.33655, 0.34049, 0.34185", \
          "0.33077, 0.33590, 0.33984, 0.34120", \
          "0.33047, 0.33561, 0.33954, 0.34090", \
          "0.33220, 0.33733, 0.34127, 0.34263" );
        }
        fall_power (energy_template) {
          values ( \
          "0.26760, 0.30298, 0.33275, 0.33969", \
          "0.26694, 0.30232, 0.33210, 0.33904", \
          "0.26665, 0.30203, 0.33180, 0.33874", \
          "0.26834, 0.30373, 0.33352, 0.34046" );
        }
      }
    }
  }
  cell (sds_deskew_latch) {
    area : 112.8960;
    cell_leakage_power : 0.16973;
    leakage_power () {
      when : "!D & !CK";
      value : 0.20789;
    }
    leakage_power () {
      when : "D & !CK";
      value : 0.14878;
    }
    leakage_power () {
      when : "!D & CK";
      value : 0.13707;
    }
    leakage_power () {
      when : "D & CK";
      value : 0.18519;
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
      capacitance : 0.003521;
      rise_capacitance : 0.003529;
      fall_capacitance : 0.003513;
      max_transition : 0.35;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          values ( \
          "-0.06164" );
        }
        fall_constraint (constraint_template) {
          values ( \
          "0.16852" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
          "0.07337" );
        }
        fall_constraint (constraint_template) {
          values ( \
          "-0.14031" );
        }
      }
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002612;
      rise_capacitance : 0.002612;
      fall_capacitance : 0.002612;
      max_transition : 0.35;
      clock : true;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          values ("0.31629");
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
          "0.28555, 0.33322, 0.43212, 0.64331", \
          "0.29104, 0.33870, 0.43760, 0.64880", \
          "0.30137, 0.34897, 0.44781, 0.65902", \
          "0.32643, 0.37396, 0.47270, 0.68391" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.12242, 0.17778, 0.30616, 0.60036", \
          "0.12242, 0.17777, 0.30616, 0.60036", \
          "0.12270, 0.17799, 0.30625, 0.60038", \
          "0.12410, 0.17917, 0.30702, 0.60072" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.34657, 0.39007, 0.47289, 0.63490", \
          "0.35255, 0.39604, 0.47886, 0.64088", \
          "0.36250, 0.40592, 0.48871, 0.65073", \
          "0.38810, 0.43166, 0.51469, 0.67703" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.11523, 0.15379, 0.23876, 0.43279", \
          "0.11528, 0.15382, 0.23877, 0.43280", \
          "0.11548, 0.15401, 0.23891, 0.43285", \
          "0.11712, 0.15566, 0.24032, 0.43374" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          values ( \
          "0.04827, 0.04869, 0.04924, 0.04981", \
          "0.04758, 0.04800, 0.04855, 0.04912", \
          "0.04728, 0.04766, 0.04817, 0.04874", \
          "0.04961, 0.04977, 0.05011, 0.05060" );
        }
        fall_power (energy_template) {
          values ( \
          "0.07604, 0.07717, 0.07797, 0.07839", \
          "0.07539, 0.07652, 0.07732, 0.07780", \
          "0.07497, 0.07606, 0.07683, 0.07750", \
          "0.07669, 0.07783, 0.07851, 0.08017" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
          "0.56512, 0.61309, 0.71212, 0.92332", \
          "0.57482, 0.62279, 0.72181, 0.93301", \
          "0.59773, 0.64570, 0.74473, 0.95592", \
          "0.64229, 0.69025, 0.78928, 1.00047" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.12398, 0.17917, 0.30735, 0.60135", \
          "0.12398, 0.17917, 0.30735, 0.60135", \
          "0.12400, 0.17918, 0.30735, 0.60135", \
          "0.12398, 0.17918, 0.30735, 0.60136" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.43298, 0.47613, 0.55888, 0.72139", \
          "0.44278, 0.48593, 0.56867, 0.73118", \
          "0.46585, 0.50898, 0.59170, 0.75422", \
          "0.51079, 0.55390, 0.63662, 0.79917" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.11313, 0.15217, 0.23790, 0.43252", \
          "0.11313, 0.15217, 0.23790, 0.43252", \
          "0.11315, 0.15220, 0.23792, 0.43252", \
          "0.11336, 0.15237, 0.23806, 0.43261" );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
          "0.10165, 0.10197, 0.10240, 0.10299", \
          "0.10107, 0.10139, 0.10182, 0.10241", \
          "0.10100, 0.10132, 0.10175, 0.10234", \
          "0.10309, 0.10341, 0.10384, 0.10443" );
        }
        fall_power (energy_template) {
          values ( \
          "0.09121, 0.09246, 0.09333, 0.09356", \
          "0.09066, 0.09190, 0.09278, 0.09301", \
          "0.09059, 0.09183, 0.09270, 0.09293", \
          "0.09279, 0.09402, 0.09488, 0.09512" );
        }
      }
    }
  }
}
