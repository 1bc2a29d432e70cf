/* Written by splitdelay.characterise (python3 -m splitdelay.characterise --out build/char --lib build/lib --verilog build/verilog); do not edit. */
library (splitdelay_ss) {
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
  default_max_transition : 1;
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
      capacitance : 0.005790;
      rise_capacitance : 0.005789;
      fall_capacitance : 0.005790;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.005949;
      rise_capacitance : 0.005948;
      fall_capacitance : 0.005949;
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
          "0.10001, 0.12099, 0.16164, 0.24156", \
          "0.11325, 0.13387, 0.17430, 0.25420", \
          "0.15159, 0.17115, 0.21031, 0.28900", \
          "0.23333, 0.25612, 0.29784, 0.37570" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.08957, 0.10587, 0.14340, 0.23424", \
          "0.08880, 0.10563, 0.14343, 0.23429", \
          "0.09391, 0.10848, 0.14533, 0.23552", \
          "0.12480, 0.13715, 0.16583, 0.24376" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.10190, 0.12330, 0.16549, 0.24970", \
          "0.11466, 0.13578, 0.17784, 0.26212", \
          "0.15224, 0.17231, 0.21301, 0.29598", \
          "0.23369, 0.25624, 0.29850, 0.37992" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.08290, 0.09983, 0.13891, 0.23220", \
          "0.08425, 0.10119, 0.13987, 0.23258", \
          "0.09100, 0.10598, 0.14320, 0.23421", \
          "0.12230, 0.13456, 0.16345, 0.24229" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
          "0.12529, 0.13131, 0.14406, 0.17082", \
          "0.12645, 0.13208, 0.14452, 0.17124", \
          "0.14331, 0.14763, 0.15799, 0.18241", \
          "0.18885, 0.19348, 0.20300, 0.22398" );
        }
        fall_power (energy_template) {
          values ( \
          "0.12472, 0.13135, 0.14501, 0.17286", \
          "0.12580, 0.13196, 0.14528, 0.17314", \
          "0.14250, 0.14713, 0.15814, 0.18362", \
          "0.18779, 0.19226, 0.20174, 0.22316" );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A_N";
      max_capacitance : 0.035;
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
          "0.10100, 0.12143, 0.16142, 0.24077", \
          "0.11423, 0.13436, 0.17415, 0.25347", \
          "0.15248, 0.17168, 0.21032, 0.28847", \
          "0.23421, 0.25657, 0.29780, 0.37524" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.08998, 0.10607, 0.14359, 0.23482", \
          "0.08932, 0.10587, 0.14363, 0.23486", \
          "0.09442, 0.10887, 0.14565, 0.23608", \
          "0.12491, 0.13713, 0.16592, 0.24426" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.10280, 0.12372, 0.16533, 0.24906", \
          "0.11559, 0.13627, 0.17777, 0.26156", \
          "0.15313, 0.17287, 0.21310, 0.29560", \
          "0.23450, 0.25667, 0.29848, 0.37956" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.08339, 0.10019, 0.13932, 0.23297", \
          "0.08482, 0.10155, 0.14024, 0.23334", \
          "0.09159, 0.10648, 0.14361, 0.23490", \
          "0.12237, 0.13453, 0.16355, 0.24288" );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (energy_template) {
          values ( \
          "0.12423, 0.13009, 0.14261, 0.16915", \
          "0.12544, 0.13095, 0.14320, 0.16969", \
          "0.14234, 0.14662, 0.15689, 0.18115", \
          "0.18788, 0.19247, 0.20194, 0.22289" );
        }
        fall_power (energy_template) {
          values ( \
          "0.12558, 0.13204, 0.14548, 0.17312", \
          "0.12671, 0.13275, 0.14588, 0.17352", \
          "0.14345, 0.14805, 0.15895, 0.18428", \
          "0.18868, 0.19312, 0.20256, 0.22395" );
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
    }
    pin (VCTRL) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.013814;
      rise_capacitance : 0.013813;
      fall_capacitance : 0.013815;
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
          "0.19069, 0.21048, 0.24640, 0.31136", \
          "0.19114, 0.21081, 0.24659, 0.31147", \
          "0.20397, 0.22352, 0.25905, 0.32368", \
          "0.23446, 0.25404, 0.29016, 0.35590" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.04548, 0.06231, 0.09591, 0.16791", \
          "0.04547, 0.06230, 0.09592, 0.16792", \
          "0.04546, 0.06235, 0.09603, 0.16802", \
          "0.04657, 0.06421, 0.09936, 0.17099" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.13410, 0.15621, 0.20382, 0.30512", \
          "0.14524, 0.16724, 0.21469, 0.31598", \
          "0.17360, 0.19505, 0.24163, 0.34243", \
          "0.22171, 0.24318, 0.28844, 0.38778" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.05102, 0.07730, 0.13490, 0.26194", \
          "0.05103, 0.07731, 0.13490, 0.26195", \
          "0.05131, 0.07753, 0.13495, 0.26194", \
          "0.05405, 0.07990, 0.13633, 0.26221" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
          "0.08471, 0.08422, 0.08519, 0.08805", \
          "0.08165, 0.08105, 0.08188, 0.08466", \
          "0.08522, 0.08446, 0.08499, 0.08745", \
          "0.10670, 0.10539, 0.10502, 0.10648" );
        }
        fall_power (energy_template) {
          values ( \
          "0.20257, 0.20382, 0.20647, 0.20971", \
          "0.19945, 0.20053, 0.20299, 0.20620", \
          "0.20188, 0.20239, 0.20406, 0.20686", \
          "0.22269, 0.22208, 0.22213, 0.22342" );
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
      capacitance : 0.006064;
      rise_capacitance : 0.006064;
      fall_capacitance : 0.006064;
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
          "0.08875" );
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
      capacitance : 0.006114;
      rise_capacitance : 0.006114;
      fall_capacitance : 0.006114;
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002778;
      rise_capacitance : 0.002777;
      fall_capacitance : 0.002778;
      clock : true;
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
          "0.51084, 0.56083, 0.65958, 0.87074", \
          "0.51913, 0.56913, 0.66789, 0.87905", \
          "0.53911, 0.58912, 0.68788, 0.89904", \
          "0.59466, 0.64462, 0.74333, 0.95448" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.07947, 0.13291, 0.25997, 0.55550", \
          "0.07948, 0.13292, 0.25998, 0.55550", \
          "0.07949, 0.13294, 0.25999, 0.55551", \
          "0.07950, 0.13289, 0.25994, 0.55548" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.41179, 0.45827, 0.54132, 0.70197", \
          "0.42090, 0.46739, 0.55041, 0.71104", \
          "0.44197, 0.48847, 0.57146, 0.73206", \
          "0.48930, 0.53576, 0.61891, 0.77971" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.07587, 0.11652, 0.20213, 0.39827", \
          "0.07588, 0.11651, 0.20210, 0.39824", \
          "0.07589, 0.11649, 0.20206, 0.39819", \
          "0.07590, 0.11665, 0.20236, 0.39848" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          values ( \
          "0.25693, 0.25684, 0.25723, 0.23695", \
          "0.25484, 0.25475, 0.25513, 0.23416", \
          "0.25203, 0.25194, 0.25230, 0.22963", \
          "0.25314, 0.25304, 0.25333, 0.22523" );
        }
        fall_power (energy_template) {
          values ( \
          "0.25596, 0.25549, 0.25564, 0.25594", \
          "0.25381, 0.25334, 0.25349, 0.25379", \
          "0.25094, 0.25047, 0.25062, 0.25095", \
          "0.25197, 0.25148, 0.25162, 0.25209" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template) {
          values ( \
          "0.92389, 0.97346, 1.07188, 1.28300", \
          "0.93418, 0.98375, 1.08216, 1.29328", \
          "0.96147, 1.01104, 1.10945, 1.32058", \
          "1.02924, 1.07882, 1.17723, 1.38835" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.07867, 0.13208, 0.25940, 0.55531", \
          "0.07867, 0.13208, 0.25940, 0.55531", \
          "0.07867, 0.13208, 0.25940, 0.55531", \
          "0.07866, 0.13208, 0.25940, 0.55531" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.67667, 0.72158, 0.80356, 0.96759", \
          "0.68695, 0.73185, 0.81384, 0.97786", \
          "0.71427, 0.75917, 0.84116, 1.00519", \
          "0.78207, 0.82697, 0.90896, 1.07298" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.07185, 0.11226, 0.20171, 0.40352", \
          "0.07184, 0.11226, 0.20171, 0.40352", \
          "0.07184, 0.11226, 0.20171, 0.40351", \
          "0.07185, 0.11226, 0.20171, 0.40352" );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
          "0.33997, 0.33987, 0.33721, 0.24979", \
          "0.33931, 0.33921, 0.33628, 0.24622", \
          "0.33880, 0.33869, 0.33488, 0.23765", \
          "0.33975, 0.33961, 0.33256, 0.21694" );
        }
        fall_power (energy_template) {
          values ( \
          "0.33922, 0.33877, 0.33894, 0.33890", \
          "0.33856, 0.33812, 0.33829, 0.33821", \
          "0.33805, 0.33761, 0.33777, 0.33759", \
          "0.33899, 0.33855, 0.33871, 0.33820" );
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
      capacitance : 0.003523;
      rise_capacitance : 0.003532;
      fall_capacitance : 0.003514;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          values ( \
          "-0.06072" );
        }
        fall_constraint (constraint_template) {
          values ( \
          "0.16955" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
          "0.07234" );
        }
        fall_constraint (constraint_template) {
          values ( \
          "-0.14124" );
        }
      }
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002612;
      rise_capacitance : 0.002611;
      fall_capacitance : 0.002613;
      clock : true;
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
          "0.28591, 0.33357, 0.43248, 0.64367", \
          "0.29212, 0.33978, 0.43869, 0.64989", \
          "0.30445, 0.35204, 0.45088, 0.66210", \
          "0.33648, 0.38382, 0.48230, 0.69331" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.12236, 0.17775, 0.30614, 0.60035", \
          "0.12236, 0.17775, 0.30614, 0.60035", \
          "0.12237, 0.17777, 0.30616, 0.60036", \
          "0.12416, 0.17898, 0.30670, 0.60049" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.34689, 0.39038, 0.47319, 0.63533", \
          "0.35385, 0.39733, 0.48015, 0.64230", \
          "0.36538, 0.40880, 0.49158, 0.65374", \
          "0.39876, 0.44196, 0.52455, 0.68663" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.11518, 0.15375, 0.23874, 0.43276", \
          "0.11519, 0.15376, 0.23874, 0.43276", \
          "0.11521, 0.15380, 0.23878, 0.43277", \
          "0.11641, 0.15480, 0.23945, 0.43307" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          values ( \
          "0.04925, 0.04929, 0.04960, 0.03890", \
          "0.04854, 0.04858, 0.04889, 0.03793", \
          "0.04830, 0.04831, 0.04858, 0.03711", \
          "0.05096, 0.05075, 0.05076, 0.03773" );
        }
        fall_power (energy_template) {
          values ( \
          "0.07927, 0.07887, 0.07867, 0.07850", \
          "0.07862, 0.07822, 0.07802, 0.07785", \
          "0.07817, 0.07774, 0.07752, 0.07737", \
          "0.08053, 0.07992, 0.07952, 0.07933" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
          "0.56516, 0.61315, 0.71217, 0.92337", \
          "0.57508, 0.62306, 0.72208, 0.93329", \
          "0.60043, 0.64841, 0.74743, 0.95862", \
          "0.65432, 0.70230, 0.80132, 1.01251" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.12393, 0.17914, 0.30733, 0.60134", \
          "0.12392, 0.17915, 0.30733, 0.60135", \
          "0.12393, 0.17914, 0.30733, 0.60134", \
          "0.12393, 0.17915, 0.30733, 0.60135" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.43308, 0.47623, 0.55897, 0.72148", \
          "0.44307, 0.48622, 0.56896, 0.73147", \
          "0.46824, 0.51137, 0.59410, 0.75661", \
          "0.52282, 0.56590, 0.64860, 0.81113" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.11305, 0.15211, 0.23786, 0.43250", \
          "0.11304, 0.15211, 0.23787, 0.43251", \
          "0.11305, 0.15212, 0.23787, 0.43251", \
          "0.11314, 0.15222, 0.23795, 0.43254" );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
          "0.10260, 0.10255, 0.10241, 0.07225", \
          "0.10208, 0.10204, 0.10187, 0.07063", \
          "0.10205, 0.10200, 0.10175, 0.06759", \
          "0.10421, 0.10416, 0.10367, 0.06251" );
        }
        fall_power (energy_template) {
          values ( \
          "0.09441, 0.09416, 0.09405, 0.09371", \
          "0.09393, 0.09367, 0.09356, 0.09321", \
          "0.09383, 0.09357, 0.09346, 0.09306", \
          "0.09628, 0.09600, 0.09587, 0.09536" );
        }
      }
    }
  }
}
