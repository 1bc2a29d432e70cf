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
    cell_leakage_power : 0.19899;
    leakage_power () {
      when : "!D & !CK";
      value : 0.22540;
    }
    leakage_power () {
      when : "D & !CK";
      value : 0.20270;
    }
    leakage_power () {
      when : "!D & CK";
      value : 0.16517;
    }
    leakage_power () {
      when : "D & CK";
      value : 0.20270;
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
      capacitance : 0.003523;
      rise_capacitance : 0.003531;
      fall_capacitance : 0.003515;
      max_transition : 0.35;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          values ( \
          "0.06496" );
        }
        fall_constraint (constraint_template) {
          values ( \
          "0.20646" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
          "0.03850" );
        }
        fall_constraint (constraint_template) {
          values ( \
          "-0.18206" );
        }
      }
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002611;
      rise_capacitance : 0.002610;
      fall_capacitance : 0.002612;
      max_transition : 0.35;
      clock : true;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          values ("0.38662");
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
          "0.30782, 0.36509, 0.47218, 0.68886", \
          "0.31365, 0.37091, 0.47800, 0.69469", \
          "0.32456, 0.38178, 0.48880, 0.70546", \
          "0.35090, 0.40830, 0.51539, 0.73207" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.08767, 0.14508, 0.27105, 0.56039", \
          "0.08770, 0.14507, 0.27105, 0.56038", \
          "0.08777, 0.14518, 0.27112, 0.56041", \
          "0.08876, 0.14628, 0.27202, 0.56083" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.39084, 0.45183, 0.55440, 0.73186", \
          "0.39739, 0.45838, 0.56095, 0.73841", \
          "0.40766, 0.46860, 0.57110, 0.74856", \
          "0.43314, 0.49432, 0.59705, 0.77473" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.10066, 0.14974, 0.23809, 0.42377", \
          "0.10067, 0.14979, 0.23809, 0.42378", \
          "0.10071, 0.14981, 0.23815, 0.42380", \
          "0.10198, 0.15121, 0.23939, 0.42456" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          values ( \
          "0.05165, 0.05957, 0.06388, 0.06426", \
          "0.05105, 0.05898, 0.06328, 0.06366", \
          "0.05079, 0.05869, 0.06296, 0.06332", \
          "0.05283, 0.06054, 0.06467, 0.06492" );
        }
        fall_power (energy_template) {
          values ( \
          "0.10066, 0.10458, 0.10784, 0.10843", \
          "0.10013, 0.10404, 0.10730, 0.10794", \
          "0.09970, 0.10359, 0.10683, 0.10761", \
          "0.10123, 0.10513, 0.10828, 0.10984" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
          "0.58609, 0.64328, 0.75011, 0.96646", \
          "0.59578, 0.65297, 0.75979, 0.97614", \
          "0.61869, 0.67588, 0.78270, 0.99906", \
          "0.66329, 0.72048, 0.82730, 1.04365" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.08786, 0.14532, 0.27102, 0.56028", \
          "0.08786, 0.14532, 0.27102, 0.56027", \
          "0.08786, 0.14532, 0.27102, 0.56028", \
          "0.08784, 0.14531, 0.27101, 0.56027" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.47997, 0.54013, 0.64246, 0.81999", \
          "0.48973, 0.54989, 0.65221, 0.82974", \
          "0.51254, 0.57268, 0.67498, 0.85251", \
          "0.55691, 0.61703, 0.71932, 0.89685" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.09801, 0.14702, 0.23642, 0.42303", \
          "0.09801, 0.14701, 0.23642, 0.42303", \
          "0.09798, 0.14700, 0.23641, 0.42302", \
          "0.09805, 0.14705, 0.23649, 0.42308" );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
          "0.10422, 0.11206, 0.11641, 0.11670", \
          "0.10363, 0.11148, 0.11582, 0.11611", \
          "0.10356, 0.11141, 0.11575, 0.11605", \
          "0.10567, 0.11352, 0.11787, 0.11816" );
        }
        fall_power (energy_template) {
          values ( \
          "0.11578, 0.11990, 0.12335, 0.12397", \
          "0.11522, 0.11934, 0.12278, 0.12341", \
          "0.11508, 0.11920, 0.12264, 0.12327", \
          "0.11711, 0.12121, 0.12464, 0.12527" );
        }
      }
    }
  }
}
