/* Written by splitdelay.characterise (python3 -m splitdelay.characterise --out build/char --lib build/lib --verilog build/verilog); do not edit. */
library (splitdelay_tt) {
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
      capacitance : 0.006012;
      rise_capacitance : 0.006012;
      fall_capacitance : 0.006013;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.006171;
      rise_capacitance : 0.006170;
      fall_capacitance : 0.006172;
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
          "0.06905, 0.08344, 0.11084, 0.16343", \
          "0.08387, 0.09767, 0.12455, 0.17687", \
          "0.12385, 0.13690, 0.16278, 0.21384", \
          "0.19695, 0.21417, 0.24573, 0.30082" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.06137, 0.07208, 0.09584, 0.15250", \
          "0.06018, 0.07168, 0.09598, 0.15269", \
          "0.07038, 0.07884, 0.09950, 0.15434", \
          "0.09449, 0.10432, 0.12420, 0.16982" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.07210, 0.08629, 0.11461, 0.17184", \
          "0.08629, 0.09996, 0.12775, 0.18458", \
          "0.12459, 0.13775, 0.16443, 0.21946", \
          "0.19597, 0.21239, 0.24349, 0.30076" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.05505, 0.06627, 0.09286, 0.15713", \
          "0.05699, 0.06823, 0.09430, 0.15773", \
          "0.06943, 0.07814, 0.10019, 0.16001", \
          "0.09897, 0.10808, 0.12750, 0.17632" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
          "0.15625, 0.16418, 0.18055, 0.21374", \
          "0.16524, 0.17199, 0.18704, 0.21936", \
          "0.20591, 0.21149, 0.22365, 0.25144", \
          "0.29556, 0.30285, 0.31678, 0.34357" );
        }
        fall_power (energy_template) {
          values ( \
          "0.15524, 0.16343, 0.18058, 0.21605", \
          "0.16405, 0.17079, 0.18620, 0.22035", \
          "0.20432, 0.20920, 0.22074, 0.24921", \
          "0.29349, 0.29896, 0.30999, 0.33384" );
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
          "0.06979, 0.08379, 0.11069, 0.16281", \
          "0.08458, 0.09806, 0.12450, 0.17637", \
          "0.12442, 0.13726, 0.16281, 0.21349", \
          "0.19761, 0.21450, 0.24565, 0.30040" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.06163, 0.07214, 0.09583, 0.15270", \
          "0.06065, 0.07187, 0.09601, 0.15290", \
          "0.07060, 0.07897, 0.09963, 0.15457", \
          "0.09454, 0.10420, 0.12404, 0.16991" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.07266, 0.08655, 0.11452, 0.17147", \
          "0.08687, 0.10029, 0.12775, 0.18431", \
          "0.12505, 0.13804, 0.16448, 0.21927", \
          "0.19646, 0.21261, 0.24337, 0.30038" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.05533, 0.06652, 0.09321, 0.15776", \
          "0.05745, 0.06853, 0.09462, 0.15833", \
          "0.06967, 0.07835, 0.10049, 0.16055", \
          "0.09894, 0.10791, 0.12735, 0.17656" );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (energy_template) {
          values ( \
          "0.15499, 0.16271, 0.17875, 0.21160", \
          "0.16404, 0.17069, 0.18551, 0.21751", \
          "0.20479, 0.21031, 0.22237, 0.24999", \
          "0.29448, 0.30165, 0.31544, 0.34214" );
        }
        fall_power (energy_template) {
          values ( \
          "0.15627, 0.16429, 0.18118, 0.21641", \
          "0.16515, 0.17180, 0.18703, 0.22097", \
          "0.20538, 0.21024, 0.22173, 0.25012", \
          "0.29442, 0.29982, 0.31077, 0.33460" );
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
      capacitance : 0.015112;
      rise_capacitance : 0.015111;
      fall_capacitance : 0.015113;
    }
    pin (VCTRL) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.014379;
      rise_capacitance : 0.014378;
      fall_capacitance : 0.014380;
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
          "0.14108, 0.15424, 0.17791, 0.22038", \
          "0.14081, 0.15386, 0.17739, 0.21973", \
          "0.15006, 0.16312, 0.18652, 0.22865", \
          "0.16841, 0.18118, 0.20454, 0.24735" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.03232, 0.04319, 0.06461, 0.10991", \
          "0.03231, 0.04318, 0.06461, 0.10991", \
          "0.03302, 0.04375, 0.06507, 0.11022", \
          "0.03268, 0.04399, 0.06648, 0.11325" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.09087, 0.10650, 0.14133, 0.21597", \
          "0.10303, 0.11850, 0.15306, 0.22759", \
          "0.13071, 0.14562, 0.17885, 0.25231", \
          "0.17418, 0.18928, 0.22113, 0.29278" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.03745, 0.05654, 0.09866, 0.19082", \
          "0.03746, 0.05657, 0.09865, 0.19081", \
          "0.03867, 0.05738, 0.09860, 0.19072", \
          "0.04014, 0.05927, 0.09937, 0.19077" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
          "0.11053, 0.10838, 0.10771, 0.10967", \
          "0.10999, 0.10767, 0.10676, 0.10849", \
          "0.12584, 0.12325, 0.12175, 0.12268", \
          "0.17749, 0.17433, 0.17182, 0.17135" );
        }
        fall_power (energy_template) {
          values ( \
          "0.25409, 0.25534, 0.25837, 0.26228", \
          "0.25172, 0.25267, 0.25523, 0.25898", \
          "0.26704, 0.26672, 0.26743, 0.26971", \
          "0.32159, 0.31962, 0.31788, 0.31735" );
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
      capacitance : 0.006313;
      rise_capacitance : 0.006313;
      fall_capacitance : 0.006313;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
          "-0.02917" );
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
      capacitance : 0.006363;
      rise_capacitance : 0.006363;
      fall_capacitance : 0.006363;
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002849;
      rise_capacitance : 0.002849;
      fall_capacitance : 0.002849;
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
          "0.33836, 0.37021, 0.43326, 0.56843", \
          "0.34570, 0.37754, 0.44059, 0.57576", \
          "0.36673, 0.39856, 0.46159, 0.59675", \
          "0.42088, 0.45257, 0.51546, 0.65057" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.05109, 0.08495, 0.16536, 0.35289", \
          "0.05109, 0.08495, 0.16536, 0.35290", \
          "0.05106, 0.08492, 0.16533, 0.35289", \
          "0.05091, 0.08474, 0.16519, 0.35284" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.26916, 0.30026, 0.35664, 0.46783", \
          "0.27626, 0.30736, 0.36375, 0.47494", \
          "0.29424, 0.32533, 0.38178, 0.49303", \
          "0.32101, 0.35210, 0.40878, 0.52068" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.04943, 0.07674, 0.13505, 0.27050", \
          "0.04942, 0.07674, 0.13505, 0.27051", \
          "0.04940, 0.07676, 0.13513, 0.27059", \
          "0.04928, 0.07661, 0.13572, 0.27161" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          values ( \
          "0.31988, 0.31943, 0.31978, 0.31979", \
          "0.31589, 0.31544, 0.31579, 0.31576", \
          "0.31331, 0.31285, 0.31320, 0.31305", \
          "0.32125, 0.32076, 0.32107, 0.32052" );
        }
        fall_power (energy_template) {
          values ( \
          "0.31897, 0.31809, 0.31806, 0.31832", \
          "0.31491, 0.31403, 0.31401, 0.31426", \
          "0.31228, 0.31140, 0.31137, 0.31163", \
          "0.32026, 0.31924, 0.31921, 0.31950" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template) {
          values ( \
          "0.60226, 0.63387, 0.69673, 0.83189", \
          "0.61314, 0.64475, 0.70761, 0.84277", \
          "0.64257, 0.67418, 0.73705, 0.87220", \
          "0.71172, 0.74333, 0.80620, 0.94135" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.05048, 0.08436, 0.16498, 0.35278", \
          "0.05049, 0.08436, 0.16498, 0.35278", \
          "0.05048, 0.08436, 0.16498, 0.35279", \
          "0.05048, 0.08436, 0.16498, 0.35278" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.43359, 0.46374, 0.51938, 0.63250", \
          "0.44448, 0.47463, 0.53027, 0.64339", \
          "0.47398, 0.50413, 0.55978, 0.67290", \
          "0.54267, 0.57282, 0.62845, 0.74157" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.04690, 0.07396, 0.13448, 0.27337", \
          "0.04690, 0.07396, 0.13448, 0.27337", \
          "0.04690, 0.07396, 0.13449, 0.27337", \
          "0.04690, 0.07395, 0.13447, 0.27338" );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
          "0.42256, 0.42215, 0.42254, 0.41898", \
          "0.42170, 0.42129, 0.42169, 0.41781", \
          "0.42211, 0.42170, 0.42209, 0.41722", \
          "0.42934, 0.42893, 0.42931, 0.42121" );
        }
        fall_power (energy_template) {
          values ( \
          "0.42188, 0.42110, 0.42105, 0.42145", \
          "0.42103, 0.42025, 0.42020, 0.42059", \
          "0.42144, 0.42066, 0.42060, 0.42100", \
          "0.42863, 0.42784, 0.42779, 0.42818" );
        }
      }
    }
  }
  cell (sds_deskew_latch) {
    area : 112.8960;
    cell_leakage_power : 0.00134;
    leakage_power () {
      when : "!D & !CK";
      value : 0.00149;
    }
    leakage_power () {
      when : "D & !CK";
      value : 0.00132;
    }
    leakage_power () {
      when : "!D & CK";
      value : 0.00124;
    }
    leakage_power () {
      when : "D & CK";
      value : 0.00132;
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
      capacitance : 0.003650;
      rise_capacitance : 0.003659;
      fall_capacitance : 0.003640;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          values ( \
          "-0.03845" );
        }
        fall_constraint (constraint_template) {
          values ( \
          "0.11008" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
          "0.04773" );
        }
        fall_constraint (constraint_template) {
          values ( \
          "-0.08836" );
        }
      }
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002683;
      rise_capacitance : 0.002682;
      fall_capacitance : 0.002684;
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
          "0.19062, 0.22099, 0.28426, 0.41944", \
          "0.19411, 0.22446, 0.28771, 0.42290", \
          "0.20447, 0.23466, 0.29774, 0.43287", \
          "0.22703, 0.25746, 0.32063, 0.45549" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.07950, 0.11461, 0.19594, 0.38244", \
          "0.07950, 0.11462, 0.19594, 0.38244", \
          "0.07960, 0.11473, 0.19601, 0.38246", \
          "0.08316, 0.11781, 0.19792, 0.38311" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.22472, 0.25402, 0.31030, 0.42214", \
          "0.23070, 0.25998, 0.31625, 0.42810", \
          "0.24475, 0.27392, 0.33011, 0.44194", \
          "0.28552, 0.31513, 0.37154, 0.48333" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.07746, 0.10336, 0.16102, 0.29441", \
          "0.07747, 0.10337, 0.16102, 0.29442", \
          "0.07757, 0.10350, 0.16113, 0.29446", \
          "0.08177, 0.10714, 0.16357, 0.29541" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          values ( \
          "0.06073, 0.06063, 0.06096, 0.06107", \
          "0.05994, 0.05982, 0.06013, 0.06023", \
          "0.06128, 0.06103, 0.06118, 0.06120", \
          "0.07055, 0.06982, 0.06937, 0.06886" );
        }
        fall_power (energy_template) {
          values ( \
          "0.09931, 0.09865, 0.09821, 0.09798", \
          "0.09837, 0.09769, 0.09724, 0.09702", \
          "0.09904, 0.09827, 0.09774, 0.09750", \
          "0.10836, 0.10716, 0.10612, 0.10549" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
          "0.37322, 0.40371, 0.46682, 0.60197", \
          "0.38222, 0.41271, 0.47581, 0.61096", \
          "0.40533, 0.43582, 0.49893, 0.63407", \
          "0.44437, 0.47487, 0.53799, 0.67312" );
        }
        rise_transition (delay_template) {
          values ( \
          "0.08040, 0.11545, 0.19667, 0.38306", \
          "0.08041, 0.11544, 0.19667, 0.38306", \
          "0.08040, 0.11544, 0.19667, 0.38306", \
          "0.08041, 0.11545, 0.19667, 0.38306" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.28774, 0.31677, 0.37305, 0.48517", \
          "0.29671, 0.32574, 0.38202, 0.49413", \
          "0.31962, 0.34862, 0.40489, 0.51700", \
          "0.36092, 0.38989, 0.44613, 0.55827" );
        }
        fall_transition (delay_template) {
          values ( \
          "0.07585, 0.10208, 0.16038, 0.29434", \
          "0.07585, 0.10209, 0.16038, 0.29434", \
          "0.07585, 0.10208, 0.16039, 0.29434", \
          "0.07627, 0.10245, 0.16063, 0.29444" );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
          "0.12663, 0.12642, 0.12659, 0.12571", \
          "0.12617, 0.12596, 0.12613, 0.12517", \
          "0.12757, 0.12736, 0.12753, 0.12632", \
          "0.13455, 0.13433, 0.13451, 0.13282" );
        }
        fall_power (energy_template) {
          values ( \
          "0.11693, 0.11646, 0.11618, 0.11596", \
          "0.11646, 0.11600, 0.11571, 0.11550", \
          "0.11785, 0.11736, 0.11707, 0.11687", \
          "0.12613, 0.12556, 0.12520, 0.12499" );
        }
      }
    }
  }
}
