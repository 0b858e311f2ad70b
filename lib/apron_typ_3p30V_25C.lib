/*
 * APRON cell library apron_typ_3p30V_25C: corner typical, kit model section mos_tt of
 * cornerMOShv.lib, VDD 3.3 V, 25 C.
 * Made by: $PYTHON_EXE flow/char/characterise.py --out build/lib
 * From ngspice (ngspice-45) runs on the Magic-extracted netlists of tb_<cell>
 * (tap | cell | tap, capacitance only, model default pre_layout=1).
 * Method: flow/char/characterise.py (module docstring).
 * Tap and fill cells carry area and power pins only.
 * Tie cells: one output pin with the constant function of the specification
 * and its max_capacitance, no timing arc. Their one state's leakage is written
 * as cell_leakage_power and as one leakage_power group without `when`, with
 * related_pg_pin as the logic cells' groups (the kit's sg13g2_tiehi/tielo give
 * cell_leakage_power only). With the output unloaded their devices sit at zero
 * bias, and a supply current below the specification's leakage_floor_a is
 * written as 0.
 * Latch cells: a latch group (IQ, IQN; enable and data_in from the specification's
 * [library.latches]); Q = IQ. D to Q while transparent (combinational,
 * positive_unate) and G rising to Q (rising_edge), each on the slew x load grid;
 * leakage_power per (D, G, Q) state; internal_power of both arcs. D's capacitance is
 * the pin's own, measured during hold (G = 0): while transparent D also charges the
 * storage nodes through the pass devices, which is not in this file.
 * Constraint criterion (capture, spec [latch]): D's new value is captured when Q lies
 * within 0.1 V of it at every sample from 6 ns to 8 ns after G's
 * falling 50 % crossing. setup_falling: least time from D's 50 % crossing to G's falling
 * crossing that captures; hold_falling: least time from G's falling crossing to D's
 * crossing that keeps the old value; min_pulse_width: least 50 %-to-50 % width of a
 * G-high pulse that captures (the greater of writing 1 and 0; negative: a pulse whose
 * peak stays below 50 % still writes). Bisection by 12 halvings of the brackets
 * setup [-3.0, 6.0], hold [-6.0, 3.0], pulse [-2.0, 7.0] ns; the value written is the
 * final bracket's passing end. Constraint index: constraint_slew_index_ns (D x G).
 */
library (apron_typ_3p30V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_transition : 2;
  default_max_capacitance : 0.2;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 3.3;
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (apron_typ_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : apron_typ_3p30V_25C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.5, 1, 2");
    index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.5, 1, 2");
    index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.5, 2");
    index_2 ("0.05, 0.5, 2");
  }
  lu_table_template (mpw_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.05, 0.5, 2");
  }
  cell (apron_inv_1) {
    area : 9.6768;
    cell_leakage_power : 0.93228;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 0.393149;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1.47141;
      when : "A";
      related_pg_pin : "VDD";
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "!A";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.0461958, 0.0803262, 0.163655, 0.368044, 0.855773", \
            "0.0802859, 0.128912, 0.214482, 0.416998, 0.904224", \
            "0.129792, 0.197782, 0.313419, 0.523815, 1.00628", \
            "0.196833, 0.287905, 0.437049, 0.699806, 1.18513", \
            "0.312092, 0.435167, 0.634346, 0.970631, 1.55226" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.031101, 0.0743953, 0.189992, 0.479014, 1.17267", \
            "0.0571005, 0.0992403, 0.196195, 0.479014, 1.17267", \
            "0.092864, 0.147576, 0.250368, 0.495463, 1.17267", \
            "0.141021, 0.212971, 0.336398, 0.577821, 1.19007", \
            "0.220269, 0.319867, 0.477887, 0.764637, 1.33195" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.0382278, 0.0657859, 0.131044, 0.291282, 0.674092", \
            "0.0472246, 0.093164, 0.169847, 0.328713, 0.710891", \
            "0.0447977, 0.110952, 0.221076, 0.410216, 0.788706", \
            "0.0257281, 0.113969, 0.259637, 0.507661, 0.925486", \
            "-0.0299526, 0.0879608, 0.282309, 0.609997, 1.15505" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.0229196, 0.0526888, 0.137206, 0.348416, 0.855351", \
            "0.0506371, 0.084948, 0.151313, 0.348409, 0.855351", \
            "0.0908071, 0.140292, 0.222132, 0.387485, 0.855987", \
            "0.144854, 0.214327, 0.320691, 0.507899, 0.912638", \
            "0.235297, 0.33497, 0.482567, 0.720121, 1.13915" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.0674366, 0.0697032, 0.0727128, 0.0747676, 0.0757663", \
            "0.083467, 0.0795816, 0.0766428, 0.0757499, 0.07594", \
            "0.122635, 0.113757, 0.102662, 0.0916847, 0.0841421", \
            "0.191118, 0.177995, 0.158712, 0.134741, 0.11176", \
            "0.330714, 0.31328, 0.284144, 0.242418, 0.193202" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "-0.0266015, -0.0239065, -0.0212865, -0.019736, -0.0190258", \
            "-0.0119677, -0.0151495, -0.0171468, -0.0179149, -0.0182143", \
            "0.0269658, 0.01848, 0.00784307, -0.00205484, -0.0092547", \
            "0.0955126, 0.0830082, 0.0636872, 0.0400683, 0.018413", \
            "0.235303, 0.218861, 0.190238, 0.147471, 0.0986711" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00811856;
      rise_capacitance : 0.00811731;
      fall_capacitance : 0.00811982;
      max_transition : 2;
    }
  }
  cell (apron_buf_1) {
    area : 16.128;
    cell_leakage_power : 1.86458;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 1.86459;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1.86457;
      when : "A";
      related_pg_pin : "VDD";
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "A";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.0982526, 0.135151, 0.219095, 0.423456, 0.911055", \
            "0.126777, 0.163449, 0.246957, 0.451521, 0.939483", \
            "0.148727, 0.187384, 0.27064, 0.475466, 0.96338", \
            "0.157852, 0.200111, 0.285017, 0.490474, 0.979001", \
            "0.141978, 0.189412, 0.278932, 0.489003, 0.982003" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.0332882, 0.0769331, 0.191529, 0.480494, 1.17416", \
            "0.0370899, 0.0791274, 0.192032, 0.480496, 1.17416", \
            "0.0441799, 0.0842657, 0.1944, 0.481693, 1.17417", \
            "0.0527858, 0.0933114, 0.200165, 0.484988, 1.17562", \
            "0.0662707, 0.108253, 0.212783, 0.497139, 1.18326" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.109044, 0.141702, 0.209083, 0.369597, 0.752443", \
            "0.156783, 0.190135, 0.257422, 0.417958, 0.800914", \
            "0.224776, 0.260473, 0.329225, 0.490662, 0.873395", \
            "0.314032, 0.353584, 0.425536, 0.587274, 0.971015", \
            "0.459677, 0.504772, 0.583907, 0.75158, 1.13836" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.028472, 0.0597022, 0.140655, 0.350341, 0.857165", \
            "0.0325229, 0.0625446, 0.141363, 0.350384, 0.857166", \
            "0.0395646, 0.069483, 0.14575, 0.352185, 0.857194", \
            "0.0496936, 0.0806533, 0.153228, 0.35542, 0.859115", \
            "0.0653145, 0.0990154, 0.170798, 0.368548, 0.865819" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.0407305, 0.0436201, 0.0467116, 0.0484187, 0.0491052", \
            "0.0542177, 0.0546051, 0.0565354, 0.0586182, 0.0598385", \
            "0.0954223, 0.0935168, 0.0932706, 0.0944241, 0.0956986", \
            "0.169523, 0.16527, 0.162497, 0.161696, 0.162224", \
            "0.320896, 0.31308, 0.306917, 0.302688, 0.301059" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.131547, 0.133631, 0.135941, 0.137241, 0.137795", \
            "0.145574, 0.14562, 0.147099, 0.148577, 0.149393", \
            "0.18644, 0.184122, 0.183694, 0.184446, 0.185218", \
            "0.260141, 0.255208, 0.252212, 0.251215, 0.251311", \
            "0.410922, 0.402611, 0.395759, 0.391395, 0.38954" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00829374;
      rise_capacitance : 0.0082931;
      fall_capacitance : 0.00829437;
      max_transition : 2;
    }
  }
  cell (apron_tiehi) {
    area : 9.6768;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 0;
      related_pg_pin : "VDD";
    }
    pin (HI) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "1";
      max_capacitance : 0.2;
    }
  }
  cell (apron_tielo) {
    area : 9.6768;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 0;
      related_pg_pin : "VDD";
    }
    pin (LO) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "0";
      max_capacitance : 0.2;
    }
  }
  cell (apron_latq_1) {
    area : 41.9328;
    cell_leakage_power : 3.91125;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 4.84171;
      when : "!D&!G&!Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 4.40556;
      when : "!D&!G&Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 4.58943;
      when : "!D&G&!Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 3.74246;
      when : "D&!G&!Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 2.5523;
      when : "D&!G&Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 3.33605;
      when : "D&G&Q";
      related_pg_pin : "VDD";
    }
    latch ("IQ","IQN") {
      enable : "G";
      data_in : "D";
    }
    pin (Q) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQ";
      max_capacitance : 0.2;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.19146, 0.230771, 0.315144, 0.518498, 1.00496", \
            "0.224744, 0.263531, 0.347117, 0.550546, 1.03734", \
            "0.265732, 0.30783, 0.392097, 0.595279, 1.08202", \
            "0.293754, 0.340122, 0.428104, 0.631044, 1.11735", \
            "0.306644, 0.358849, 0.453829, 0.660893, 1.1489" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.0451974, 0.0865677, 0.196942, 0.484248, 1.17781", \
            "0.0465474, 0.0877538, 0.197301, 0.484274, 1.17781", \
            "0.0557073, 0.0958208, 0.200768, 0.485005, 1.17781", \
            "0.0653103, 0.107297, 0.208477, 0.4868, 1.17823", \
            "0.0802558, 0.124437, 0.224689, 0.497591, 1.18236" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.193474, 0.230654, 0.301774, 0.462444, 0.84439", \
            "0.236393, 0.27319, 0.344238, 0.505108, 0.887104", \
            "0.319674, 0.359247, 0.432603, 0.594191, 0.975993", \
            "0.428588, 0.472242, 0.5498, 0.712549, 1.09464", \
            "0.602578, 0.652761, 0.739478, 0.908711, 1.29136" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.0403819, 0.0724731, 0.149926, 0.354726, 0.860021", \
            "0.0411254, 0.0731555, 0.15022, 0.354771, 0.860022", \
            "0.0497299, 0.0814657, 0.155537, 0.356195, 0.860048", \
            "0.0610694, 0.0941606, 0.164994, 0.360043, 0.861212", \
            "0.0790478, 0.115728, 0.186941, 0.37271, 0.864971" \
          );
        }
      }
      timing () {
        related_pin : "G";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.25881, 0.298278, 0.383, 0.58767, 1.07551", \
            "0.298266, 0.33774, 0.422462, 0.627123, 1.11499", \
            "0.33994, 0.379433, 0.464146, 0.668796, 1.15672", \
            "0.363157, 0.402694, 0.487425, 0.692141, 1.18015", \
            "0.363735, 0.403345, 0.48805, 0.692731, 1.18078" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.0456124, 0.0868477, 0.196968, 0.484246, 1.17781", \
            "0.0457123, 0.0868333, 0.196952, 0.484247, 1.17781", \
            "0.0457958, 0.0869548, 0.197, 0.484231, 1.17781", \
            "0.0460193, 0.0870847, 0.197109, 0.484372, 1.17787", \
            "0.0463407, 0.0873946, 0.197233, 0.484355, 1.17797" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.216241, 0.253581, 0.325295, 0.487026, 0.869548", \
            "0.241972, 0.279191, 0.35085, 0.512604, 0.895224", \
            "0.256155, 0.293447, 0.365154, 0.526822, 0.90957", \
            "0.248653, 0.286387, 0.358251, 0.519937, 0.902467", \
            "0.191309, 0.229517, 0.301666, 0.463454, 0.846105" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.040708, 0.0725179, 0.149772, 0.354652, 0.860018", \
            "0.0407953, 0.0726288, 0.149815, 0.354659, 0.860018", \
            "0.0414053, 0.0732794, 0.150016, 0.35461, 0.860036", \
            "0.042738, 0.0747402, 0.150761, 0.354621, 0.859727", \
            "0.044945, 0.0767349, 0.151979, 0.35508, 0.859722" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        related_pg_pin : "VDD";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.0785759, 0.0786963, 0.08001, 0.0800944, 0.0791346", \
            "0.0931642, 0.0918673, 0.0917306, 0.0919197, 0.0914413", \
            "0.134276, 0.130832, 0.128306, 0.1273, 0.126819", \
            "0.207897, 0.202432, 0.197523, 0.194276, 0.192803", \
            "0.358428, 0.350027, 0.341693, 0.334472, 0.330186" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.202686, 0.202421, 0.202516, 0.201544, 0.200442", \
            "0.210063, 0.20887, 0.20862, 0.208, 0.207011", \
            "0.245845, 0.242384, 0.240271, 0.239125, 0.238006", \
            "0.317408, 0.311694, 0.30696, 0.303925, 0.302026", \
            "0.467968, 0.459341, 0.450471, 0.443471, 0.439131" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        related_pg_pin : "VDD";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.0486641, 0.0487276, 0.0504682, 0.0524151, 0.0534044", \
            "0.0576409, 0.0577058, 0.0594443, 0.0613789, 0.0624183", \
            "0.0932714, 0.0932898, 0.0949706, 0.0968934, 0.097997", \
            "0.159339, 0.159313, 0.160934, 0.162854, 0.164004", \
            "0.297008, 0.296823, 0.298288, 0.300202, 0.30142" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.139045, 0.138943, 0.140102, 0.141116, 0.141868", \
            "0.153676, 0.153321, 0.154352, 0.155408, 0.15634", \
            "0.222921, 0.222397, 0.223335, 0.224477, 0.225665", \
            "0.344007, 0.342651, 0.342924, 0.343844, 0.345141", \
            "0.566889, 0.564509, 0.563906, 0.564438, 0.565771" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00308891;
      rise_capacitance : 0.0030873;
      fall_capacitance : 0.00309052;
      max_transition : 2;
      timing () {
        related_pin : "G";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.5, 2");
          index_2 ("0.05, 0.5, 2");
          values ( \
            "0.0410156, 0.0102539, -0.104004", \
            "0.122314, 0.122314, 0.0366211", \
            "0.139893, 0.161865, 0.221191" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.5, 2");
          index_2 ("0.05, 0.5, 2");
          values ( \
            "0.0827637, 0.11792, 0.0256348", \
            "0.212402, 0.322266, 0.306885", \
            "0.480469, 0.708984, 1.15942" \
          );
        }
      }
      timing () {
        related_pin : "G";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.5, 2");
          index_2 ("0.05, 0.5, 2");
          values ( \
            "-0.0388184, -0.00805664, 0.106201", \
            "-0.120117, -0.120117, -0.0344238", \
            "-0.137695, -0.159668, -0.218994" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.5, 2");
          index_2 ("0.05, 0.5, 2");
          values ( \
            "-0.0805664, -0.115723, -0.0234375", \
            "-0.210205, -0.320068, -0.304688", \
            "-0.478271, -0.706787, -1.15723" \
          );
        }
      }
    }
    pin (G) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.0160106;
      rise_capacitance : 0.0148662;
      fall_capacitance : 0.0171549;
      max_transition : 2;
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (mpw_3) {
          index_1 ("0.05, 0.5, 2");
          values ( \
            "0.11377, 0.173096, 0.0983887" \
          );
        }
      }
    }
  }
  cell (apron_dice_latq_1) {
    area : 90.3168;
    cell_leakage_power : 5.98074;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 5.61005;
      when : "!D&!G&!Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 6.05958;
      when : "!D&!G&Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 5.61007;
      when : "!D&G&!Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 7.42946;
      when : "D&!G&!Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 5.58764;
      when : "D&!G&Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 5.58765;
      when : "D&G&Q";
      related_pg_pin : "VDD";
    }
    latch ("IQ","IQN") {
      enable : "G";
      data_in : "D";
    }
    pin (Q) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQ";
      max_capacitance : 0.2;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.559061, 0.597595, 0.680494, 0.882868, 1.37112", \
            "0.606328, 0.64489, 0.727869, 0.930279, 1.41852", \
            "0.752742, 0.791341, 0.874403, 1.07673, 1.56475", \
            "1.03215, 1.07076, 1.15381, 1.35574, 1.84308", \
            "1.57569, 1.61429, 1.69695, 1.89781, 2.38373" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.0720601, 0.111278, 0.216986, 0.500557, 1.19345", \
            "0.072065, 0.111258, 0.216975, 0.500558, 1.19345", \
            "0.0720761, 0.111241, 0.216987, 0.50057, 1.19345", \
            "0.0720932, 0.111313, 0.217016, 0.500578, 1.19345", \
            "0.0729286, 0.111933, 0.217369, 0.500642, 1.19345" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.2926, 0.329151, 0.402419, 0.566171, 0.949951", \
            "0.368615, 0.405136, 0.478299, 0.642043, 1.02588", \
            "0.541713, 0.578081, 0.651015, 0.814713, 1.19872", \
            "0.817289, 0.854146, 0.927241, 1.09081, 1.47487", \
            "1.3167, 1.35415, 1.42791, 1.59213, 1.97671" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.0549136, 0.0861109, 0.163255, 0.367292, 0.871917", \
            "0.054839, 0.086182, 0.163294, 0.367293, 0.87192", \
            "0.055032, 0.0863272, 0.163449, 0.367332, 0.87192", \
            "0.0575428, 0.0887831, 0.164751, 0.36761, 0.871931", \
            "0.0603024, 0.091647, 0.167132, 0.369434, 0.872656" \
          );
        }
      }
      timing () {
        related_pin : "G";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.525899, 0.56444, 0.64738, 0.849802, 1.33808", \
            "0.590835, 0.629411, 0.712437, 0.914798, 1.40292", \
            "0.773383, 0.811983, 0.895024, 1.09721, 1.58492", \
            "1.11357, 1.15218, 1.23519, 1.43702, 1.92403", \
            "1.81788, 1.85648, 1.93922, 2.14021, 2.62587" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.0720334, 0.111211, 0.216972, 0.500563, 1.19345", \
            "0.0720728, 0.111284, 0.216989, 0.500559, 1.19345", \
            "0.0721172, 0.111296, 0.217012, 0.500577, 1.19345", \
            "0.0722503, 0.111371, 0.217041, 0.500582, 1.19345", \
            "0.0723739, 0.111495, 0.217143, 0.500609, 1.19345" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.267624, 0.303921, 0.37684, 0.540647, 0.924753", \
            "0.32909, 0.365292, 0.438069, 0.601808, 0.986", \
            "0.462376, 0.498566, 0.571135, 0.734611, 1.11883", \
            "0.667408, 0.703392, 0.775495, 0.938308, 1.32228", \
            "1.02321, 1.05894, 1.13067, 1.29302, 1.67638" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.0550968, 0.0863776, 0.16344, 0.367328, 0.871918", \
            "0.0552154, 0.0865832, 0.163573, 0.367352, 0.871922", \
            "0.0564107, 0.087607, 0.164162, 0.3675, 0.871928", \
            "0.0585594, 0.0892743, 0.164881, 0.367578, 0.871933", \
            "0.0594191, 0.0901222, 0.165513, 0.367671, 0.871657" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        related_pg_pin : "VDD";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.746878, 0.743036, 0.738831, 0.736734, 0.738188", \
            "0.77024, 0.766443, 0.762359, 0.760317, 0.761767", \
            "0.904778, 0.901015, 0.89705, 0.894905, 0.896061", \
            "1.18936, 1.18561, 1.18159, 1.1789, 1.17914", \
            "1.75653, 1.75242, 1.74762, 1.74339, 1.74162" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "1.0258, 1.02627, 1.0292, 1.03264, 1.03468", \
            "1.15214, 1.15264, 1.15535, 1.15867, 1.16076", \
            "1.51384, 1.51404, 1.51623, 1.51937, 1.52171", \
            "2.09914, 2.09828, 2.09933, 2.10186, 2.10429", \
            "3.15962, 3.1577, 3.15755, 3.15925, 3.1615" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        related_pg_pin : "VDD";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.802447, 0.798626, 0.794498, 0.792463, 0.793964", \
            "0.866316, 0.86253, 0.858503, 0.856404, 0.857692", \
            "1.07093, 1.06714, 1.06312, 1.06077, 1.0615", \
            "1.46703, 1.46323, 1.45914, 1.4563, 1.45606", \
            "2.30366, 2.29979, 2.29531, 2.29128, 2.28915" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.835915, 0.835889, 0.837861, 0.841068, 0.843621", \
            "1.00363, 1.00344, 1.00515, 1.00822, 1.01092", \
            "1.41226, 1.41142, 1.41229, 1.41474, 1.41748", \
            "2.05148, 2.04946, 2.04888, 2.05016, 2.05249", \
            "3.22142, 3.21866, 3.21699, 3.21723, 3.21894" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0156975;
      rise_capacitance : 0.015694;
      fall_capacitance : 0.0157009;
      max_transition : 2;
      timing () {
        related_pin : "G";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.5, 2");
          index_2 ("0.05, 0.5, 2");
          values ( \
            "0.480469, 0.741943, 1.78125", \
            "0.676025, 0.935303, 1.97461", \
            "1.4978, 1.75708, 2.81177" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.5, 2");
          index_2 ("0.05, 0.5, 2");
          values ( \
            "0.19043, 0.390381, 0.941895", \
            "0.440918, 0.647461, 1.22534", \
            "1.21875, 1.46265, 2.28662" \
          );
        }
      }
      timing () {
        related_pin : "G";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.5, 2");
          index_2 ("0.05, 0.5, 2");
          values ( \
            "-0.478271, -0.739746, -1.77905", \
            "-0.673828, -0.933105, -1.97241", \
            "-1.49561, -1.75488, -2.80957" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.5, 2");
          index_2 ("0.05, 0.5, 2");
          values ( \
            "-0.188232, -0.388184, -0.939697", \
            "-0.438721, -0.645264, -1.22314", \
            "-1.21655, -1.46045, -2.28442" \
          );
        }
      }
    }
    pin (G) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.0111223;
      rise_capacitance : 0.0111461;
      fall_capacitance : 0.0110984;
      max_transition : 2;
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (mpw_3) {
          index_1 ("0.05, 0.5, 2");
          values ( \
            "0.447754, 0.95752, 2.97021" \
          );
        }
      }
    }
  }
  cell (apron_tap) {
    area : 6.4512;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
  }
  cell (apron_fill_1) {
    area : 3.2256;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
  }
  cell (apron_fill_2) {
    area : 6.4512;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
  }
  cell (apron_fill_4) {
    area : 12.9024;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
  }
}
