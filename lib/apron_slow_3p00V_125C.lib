/*
 * APRON cell library apron_slow_3p00V_125C: corner slow, kit model section mos_ss of
 * cornerMOShv.lib, VDD 3 V, 125 C.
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
library (apron_slow_3p00V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 3;
  voltage_map (VDD, 3);
  voltage_map (VSS, 0);
  operating_conditions (apron_slow_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 3;
  }
  default_operating_conditions : apron_slow_3p00V_125C;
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
    cell_leakage_power : 66.851;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 26.2132;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 107.489;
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
            "0.0620126, 0.11642, 0.245899, 0.563606, 1.32298", \
            "0.098723, 0.165796, 0.293031, 0.61066, 1.37047", \
            "0.145917, 0.237714, 0.396419, 0.711082, 1.46841", \
            "0.20645, 0.326497, 0.529278, 0.88662, 1.63768", \
            "0.303912, 0.464187, 0.728374, 1.18846, 1.9884" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.0444712, 0.117103, 0.298657, 0.752571, 1.84198", \
            "0.0751596, 0.133203, 0.298691, 0.752571, 1.84198", \
            "0.113694, 0.191423, 0.339827, 0.754359, 1.84198", \
            "0.167797, 0.26359, 0.439843, 0.81222, 1.84198", \
            "0.256578, 0.384378, 0.598493, 1.00612, 1.92302" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.0513352, 0.0904802, 0.18333, 0.411287, 0.956291", \
            "0.0742628, 0.131095, 0.227303, 0.455132, 1.00025", \
            "0.0890551, 0.172815, 0.310088, 0.547667, 1.0907", \
            "0.0938769, 0.206528, 0.390586, 0.698282, 1.24636", \
            "0.0798647, 0.231882, 0.479626, 0.892385, 1.56414" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.0287614, 0.0773575, 0.200429, 0.508193, 1.24686", \
            "0.0591765, 0.101038, 0.204564, 0.508194, 1.24686", \
            "0.102751, 0.163903, 0.266382, 0.522325, 1.24686", \
            "0.160836, 0.244912, 0.377987, 0.617643, 1.26122", \
            "0.256077, 0.375901, 0.555803, 0.856062, 1.42168" \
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
            "0.0540533, 0.056857, 0.0591008, 0.060274, 0.0607806", \
            "0.0593192, 0.0582396, 0.0585057, 0.059552, 0.0603649", \
            "0.0761679, 0.0714176, 0.066639, 0.0634187, 0.062013", \
            "0.106999, 0.0989176, 0.0885524, 0.0778416, 0.0699287", \
            "0.170992, 0.159271, 0.141684, 0.119463, 0.097475" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "-0.0206315, -0.0178322, -0.015761, -0.0147123, -0.0142658", \
            "-0.0164272, -0.0167899, -0.0160393, -0.0150639, -0.0144666", \
            "0.000301885, -0.00389934, -0.00793198, -0.0106453, -0.0122153", \
            "0.0313395, 0.0240355, 0.0142065, 0.00429655, -0.00332097", \
            "0.0956847, 0.0853103, 0.068649, 0.0469355, 0.0257752" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00780017;
      rise_capacitance : 0.00779876;
      fall_capacitance : 0.00780159;
      max_transition : 2;
    }
  }
  cell (apron_buf_1) {
    area : 16.128;
    cell_leakage_power : 133.702;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 133.702;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 133.702;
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
            "0.139677, 0.197298, 0.327565, 0.645321, 1.40461", \
            "0.179714, 0.236266, 0.366283, 0.684678, 1.44442", \
            "0.222829, 0.28156, 0.411828, 0.730384, 1.49041", \
            "0.259912, 0.322814, 0.453776, 0.772802, 1.53304", \
            "0.291482, 0.361374, 0.497006, 0.819268, 1.58106" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.0514836, 0.120558, 0.30072, 0.754541, 1.84396", \
            "0.0543732, 0.121446, 0.300786, 0.754542, 1.84396", \
            "0.062737, 0.127079, 0.303077, 0.754964, 1.84396", \
            "0.073188, 0.136353, 0.30716, 0.757221, 1.84454", \
            "0.0885532, 0.153522, 0.319355, 0.764924, 1.84768" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.159124, 0.206973, 0.303911, 0.532732, 1.07796", \
            "0.207473, 0.25468, 0.351592, 0.580678, 1.12611", \
            "0.278189, 0.328708, 0.428199, 0.657802, 1.20322", \
            "0.366339, 0.420789, 0.521698, 0.752969, 1.29942", \
            "0.503354, 0.564862, 0.672756, 0.90719, 1.45539" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.0431448, 0.0893346, 0.207107, 0.512019, 1.25038", \
            "0.0447015, 0.0903115, 0.207396, 0.512041, 1.25038", \
            "0.0536493, 0.0983348, 0.212361, 0.51304, 1.25038", \
            "0.06424, 0.108432, 0.217682, 0.517387, 1.25205", \
            "0.081509, 0.128153, 0.233323, 0.5249, 1.25662" \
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
            "0.034134, 0.0368674, 0.0390921, 0.0400777, 0.0404241", \
            "0.0367054, 0.0380961, 0.040146, 0.0416294, 0.0423177", \
            "0.0535309, 0.0533687, 0.0544002, 0.0558234, 0.0567758", \
            "0.0865159, 0.0848655, 0.0844903, 0.0852022, 0.0861007", \
            "0.155731, 0.152083, 0.149663, 0.148784, 0.149016" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.106155, 0.108176, 0.110102, 0.111119, 0.111544", \
            "0.108956, 0.109991, 0.111785, 0.113102, 0.113744", \
            "0.125651, 0.12521, 0.126112, 0.127334, 0.128109", \
            "0.157934, 0.155938, 0.155496, 0.15611, 0.156809", \
            "0.226342, 0.222219, 0.21964, 0.21875, 0.218843" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00797486;
      rise_capacitance : 0.00797366;
      fall_capacitance : 0.00797607;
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
    cell_leakage_power : 307.726;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 383.87;
      when : "!D&!G&!Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 314.596;
      when : "!D&!G&Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 377.527;
      when : "!D&G&!Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 347.975;
      when : "D&!G&!Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 181.2;
      when : "D&!G&Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 241.191;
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
            "0.28485, 0.346203, 0.477713, 0.7942, 1.55184", \
            "0.321086, 0.382105, 0.513207, 0.830053, 1.58797", \
            "0.394443, 0.457031, 0.588046, 0.905007, 1.66347", \
            "0.461725, 0.530161, 0.663776, 0.980467, 1.73885", \
            "0.529114, 0.606015, 0.748433, 1.06723, 1.82498" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.0689341, 0.134775, 0.308968, 0.760417, 1.84967", \
            "0.0694778, 0.135231, 0.309108, 0.760424, 1.84967", \
            "0.0769963, 0.141306, 0.311137, 0.760573, 1.84967", \
            "0.0905868, 0.154573, 0.31679, 0.761819, 1.84978", \
            "0.10878, 0.176713, 0.334667, 0.767077, 1.85067" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.2901, 0.344898, 0.448264, 0.678364, 1.22263", \
            "0.331987, 0.386467, 0.489799, 0.720025, 1.26428", \
            "0.423533, 0.479676, 0.583957, 0.814669, 1.359", \
            "0.537851, 0.598367, 0.707089, 0.940646, 1.48503", \
            "0.712535, 0.78088, 0.898484, 1.13511, 1.68106" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.060707, 0.108253, 0.221741, 0.519253, 1.25469", \
            "0.0609371, 0.108504, 0.221817, 0.519251, 1.25469", \
            "0.0675684, 0.114153, 0.224271, 0.519706, 1.2547", \
            "0.0791952, 0.12656, 0.23355, 0.524014, 1.25516", \
            "0.0988432, 0.149303, 0.252491, 0.531607, 1.25867" \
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
            "0.379261, 0.440887, 0.57305, 0.891735, 1.65117", \
            "0.424106, 0.48574, 0.617905, 0.93658, 1.69615", \
            "0.496719, 0.558331, 0.690478, 1.00915, 1.76889", \
            "0.555873, 0.617542, 0.749729, 1.06846, 1.82832", \
            "0.611252, 0.673022, 0.80523, 1.12402, 1.88411" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.0697745, 0.13517, 0.309007, 0.760411, 1.84967", \
            "0.0697558, 0.135138, 0.309, 0.760412, 1.84967", \
            "0.0696379, 0.135139, 0.309012, 0.760408, 1.84967", \
            "0.0699745, 0.135337, 0.309155, 0.760467, 1.84967", \
            "0.0703961, 0.135664, 0.309282, 0.760599, 1.84983" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.321502, 0.376527, 0.480794, 0.712277, 1.25675", \
            "0.359016, 0.413913, 0.518136, 0.74968, 1.29432", \
            "0.398157, 0.453007, 0.557382, 0.789066, 1.33397", \
            "0.424526, 0.479697, 0.584125, 0.815573, 1.36064", \
            "0.425638, 0.481486, 0.586251, 0.818115, 1.36316" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.0611387, 0.108365, 0.221517, 0.519127, 1.25469", \
            "0.0611606, 0.108386, 0.221535, 0.519123, 1.25468", \
            "0.0614962, 0.108938, 0.221909, 0.519219, 1.25469", \
            "0.0627992, 0.110064, 0.222228, 0.518919, 1.25455", \
            "0.0651167, 0.112332, 0.223551, 0.519438, 1.2541" \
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
            "0.0605331, 0.0612037, 0.0624627, 0.0622964, 0.0610472", \
            "0.0642922, 0.0645565, 0.065416, 0.0655093, 0.0644965", \
            "0.0817431, 0.0804131, 0.0800063, 0.080125, 0.0795829", \
            "0.115154, 0.112435, 0.110471, 0.10967, 0.109122", \
            "0.184601, 0.180059, 0.176003, 0.173294, 0.171959" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.164088, 0.164336, 0.164671, 0.164012, 0.163224", \
            "0.165109, 0.16502, 0.165305, 0.164799, 0.164006", \
            "0.177414, 0.176089, 0.175753, 0.175468, 0.174801", \
            "0.206649, 0.203907, 0.202256, 0.201497, 0.200763", \
            "0.273499, 0.268874, 0.264991, 0.262566, 0.261147" \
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
            "0.0391872, 0.0398053, 0.0414866, 0.0429674, 0.0430323", \
            "0.0391071, 0.0397306, 0.0414127, 0.0428892, 0.0430793", \
            "0.0528528, 0.0534802, 0.0551492, 0.0566241, 0.056993", \
            "0.0818428, 0.0824177, 0.0840435, 0.0855174, 0.0860616", \
            "0.144398, 0.144907, 0.146491, 0.147989, 0.148712" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.114997, 0.115366, 0.116635, 0.11776, 0.11855", \
            "0.114199, 0.114453, 0.115681, 0.116871, 0.117837", \
            "0.138268, 0.138322, 0.139457, 0.140734, 0.141978", \
            "0.195683, 0.195522, 0.196492, 0.197798, 0.199337", \
            "0.304474, 0.303591, 0.304051, 0.305239, 0.307047" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00317822;
      rise_capacitance : 0.00317609;
      fall_capacitance : 0.00318035;
      max_transition : 2;
      timing () {
        related_pin : "G";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.5, 2");
          index_2 ("0.05, 0.5, 2");
          values ( \
            "0.0541992, 0.0366211, -0.0402832", \
            "0.170654, 0.161865, 0.0981445", \
            "0.282715, 0.30249, 0.379395" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.5, 2");
          index_2 ("0.05, 0.5, 2");
          values ( \
            "0.115723, 0.183838, 0.175049", \
            "0.258545, 0.368408, 0.42334", \
            "0.526611, 0.741943, 1.25391" \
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
            "-0.052002, -0.0344238, 0.0424805", \
            "-0.168457, -0.159668, -0.0959473", \
            "-0.280518, -0.300293, -0.377197" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.5, 2");
          index_2 ("0.05, 0.5, 2");
          values ( \
            "-0.113525, -0.181641, -0.172852", \
            "-0.256348, -0.366211, -0.421143", \
            "-0.524414, -0.739746, -1.25171" \
          );
        }
      }
    }
    pin (G) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.0156673;
      rise_capacitance : 0.0145929;
      fall_capacitance : 0.0167417;
      max_transition : 2;
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (mpw_3) {
          index_1 ("0.05, 0.5, 2");
          values ( \
            "0.157715, 0.27417, 0.335693" \
          );
        }
      }
    }
  }
  cell (apron_dice_latq_1) {
    area : 90.3168;
    cell_leakage_power : 427.153;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 401.552;
      when : "!D&!G&!Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 423.906;
      when : "!D&!G&Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 401.552;
      when : "!D&G&!Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 534.03;
      when : "D&!G&!Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 400.94;
      when : "D&!G&Q";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 400.94;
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
            "0.866267, 0.927203, 1.05652, 1.37182, 2.13225", \
            "0.909076, 0.970026, 1.09941, 1.41475, 2.17521", \
            "1.04115, 1.10215, 1.23169, 1.54702, 2.30737", \
            "1.31929, 1.38034, 1.50995, 1.82499, 2.58485", \
            "1.91662, 1.97769, 2.10709, 2.42113, 3.1795" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.115896, 0.176328, 0.341073, 0.786131, 1.87431", \
            "0.11592, 0.176339, 0.34106, 0.786127, 1.87431", \
            "0.115924, 0.176312, 0.341077, 0.786134, 1.87431", \
            "0.115978, 0.176385, 0.3411, 0.786148, 1.87431", \
            "0.116117, 0.17648, 0.341198, 0.786176, 1.87431" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.418462, 0.472564, 0.579475, 0.814327, 1.36118", \
            "0.491451, 0.545483, 0.652279, 0.887144, 1.43406", \
            "0.661432, 0.715303, 0.821867, 1.05674, 1.60382", \
            "0.949078, 1.00264, 1.10891, 1.34377, 1.89112", \
            "1.47447, 1.52951, 1.63723, 1.8731, 2.42058" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.0827764, 0.128898, 0.241878, 0.538154, 1.27226", \
            "0.0828026, 0.128969, 0.241926, 0.538167, 1.27226", \
            "0.0829064, 0.129125, 0.242066, 0.538199, 1.27226", \
            "0.0839075, 0.130091, 0.242631, 0.538345, 1.27226", \
            "0.0894153, 0.135377, 0.246845, 0.54016, 1.27239" \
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
            "0.816269, 0.877197, 1.00659, 1.32197, 2.08247", \
            "0.873618, 0.934591, 1.06406, 1.37939, 2.13978", \
            "1.04092, 1.10194, 1.2315, 1.54667, 2.30672", \
            "1.36898, 1.43003, 1.55959, 1.8744, 2.63377", \
            "2.07224, 2.13333, 2.26278, 2.57685, 3.33486" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.115816, 0.176281, 0.341043, 0.786129, 1.87431", \
            "0.115898, 0.176331, 0.341061, 0.786131, 1.87431", \
            "0.116042, 0.1764, 0.341113, 0.786143, 1.87431", \
            "0.116138, 0.1765, 0.341154, 0.786159, 1.87431", \
            "0.116341, 0.176649, 0.34124, 0.786183, 1.87431" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.383633, 0.437301, 0.543766, 0.778806, 1.32609", \
            "0.444272, 0.497871, 0.604249, 0.839282, 1.38666", \
            "0.581955, 0.635439, 0.741599, 0.976526, 1.52407", \
            "0.811346, 0.86459, 0.970459, 1.20506, 1.75262", \
            "1.21153, 1.26453, 1.36986, 1.60368, 2.15088" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.0831011, 0.129326, 0.242198, 0.538214, 1.27226", \
            "0.083188, 0.129514, 0.242301, 0.538247, 1.27226", \
            "0.0839329, 0.13012, 0.242687, 0.538353, 1.27226", \
            "0.0862138, 0.132042, 0.243862, 0.53869, 1.27229", \
            "0.0879412, 0.133516, 0.24456, 0.53852, 1.2721" \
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
            "0.625665, 0.62247, 0.618939, 0.617195, 0.617537", \
            "0.626359, 0.623179, 0.619702, 0.617986, 0.618402", \
            "0.675485, 0.672341, 0.668979, 0.667269, 0.667685", \
            "0.807982, 0.804846, 0.801525, 0.799608, 0.79973", \
            "1.11268, 1.10954, 1.10605, 1.10339, 1.1025" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.788511, 0.78956, 0.792689, 0.795843, 0.79761", \
            "0.835966, 0.836962, 0.839878, 0.842943, 0.844726", \
            "0.999803, 1.00064, 1.00322, 1.00619, 1.0081", \
            "1.29553, 1.29579, 1.29775, 1.30054, 1.3027", \
            "1.83616, 1.8355, 1.8365, 1.83875, 1.84096" \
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
            "0.664609, 0.661424, 0.657957, 0.656276, 0.656716", \
            "0.687233, 0.684071, 0.68066, 0.678944, 0.679343", \
            "0.773535, 0.770374, 0.76701, 0.765186, 0.765383", \
            "0.956779, 0.953609, 0.950223, 0.948131, 0.94786", \
            "1.36316, 1.35998, 1.3565, 1.35386, 1.3526" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ( \
            "0.628189, 0.62867, 0.630922, 0.633953, 0.636157", \
            "0.695429, 0.695859, 0.698013, 0.701018, 0.703313", \
            "0.890173, 0.890328, 0.892101, 0.894914, 0.897366", \
            "1.21721, 1.21661, 1.2175, 1.21973, 1.2222", \
            "1.81537, 1.81411, 1.81416, 1.8157, 1.81797" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0154393;
      rise_capacitance : 0.0154346;
      fall_capacitance : 0.0154441;
      max_transition : 2;
      timing () {
        related_pin : "G";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.5, 2");
          index_2 ("0.05, 0.5, 2");
          values ( \
            "0.735352, 0.988037, 2.01855", \
            "0.911133, 1.16382, 2.19214", \
            "1.78784, 2.03833, 3.06885" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.5, 2");
          index_2 ("0.05, 0.5, 2");
          values ( \
            "0.247559, 0.449707, 1.06494", \
            "0.493652, 0.695801, 1.33521", \
            "1.31104, 1.54175, 2.35693" \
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
            "-0.733154, -0.98584, -2.01636", \
            "-0.908936, -1.16162, -2.18994", \
            "-1.78564, -2.03613, -3.06665" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.5, 2");
          index_2 ("0.05, 0.5, 2");
          values ( \
            "-0.245361, -0.44751, -1.06274", \
            "-0.491455, -0.693604, -1.33301", \
            "-1.30884, -1.53955, -2.35474" \
          );
        }
      }
    }
    pin (G) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.0109059;
      rise_capacitance : 0.0109268;
      fall_capacitance : 0.010885;
      max_transition : 2;
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (mpw_3) {
          index_1 ("0.05, 0.5, 2");
          values ( \
            "0.685059, 1.16406, 3.21631" \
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
