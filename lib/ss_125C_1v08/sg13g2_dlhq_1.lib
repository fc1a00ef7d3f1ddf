library (sg13g2_dlhq_1_ss_125C_1v08) {
  comment : "written by nejit from its own ngspice runs of the kit's SPICE netlist, corner ss_125C_1v08 (1.08 V, 125 C), model sections cornerMOSlv.lib mos_ss, cornerMOShv.lib mos_ss, cornerRES.lib res_typ, cornerCAP.lib cap_typ, cornerHBT.lib hbt_typ, cornerDIO.lib dio_ss";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (ss_125C_1v08) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss_125C_1v08;
  lu_table_template (constraint_6x5) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_8x6) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_11x12) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_12x15) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (delay_7x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (delay_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (passive_7) {
    variable_1 : input_transition_time;
  }
  power_lut_template (power_7x8) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (power_7x9) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (pulse_9) {
    variable_1 : constrained_pin_transition;
  }
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    latch (IQ,IQN) {
      enable : "GATE";
      data_in : "D";
    }
    cell_leakage_power : 1683.2257;
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 1631.5668;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 1374.6780;
    }
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 1839.7703;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 2106.8790;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 1548.7673;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 1597.6925;
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.002671;
      rise_capacitance : 0.002651;
      fall_capacitance : 0.002691;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_6x5) {
          index_1 ("0.018600, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.640800, 2.507400");
          values ( \
            "0.156465, 0.136618, 0.135310, 0.195554, 0.501802", \
            "0.220360, 0.200351, 0.197736, 0.244990, 0.501088", \
            "0.285159, 0.264696, 0.259766, 0.293509, 0.503384", \
            "0.332281, 0.311830, 0.305296, 0.330044, 0.510746", \
            "0.461266, 0.439843, 0.430498, 0.433862, 0.552796", \
            "0.552250, 0.529888, 0.518494, 0.511206, 0.596841" \
          );
        }
        fall_constraint (constraint_12x15) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.232350, 0.290700, 0.349050, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.340775, 1.574100, 2.040750, 2.507400");
          values ( \
            "0.080981, 0.047872, 0.016110, -0.004298, -0.022376, -0.038013, -0.051883, -0.075857, -0.096023, -0.129365, -0.156581, -0.179850, -0.199787, -0.234754, -0.263652", \
            "0.113789, 0.080595, 0.048628, 0.028260, 0.010443, -0.005158, -0.018954, -0.042895, -0.063322, -0.096855, -0.124247, -0.147573, -0.167979, -0.202986, -0.232575", \
            "0.142851, 0.110149, 0.078018, 0.057526, 0.039754, 0.024143, 0.010210, -0.013859, -0.034427, -0.068506, -0.096211, -0.120037, -0.140980, -0.176501, -0.206646", \
            "0.177140, 0.143906, 0.111672, 0.091097, 0.073178, 0.057443, 0.043330, 0.018863, -0.001981, -0.036401, -0.064714, -0.088841, -0.110382, -0.146886, -0.177912", \
            "0.204385, 0.170772, 0.138430, 0.117656, 0.099526, 0.083730, 0.069487, 0.044845, 0.023752, -0.011168, -0.039835, -0.064459, -0.086193, -0.123337, -0.155211", \
            "0.226989, 0.193197, 0.160898, 0.139766, 0.121640, 0.105752, 0.091452, 0.066478, 0.045164, 0.009869, -0.019003, -0.044127, -0.066099, -0.103875, -0.136100", \
            "0.246955, 0.213139, 0.180247, 0.159304, 0.141148, 0.124885, 0.110558, 0.085308, 0.063909, 0.028188, -0.001159, -0.026321, -0.048482, -0.087028, -0.119695", \
            "0.280982, 0.246527, 0.213233, 0.192448, 0.173718, 0.157476, 0.142735, 0.117368, 0.095529, 0.059191, 0.029549, 0.003812, -0.019142, -0.058397, -0.091663", \
            "0.309686, 0.274773, 0.241008, 0.219688, 0.201212, 0.184742, 0.169694, 0.144048, 0.121904, 0.085193, 0.054720, 0.028709, 0.005698, -0.034452, -0.068396", \
            "0.356417, 0.320907, 0.286268, 0.264501, 0.245974, 0.229230, 0.214117, 0.187377, 0.164976, 0.127114, 0.096338, 0.069627, 0.045999, 0.004699, -0.030107", \
            "0.394188, 0.358054, 0.322918, 0.300906, 0.281692, 0.265030, 0.249687, 0.222540, 0.199369, 0.161041, 0.129523, 0.102320, 0.078311, 0.036310, 0.000817", \
            "0.426124, 0.389579, 0.354071, 0.331583, 0.311994, 0.294816, 0.279760, 0.252144, 0.228647, 0.189423, 0.157604, 0.129880, 0.105368, 0.062832, 0.026741" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_8x6) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.640800, 1.574100, 2.507400");
          values ( \
            "-0.139750, -0.119271, -0.111025, -0.086525, -0.054424, -0.032261", \
            "-0.174000, -0.153739, -0.145426, -0.121254, -0.088825, -0.066139", \
            "-0.204750, -0.184290, -0.175829, -0.151484, -0.119343, -0.096732", \
            "-0.269563, -0.248959, -0.239355, -0.214475, -0.183639, -0.161189", \
            "-0.316630, -0.296159, -0.285380, -0.259130, -0.228880, -0.206630", \
            "-0.388709, -0.367379, -0.355866, -0.326572, -0.296737, -0.275054", \
            "-0.445289, -0.423736, -0.410852, -0.379166, -0.349093, -0.327977", \
            "-0.535411, -0.512674, -0.498665, -0.462915, -0.431629, -0.410915" \
          );
        }
        fall_constraint (constraint_11x12) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.232350, 0.290700, 0.407400, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          values ( \
            "-0.055500, -0.024000, 0.007500, 0.027288, 0.044576, 0.073652, 0.118750, 0.153794, 0.183312, 0.231875, 0.272438, 0.307500", \
            "-0.089605, -0.057744, -0.026500, -0.006688, 0.010625, 0.039750, 0.084878, 0.119835, 0.149086, 0.197782, 0.238329, 0.273375", \
            "-0.120000, -0.087962, -0.056500, -0.036594, -0.019188, 0.010125, 0.055250, 0.090601, 0.120039, 0.168925, 0.209088, 0.244250", \
            "-0.154619, -0.122180, -0.090627, -0.070574, -0.053026, -0.023688, 0.022063, 0.057577, 0.087259, 0.136215, 0.176907, 0.211938", \
            "-0.181875, -0.149169, -0.117334, -0.097009, -0.079586, -0.050000, -0.004125, 0.031718, 0.061560, 0.110829, 0.151448, 0.186625", \
            "-0.224750, -0.191500, -0.159250, -0.138803, -0.120770, -0.090944, -0.044500, -0.008201, 0.022098, 0.071695, 0.112777, 0.148000", \
            "-0.258313, -0.224604, -0.192031, -0.171456, -0.153386, -0.122777, -0.075737, -0.039128, -0.008451, 0.041759, 0.082930, 0.118269", \
            "-0.286375, -0.252208, -0.219313, -0.198652, -0.180491, -0.149708, -0.102111, -0.064985, -0.033999, 0.016632, 0.058299, 0.093965", \
            "-0.332000, -0.297480, -0.263875, -0.242630, -0.224386, -0.192896, -0.144259, -0.106470, -0.075378, -0.023931, 0.018417, 0.054765", \
            "-0.368875, -0.333552, -0.299438, -0.277862, -0.259287, -0.227635, -0.178254, -0.139929, -0.108185, -0.056034, -0.013204, 0.023645", \
            "-0.399750, -0.364125, -0.329500, -0.307594, -0.288687, -0.256875, -0.206750, -0.167753, -0.135756, -0.082925, -0.039826, -0.002475" \
          );
        }
      }
      internal_power () {
        when : "(!GATE * !Q)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000968, 0.000777, 0.000757, 0.000842, 0.001094, 0.001712, 0.003112");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.003953, 0.003807, 0.003785, 0.003862, 0.004085, 0.004667, 0.006024");
        }
      }
      internal_power () {
        when : "(!GATE * Q)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.001009, 0.000811, 0.000783, 0.000862, 0.001114, 0.001731, 0.003136");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.003933, 0.003773, 0.003784, 0.003865, 0.004100, 0.004682, 0.006042");
        }
      }
      internal_power () {
        when : "(GATE * !Q)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
      internal_power () {
        when : "(GATE * Q)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.003053;
      rise_capacitance : 0.003053;
      fall_capacitance : 0.003053;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_9) {
          index_1 ("0.018600, 0.057450, 0.096300, 0.174000, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          values ("0.124318, 0.133030, 0.154745, 0.207775, 0.331179, 0.418985, 0.542816, 0.631586, 0.758809");
        }
      }
      internal_power () {
        when : "(!D * !Q)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.004420, 0.004157, 0.004086, 0.004148, 0.004427, 0.005185, 0.006948");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.007402, 0.007157, 0.007132, 0.007180, 0.007441, 0.008166, 0.009886");
        }
      }
      internal_power () {
        when : "(!D * Q)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
      internal_power () {
        when : "(D * !Q)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
      internal_power () {
        when : "(D * Q)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.004608, 0.004300, 0.004287, 0.004335, 0.004621, 0.005390, 0.007162");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.007239, 0.007013, 0.006983, 0.007035, 0.007291, 0.008021, 0.009723");
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQ";
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_7x8) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.257275, 0.311061, 0.360092, 0.427728, 0.539206, 0.725635, 1.036210, 1.553770", \
            "0.291929, 0.345732, 0.394784, 0.462404, 0.573887, 0.760295, 1.070850, 1.588390", \
            "0.322443, 0.376229, 0.425323, 0.492992, 0.604449, 0.790896, 1.101420, 1.618920", \
            "0.368604, 0.422405, 0.471462, 0.539170, 0.650704, 0.837238, 1.147670, 1.665210", \
            "0.434639, 0.488430, 0.537467, 0.605195, 0.716744, 0.903350, 1.213790, 1.731200", \
            "0.526983, 0.580754, 0.629855, 0.697501, 0.809156, 0.995687, 1.306050, 1.823610", \
            "0.655169, 0.709035, 0.758103, 0.825819, 0.937376, 1.123920, 1.434440, 1.951840" \
          );
        }
        rise_transition (delay_7x8) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.026004, 0.089752, 0.158029, 0.254082, 0.413290, 0.680061, 1.124760, 1.865940", \
            "0.026083, 0.089938, 0.158457, 0.254298, 0.413495, 0.680199, 1.124840, 1.865980", \
            "0.026167, 0.089897, 0.158435, 0.254628, 0.413858, 0.680386, 1.125020, 1.866080", \
            "0.026095, 0.089965, 0.158445, 0.254799, 0.414177, 0.681461, 1.125380, 1.866410", \
            "0.026200, 0.089856, 0.158447, 0.254765, 0.414178, 0.681146, 1.125590, 1.866290", \
            "0.026298, 0.089883, 0.158461, 0.254523, 0.414060, 0.681247, 1.125390, 1.866460", \
            "0.026520, 0.090043, 0.158480, 0.254825, 0.414162, 0.681012, 1.125380, 1.866240" \
          );
        }
        cell_fall (delay_7x8) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.224607, 0.273544, 0.315708, 0.373433, 0.468404, 0.627058, 0.891236, 1.331250", \
            "0.258873, 0.307777, 0.349976, 0.407696, 0.502638, 0.661322, 0.925453, 1.365470", \
            "0.288874, 0.337782, 0.379985, 0.437789, 0.532742, 0.691426, 0.955515, 1.395570", \
            "0.333193, 0.382097, 0.424312, 0.482087, 0.577175, 0.735916, 1.000070, 1.440080", \
            "0.393663, 0.442545, 0.484748, 0.542473, 0.637566, 0.796432, 1.060460, 1.500600", \
            "0.472254, 0.521131, 0.563342, 0.621201, 0.716290, 0.875100, 1.139300, 1.579440", \
            "0.570692, 0.619679, 0.661909, 0.719719, 0.814820, 0.973696, 1.237890, 1.678140" \
          );
        }
        fall_transition (delay_7x8) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.023151, 0.074689, 0.128513, 0.204726, 0.331521, 0.544134, 0.898571, 1.489330", \
            "0.023192, 0.074809, 0.128614, 0.204895, 0.331672, 0.544311, 0.898645, 1.489380", \
            "0.023191, 0.074809, 0.128632, 0.204933, 0.331860, 0.544495, 0.898900, 1.489540", \
            "0.023295, 0.074791, 0.128648, 0.204936, 0.331866, 0.544732, 0.899434, 1.489980", \
            "0.023315, 0.074833, 0.128647, 0.204875, 0.331812, 0.544642, 0.899280, 1.489950", \
            "0.023373, 0.074843, 0.128667, 0.204923, 0.331802, 0.544601, 0.899298, 1.489940", \
            "0.023641, 0.074959, 0.128724, 0.204946, 0.331866, 0.544729, 0.899424, 1.489950" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_7x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.226641, 0.255168, 0.280309, 0.329355, 0.396996, 0.508471, 0.694893, 1.005470, 1.523010", \
            "0.260748, 0.289297, 0.314433, 0.363469, 0.431110, 0.542568, 0.728987, 1.039540, 1.557080", \
            "0.290855, 0.319393, 0.344543, 0.393623, 0.461334, 0.572791, 0.759171, 1.069710, 1.587210", \
            "0.338156, 0.366680, 0.391857, 0.440924, 0.508635, 0.620204, 0.806680, 1.117110, 1.634670", \
            "0.407223, 0.435769, 0.460915, 0.509944, 0.577646, 0.689270, 0.875800, 1.186200, 1.703740", \
            "0.502627, 0.531193, 0.556316, 0.605389, 0.673083, 0.784749, 0.971262, 1.281710, 1.799150", \
            "0.625128, 0.653918, 0.679046, 0.728139, 0.795859, 0.907491, 1.094090, 1.404600, 1.922030" \
          );
        }
        rise_transition (delay_7x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.025876, 0.056521, 0.089700, 0.158030, 0.254076, 0.413287, 0.680058, 1.124760, 1.865940", \
            "0.025938, 0.056603, 0.089922, 0.158348, 0.254313, 0.413520, 0.680189, 1.124840, 1.865970", \
            "0.026062, 0.056662, 0.089923, 0.158358, 0.254760, 0.413969, 0.680330, 1.125040, 1.866070", \
            "0.025983, 0.056694, 0.089934, 0.158437, 0.254805, 0.414297, 0.681456, 1.125460, 1.866450", \
            "0.026080, 0.056663, 0.089954, 0.158283, 0.254736, 0.414461, 0.681470, 1.125560, 1.866460", \
            "0.026421, 0.056877, 0.089976, 0.158378, 0.254596, 0.414490, 0.681268, 1.125570, 1.866330", \
            "0.027439, 0.057301, 0.090187, 0.158575, 0.254585, 0.414201, 0.680894, 1.125600, 1.866430" \
          );
        }
        cell_fall (delay_7x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.236219, 0.263119, 0.285284, 0.327318, 0.384890, 0.479666, 0.638099, 0.902032, 1.341800", \
            "0.271512, 0.298430, 0.320610, 0.362654, 0.420213, 0.514976, 0.673430, 0.937331, 1.377120", \
            "0.302717, 0.329618, 0.351822, 0.393838, 0.451474, 0.546279, 0.704668, 0.968551, 1.408300", \
            "0.349263, 0.376190, 0.398363, 0.440405, 0.497995, 0.592856, 0.751337, 1.015260, 1.454950", \
            "0.413983, 0.440932, 0.463088, 0.505143, 0.562740, 0.657565, 0.816151, 1.080000, 1.519700", \
            "0.497096, 0.524072, 0.546226, 0.588288, 0.645853, 0.740746, 0.899313, 1.163160, 1.602800", \
            "0.596858, 0.623828, 0.645998, 0.688059, 0.745642, 0.840549, 0.999073, 1.262910, 1.702630" \
          );
        }
        fall_transition (delay_7x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.023831, 0.048871, 0.074844, 0.128551, 0.204738, 0.331521, 0.544134, 0.898571, 1.489330", \
            "0.023883, 0.048946, 0.074920, 0.128691, 0.204930, 0.331721, 0.544266, 0.898681, 1.489380", \
            "0.023857, 0.048930, 0.074941, 0.128692, 0.204944, 0.331800, 0.544516, 0.898920, 1.489510", \
            "0.023881, 0.048973, 0.074928, 0.128689, 0.204942, 0.331832, 0.544670, 0.899424, 1.489980", \
            "0.023893, 0.048949, 0.074950, 0.128658, 0.204854, 0.331806, 0.544745, 0.899351, 1.489970", \
            "0.023920, 0.048981, 0.074947, 0.128691, 0.204932, 0.331844, 0.544662, 0.899393, 1.489900", \
            "0.023969, 0.048993, 0.074962, 0.128685, 0.204936, 0.331858, 0.544613, 0.899432, 1.489910" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_7x8) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.012179, 0.012450, 0.012539, 0.012591, 0.012622, 0.012634, 0.012624, 0.012580", \
            "0.011927, 0.012199, 0.012270, 0.012334, 0.012370, 0.012385, 0.012376, 0.012333", \
            "0.011883, 0.012154, 0.012231, 0.012268, 0.012310, 0.012331, 0.012325, 0.012285", \
            "0.011918, 0.012190, 0.012262, 0.012297, 0.012307, 0.012337, 0.012343, 0.012309", \
            "0.012135, 0.012400, 0.012470, 0.012506, 0.012517, 0.012546, 0.012553, 0.012520", \
            "0.012704, 0.012965, 0.013041, 0.013079, 0.013082, 0.013086, 0.013107, 0.013075", \
            "0.014047, 0.014302, 0.014370, 0.014403, 0.014413, 0.014453, 0.014446, 0.014406" \
          );
        }
        fall_power (power_7x8) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.015182, 0.015520, 0.015612, 0.015664, 0.015698, 0.015727, 0.015734, 0.015716", \
            "0.014971, 0.015312, 0.015395, 0.015445, 0.015474, 0.015498, 0.015505, 0.015486", \
            "0.014934, 0.015279, 0.015361, 0.015406, 0.015436, 0.015457, 0.015466, 0.015443", \
            "0.014970, 0.015310, 0.015386, 0.015436, 0.015464, 0.015481, 0.015490, 0.015466", \
            "0.015175, 0.015505, 0.015583, 0.015622, 0.015650, 0.015663, 0.015671, 0.015649", \
            "0.015712, 0.016036, 0.016110, 0.016151, 0.016171, 0.016183, 0.016184, 0.016158", \
            "0.017026, 0.017343, 0.017416, 0.017451, 0.017470, 0.017476, 0.017468, 0.017436" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_7x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.014039, 0.014222, 0.014314, 0.014405, 0.014458, 0.014492, 0.014509, 0.014504, 0.014473", \
            "0.013706, 0.013892, 0.013980, 0.014059, 0.014121, 0.014158, 0.014176, 0.014174, 0.014145", \
            "0.013598, 0.013785, 0.013872, 0.013950, 0.013985, 0.014031, 0.014056, 0.014058, 0.014031", \
            "0.013586, 0.013774, 0.013861, 0.013935, 0.013973, 0.013985, 0.014018, 0.014032, 0.014012", \
            "0.013816, 0.013998, 0.014082, 0.014149, 0.014187, 0.014203, 0.014238, 0.014253, 0.014233", \
            "0.014552, 0.014726, 0.014806, 0.014882, 0.014926, 0.014937, 0.014945, 0.014978, 0.014962", \
            "0.016383, 0.016541, 0.016617, 0.016688, 0.016730, 0.016746, 0.016795, 0.016806, 0.016783" \
          );
        }
        fall_power (power_7x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.014557, 0.014793, 0.014892, 0.014970, 0.015015, 0.015044, 0.015059, 0.015062, 0.015036", \
            "0.014301, 0.014543, 0.014641, 0.014718, 0.014757, 0.014783, 0.014800, 0.014800, 0.014777", \
            "0.014269, 0.014511, 0.014608, 0.014690, 0.014724, 0.014752, 0.014768, 0.014766, 0.014742", \
            "0.014341, 0.014583, 0.014679, 0.014755, 0.014793, 0.014815, 0.014833, 0.014830, 0.014807", \
            "0.014628, 0.014870, 0.014966, 0.015037, 0.015075, 0.015105, 0.015114, 0.015112, 0.015087", \
            "0.015381, 0.015623, 0.015715, 0.015787, 0.015828, 0.015846, 0.015855, 0.015856, 0.015825", \
            "0.017133, 0.017371, 0.017463, 0.017533, 0.017566, 0.017584, 0.017592, 0.017588, 0.017556" \
          );
        }
      }
    }
  }
}
