library (sg13g2_lgcp_1_ss_150C_1v08) {
  comment : "written by nejit from its own ngspice runs of the kit's SPICE netlist, corner ss_150C_1v08 (1.08 V, 150 C), model sections cornerMOSlv.lib mos_ss, cornerMOShv.lib mos_ss, cornerRES.lib res_typ, cornerCAP.lib cap_typ, cornerHBT.lib hbt_typ, cornerDIO.lib dio_ss; models extrapolated above 125 C: the kit's models are qualified up to 125 C and this corner runs them at 150 C";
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
  nom_temperature : 150;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (ss_150C_1v08) {
    process : 1;
    temperature : 150;
    voltage : 1.08;
  }
  default_operating_conditions : ss_150C_1v08;
  lu_table_template (constraint_6x6) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_6x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_11x12) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_13x12) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (delay_11x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (passive_7) {
    variable_1 : input_transition_time;
  }
  power_lut_template (power_11x9) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (pulse_6) {
    variable_1 : constrained_pin_transition;
  }
  lu_table_template (pulse_7) {
    variable_1 : constrained_pin_transition;
  }
  cell (sg13g2_lgcp_1) {
    area : 27.216;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    clock_gating_integrated_cell : "latch_posedge";
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L ,\
               L H : - : H ,\
               H - : - : N ";
    }
    pin (int_GATE) {
      direction : internal;
      internal_node : "int_GATE";
    }
    cell_leakage_power : 5530.7264;
    leakage_power () {
      when : "!CLK&!GATE&!GCLK";
      value : 4916.5488;
    }
    leakage_power () {
      when : "!CLK&GATE&!GCLK";
      value : 6040.0021;
    }
    leakage_power () {
      when : "CLK&!GATE&!GCLK";
      value : 5041.2587;
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 6125.0958;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      clock_gate_clock_pin : true;
      max_transition : 2.5074;
      capacitance : 0.005197;
      rise_capacitance : 0.005152;
      fall_capacitance : 0.005242;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_6) {
          index_1 ("0.018600, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          values ("0.106250, 0.213420, 0.320868, 0.391582, 0.569671, 0.695550");
        }
        fall_constraint (pulse_7) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          values ("0.191482, 0.195646, 0.229623, 0.325646, 0.397085, 0.590817, 0.722312");
        }
      }
      internal_power () {
        when : "(!GATE * !int_GATE)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.002383, 0.002125, 0.002073, 0.002215, 0.002660, 0.003727, 0.006149");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.009446, 0.009243, 0.009198, 0.009314, 0.009719, 0.010747, 0.013116");
        }
      }
      internal_power () {
        when : "(!GATE * int_GATE)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
      internal_power () {
        when : "(GATE * !int_GATE)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.016147, 0.015862, 0.015738, 0.015835, 0.016251, 0.017358, 0.020025");
        }
      }
      internal_power () {
        when : "(GATE * int_GATE)";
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
      clock_gate_enable_pin : true;
      max_transition : 2.5074;
      capacitance : 0.002936;
      rise_capacitance : 0.002944;
      fall_capacitance : 0.002928;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_6x7) {
          index_1 ("0.018600, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          values ( \
            "0.164162, 0.132477, 0.117340, 0.115066, 0.124069, 0.164081, 0.190919", \
            "0.221915, 0.190438, 0.174960, 0.169882, 0.177876, 0.215888, 0.242299", \
            "0.297138, 0.265805, 0.248590, 0.239454, 0.245204, 0.278837, 0.302677", \
            "0.355861, 0.324172, 0.305720, 0.293527, 0.298338, 0.329300, 0.351532", \
            "0.519586, 0.486966, 0.465115, 0.446786, 0.447918, 0.475993, 0.495336", \
            "0.638048, 0.604446, 0.581011, 0.557621, 0.557572, 0.584186, 0.603571" \
          );
        }
        fall_constraint (constraint_11x12) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          values ( \
            "0.075252, 0.046770, 0.023084, -0.004198, -0.026618, -0.045009, -0.060829, -0.087109, -0.108421, -0.142850, -0.170540, -0.193794", \
            "0.104659, 0.075818, 0.052443, 0.025125, 0.003190, -0.015131, -0.030640, -0.056964, -0.078943, -0.114335, -0.143168, -0.166953", \
            "0.129957, 0.101319, 0.077809, 0.050887, 0.029184, 0.010617, -0.004950, -0.031515, -0.053580, -0.089946, -0.120190, -0.145326", \
            "0.163922, 0.135060, 0.111918, 0.085002, 0.063349, 0.045299, 0.029268, 0.002283, -0.020202, -0.057684, -0.089074, -0.116098", \
            "0.191546, 0.162790, 0.139642, 0.113081, 0.091621, 0.073111, 0.057425, 0.029984, 0.007043, -0.031338, -0.063676, -0.091651", \
            "0.215041, 0.186132, 0.162787, 0.136626, 0.115133, 0.096834, 0.080878, 0.053955, 0.030435, -0.008717, -0.041729, -0.070505", \
            "0.235079, 0.206238, 0.182962, 0.157102, 0.135831, 0.117497, 0.101581, 0.074433, 0.050816, 0.011369, -0.022237, -0.051843", \
            "0.268628, 0.239415, 0.216808, 0.190714, 0.169907, 0.151530, 0.135546, 0.108297, 0.084962, 0.044558, 0.010036, -0.020486", \
            "0.295846, 0.266822, 0.244007, 0.218257, 0.197417, 0.179466, 0.163511, 0.136270, 0.112823, 0.072092, 0.036975, 0.005633", \
            "0.340112, 0.310355, 0.287676, 0.262225, 0.241466, 0.223645, 0.207838, 0.180054, 0.156683, 0.115597, 0.079507, 0.047275", \
            "0.409000, 0.375774, 0.352509, 0.326433, 0.306144, 0.288164, 0.272124, 0.244399, 0.220385, 0.178278, 0.141415, 0.108067" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_6x6) {
          index_1 ("0.018600, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.640800, 1.574100, 2.507400");
          values ( \
            "-0.085000, -0.067726, -0.062000, -0.050750, -0.048311, -0.053500", \
            "-0.142500, -0.124223, -0.116500, -0.101000, -0.097418, -0.102000", \
            "-0.214875, -0.193174, -0.182250, -0.158191, -0.150075, -0.153774", \
            "-0.269250, -0.245625, -0.233000, -0.203250, -0.190375, -0.192000", \
            "-0.419375, -0.392730, -0.377000, -0.338125, -0.317250, -0.313875", \
            "-0.527500, -0.500250, -0.483500, -0.441500, -0.418625, -0.414250" \
          );
        }
        fall_constraint (constraint_13x12) {
          index_1 ("0.018600, 0.057450, 0.096300, 0.174000, 0.290700, 0.407400, 0.640800, 0.874125, 1.107450, 1.340775, 1.574100, 2.040750, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          values ( \
            "-0.047500, -0.019375, 0.008250, 0.038997, 0.062244, 0.080936, 0.096750, 0.121895, 0.142212, 0.173352, 0.197551, 0.218750", \
            "-0.062905, -0.034433, -0.007083, 0.023337, 0.046428, 0.065232, 0.081118, 0.106855, 0.127239, 0.159042, 0.183373, 0.204430", \
            "-0.075926, -0.047991, -0.020917, 0.009427, 0.032771, 0.051977, 0.067996, 0.094268, 0.114963, 0.147186, 0.171945, 0.193205", \
            "-0.100584, -0.074084, -0.046584, -0.016021, 0.007541, 0.027104, 0.043666, 0.070680, 0.092705, 0.126665, 0.152309, 0.174282", \
            "-0.131137, -0.106402, -0.081336, -0.049875, -0.025743, -0.005397, 0.011948, 0.040140, 0.063331, 0.099508, 0.126772, 0.150818", \
            "-0.154657, -0.130880, -0.109382, -0.077506, -0.052528, -0.031899, -0.014270, 0.015065, 0.038899, 0.076568, 0.105214, 0.130571", \
            "-0.189491, -0.168116, -0.147956, -0.122274, -0.096591, -0.075029, -0.056706, -0.025718, -0.000730, 0.038747, 0.069125, 0.096700", \
            "-0.214541, -0.195423, -0.177324, -0.154153, -0.131620, -0.109618, -0.090974, -0.059260, -0.033430, 0.007605, 0.039710, 0.068908", \
            "-0.233934, -0.216948, -0.200452, -0.178692, -0.159404, -0.138498, -0.119374, -0.087751, -0.061131, -0.019036, 0.014894, 0.045209", \
            "-0.249869, -0.234895, -0.219831, -0.199398, -0.180604, -0.163164, -0.144307, -0.112158, -0.085548, -0.042688, -0.006686, 0.024378", \
            "-0.263377, -0.250279, -0.236448, -0.217322, -0.199172, -0.181968, -0.165763, -0.133752, -0.106892, -0.063819, -0.026066, 0.005691", \
            "-0.286441, -0.276330, -0.264810, -0.247361, -0.230261, -0.213828, -0.198223, -0.169407, -0.143245, -0.097226, -0.058746, -0.026242", \
            "-0.305023, -0.297732, -0.288188, -0.272101, -0.256078, -0.240207, -0.225005, -0.196593, -0.169969, -0.124582, -0.085484, -0.052860" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.005997, 0.005805, 0.005759, 0.005736, 0.005890, 0.006526, 0.008279");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.010713, 0.010630, 0.010578, 0.010546, 0.010675, 0.011279, 0.013013");
        }
      }
      internal_power () {
        when : "(CLK * !GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.001498, -0.001552, -0.001515, -0.001533, -0.001527, -0.001535, -0.001544");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.001493, 0.001497, 0.001520, 0.001516, 0.001518, 0.001520, 0.001519");
        }
      }
      internal_power () {
        when : "(CLK * GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.001391, -0.001519, -0.001515, -0.001516, -0.001518, -0.001522, -0.001527");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.001480, 0.001532, 0.001523, 0.001521, 0.001524, 0.001526, 0.001531");
        }
      }
    }
    pin (GCLK) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_out_pin : true;
      state_function : "CLK * int_GATE";
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        cell_rise (delay_11x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.112874, 0.144622, 0.170873, 0.220265, 0.287612, 0.398331, 0.583346, 0.891489, 1.404940", \
            "0.142516, 0.174083, 0.200289, 0.249731, 0.317153, 0.427880, 0.612904, 0.921043, 1.434490", \
            "0.169788, 0.201335, 0.227526, 0.277010, 0.344481, 0.455308, 0.640427, 0.948552, 1.462020", \
            "0.194107, 0.226691, 0.253016, 0.302476, 0.370021, 0.481013, 0.666087, 0.974259, 1.487710", \
            "0.215020, 0.248784, 0.275649, 0.325381, 0.392886, 0.503829, 0.689102, 0.997214, 1.510630", \
            "0.250144, 0.286339, 0.313926, 0.364242, 0.432054, 0.543001, 0.728063, 1.036210, 1.549710", \
            "0.279141, 0.317812, 0.346216, 0.396965, 0.464870, 0.576075, 0.761145, 1.069310, 1.582630", \
            "0.325784, 0.369294, 0.399607, 0.451462, 0.519538, 0.630786, 0.816247, 1.124290, 1.637530", \
            "0.363717, 0.411701, 0.444057, 0.497437, 0.565899, 0.677058, 0.862564, 1.170760, 1.683850", \
            "0.425894, 0.481261, 0.517720, 0.574682, 0.644447, 0.755819, 0.941263, 1.249590, 1.763000", \
            "0.477872, 0.539144, 0.579393, 0.640282, 0.711913, 0.824019, 1.009770, 1.317980, 1.831590" \
          );
        }
        rise_transition (delay_11x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.030139, 0.061846, 0.094371, 0.161431, 0.256515, 0.414838, 0.680426, 1.123210, 1.861220", \
            "0.030408, 0.062041, 0.094615, 0.161743, 0.256889, 0.415007, 0.680541, 1.123290, 1.861270", \
            "0.031011, 0.062207, 0.094752, 0.161834, 0.256996, 0.415464, 0.680879, 1.123400, 1.861330", \
            "0.033504, 0.063773, 0.095571, 0.162157, 0.257137, 0.416037, 0.681096, 1.123780, 1.861550", \
            "0.036086, 0.066044, 0.097295, 0.162850, 0.257591, 0.416009, 0.681380, 1.123820, 1.861650", \
            "0.041235, 0.070349, 0.100589, 0.165287, 0.258902, 0.416646, 0.681776, 1.123940, 1.861710", \
            "0.046284, 0.074896, 0.104123, 0.167477, 0.260021, 0.417444, 0.682092, 1.124070, 1.861570", \
            "0.055708, 0.084027, 0.111634, 0.172103, 0.263079, 0.419023, 0.682953, 1.124760, 1.861750", \
            "0.063980, 0.093025, 0.119508, 0.177208, 0.266174, 0.420449, 0.684428, 1.125500, 1.862230", \
            "0.078157, 0.109619, 0.135216, 0.189194, 0.273783, 0.425016, 0.686622, 1.127180, 1.863550", \
            "0.089880, 0.124179, 0.149901, 0.201613, 0.282616, 0.430388, 0.689753, 1.129440, 1.864900" \
          );
        }
        cell_fall (delay_11x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.089506, 0.117262, 0.140172, 0.183308, 0.242138, 0.338772, 0.500102, 0.768624, 1.215920", \
            "0.123128, 0.150627, 0.173578, 0.216863, 0.275752, 0.372462, 0.533803, 0.802346, 1.249670", \
            "0.155678, 0.183314, 0.206307, 0.249665, 0.308670, 0.405435, 0.566891, 0.835468, 1.282790", \
            "0.182947, 0.211833, 0.235044, 0.278464, 0.337521, 0.434394, 0.595810, 0.864416, 1.311700", \
            "0.205694, 0.235761, 0.259415, 0.303140, 0.362175, 0.459059, 0.620549, 0.889044, 1.336390", \
            "0.242863, 0.275326, 0.299646, 0.343786, 0.403154, 0.500054, 0.661434, 0.929990, 1.377300", \
            "0.272903, 0.307599, 0.332736, 0.377210, 0.436613, 0.533779, 0.695246, 0.963679, 1.410880", \
            "0.320399, 0.359340, 0.386032, 0.431544, 0.490984, 0.587986, 0.749863, 1.018320, 1.465400", \
            "0.357816, 0.400455, 0.428779, 0.475502, 0.535218, 0.632166, 0.793887, 1.062730, 1.509680", \
            "0.415895, 0.464661, 0.496219, 0.545685, 0.606393, 0.703426, 0.864941, 1.133720, 1.581260", \
            "0.460986, 0.514706, 0.549211, 0.601646, 0.663745, 0.761186, 0.922837, 1.191660, 1.639110" \
          );
        }
        fall_transition (delay_11x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.024772, 0.051179, 0.078039, 0.133108, 0.210903, 0.340290, 0.557297, 0.919106, 1.522180", \
            "0.024968, 0.051328, 0.078203, 0.133298, 0.211139, 0.340485, 0.557410, 0.919182, 1.522230", \
            "0.026356, 0.051904, 0.078537, 0.133400, 0.211158, 0.340718, 0.557733, 0.919444, 1.522340", \
            "0.029777, 0.054079, 0.079857, 0.133900, 0.211366, 0.340766, 0.557990, 0.919663, 1.522650", \
            "0.032874, 0.056662, 0.081869, 0.135129, 0.211912, 0.340909, 0.558050, 0.919997, 1.522620", \
            "0.038929, 0.061507, 0.085609, 0.137789, 0.213618, 0.341898, 0.558356, 0.920098, 1.522660", \
            "0.044255, 0.066310, 0.089330, 0.140107, 0.215469, 0.343041, 0.559229, 0.920377, 1.522890", \
            "0.053971, 0.075344, 0.096846, 0.144990, 0.218466, 0.345227, 0.560868, 0.921641, 1.523320", \
            "0.062068, 0.083881, 0.104268, 0.150163, 0.221706, 0.347098, 0.562384, 0.922813, 1.524370", \
            "0.075785, 0.098951, 0.118448, 0.161058, 0.229022, 0.351485, 0.564902, 0.925186, 1.526060", \
            "0.087960, 0.112435, 0.131672, 0.172046, 0.237004, 0.356671, 0.568187, 0.927316, 1.528080" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_11x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.008972, 0.009172, 0.009271, 0.009358, 0.009404, 0.009433, 0.009453, 0.009466, 0.009476", \
            "0.008558, 0.008743, 0.008831, 0.008909, 0.008975, 0.009017, 0.009044, 0.009063, 0.009073", \
            "0.008472, 0.008631, 0.008714, 0.008796, 0.008844, 0.008903, 0.008945, 0.008972, 0.008988", \
            "0.008500, 0.008636, 0.008714, 0.008794, 0.008847, 0.008871, 0.008948, 0.008985, 0.009008", \
            "0.008586, 0.008696, 0.008767, 0.008846, 0.008902, 0.008941, 0.009002, 0.009051, 0.009079", \
            "0.008838, 0.008921, 0.008983, 0.009050, 0.009105, 0.009150, 0.009221, 0.009279, 0.009312", \
            "0.009171, 0.009228, 0.009278, 0.009345, 0.009393, 0.009437, 0.009512, 0.009580, 0.009619", \
            "0.009978, 0.009984, 0.010018, 0.010072, 0.010127, 0.010161, 0.010227, 0.010314, 0.010362", \
            "0.010905, 0.010869, 0.010887, 0.010924, 0.010973, 0.011024, 0.011073, 0.011162, 0.011216", \
            "0.012968, 0.012853, 0.012846, 0.012855, 0.012883, 0.012930, 0.013026, 0.013075, 0.013134", \
            "0.015172, 0.014988, 0.014959, 0.014949, 0.014963, 0.014987, 0.015077, 0.015152, 0.015204" \
          );
        }
        fall_power (power_11x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.014063, 0.014305, 0.014398, 0.014464, 0.014510, 0.014543, 0.014563, 0.014584, 0.014603", \
            "0.013667, 0.013873, 0.013968, 0.014049, 0.014101, 0.014145, 0.014179, 0.014204, 0.014217", \
            "0.013614, 0.013786, 0.013876, 0.013975, 0.014038, 0.014096, 0.014133, 0.014162, 0.014193", \
            "0.013701, 0.013845, 0.013933, 0.014020, 0.014095, 0.014164, 0.014204, 0.014240, 0.014274", \
            "0.013832, 0.013952, 0.014036, 0.014138, 0.014201, 0.014272, 0.014320, 0.014360, 0.014393", \
            "0.014180, 0.014258, 0.014337, 0.014430, 0.014496, 0.014560, 0.014624, 0.014673, 0.014708", \
            "0.014598, 0.014660, 0.014702, 0.014791, 0.014866, 0.014931, 0.014989, 0.015034, 0.015073", \
            "0.015527, 0.015526, 0.015565, 0.015638, 0.015700, 0.015765, 0.015823, 0.015885, 0.015925", \
            "0.016554, 0.016494, 0.016516, 0.016575, 0.016626, 0.016687, 0.016751, 0.016812, 0.016863", \
            "0.018722, 0.018574, 0.018569, 0.018603, 0.018644, 0.018697, 0.018755, 0.018815, 0.018866", \
            "0.020995, 0.020769, 0.020741, 0.020751, 0.020781, 0.020821, 0.020874, 0.020935, 0.020989" \
          );
        }
      }
    }
  }
}
