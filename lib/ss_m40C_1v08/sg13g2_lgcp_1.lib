library (sg13g2_lgcp_1_ss_m40C_1v08) {
  comment : "written by nejit from its own ngspice runs of the kit's SPICE netlist, corner ss_m40C_1v08 (1.08 V, -40 C), model sections cornerMOSlv.lib mos_ss, cornerMOShv.lib mos_ss, cornerRES.lib res_typ, cornerCAP.lib cap_typ, cornerHBT.lib hbt_typ, cornerDIO.lib dio_ss";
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
  nom_temperature : -40;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (ss_m40C_1v08) {
    process : 1;
    temperature : -40;
    voltage : 1.08;
  }
  default_operating_conditions : ss_m40C_1v08;
  lu_table_template (constraint_7x10) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_11x11) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_11x13) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (delay_9x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (passive_7) {
    variable_1 : input_transition_time;
  }
  power_lut_template (power_9x8) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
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
    cell_leakage_power : 16.0462;
    leakage_power () {
      when : "!CLK&!GATE&!GCLK";
      value : 17.7104;
    }
    leakage_power () {
      when : "!CLK&GATE&!GCLK";
      value : 14.6735;
    }
    leakage_power () {
      when : "CLK&!GATE&!GCLK";
      value : 15.6706;
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 16.1305;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      clock_gate_clock_pin : true;
      max_transition : 2.5074;
      capacitance : 0.005171;
      rise_capacitance : 0.005127;
      fall_capacitance : 0.005216;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_7) {
          index_1 ("0.018600, 0.174000, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          values ("0.105500, 0.254524, 0.431645, 0.572228, 0.797611, 0.981494, 1.278110");
        }
        fall_constraint (pulse_7) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          values ("0.196924, 0.200087, 0.251837, 0.403510, 0.522815, 0.868077, 1.120930");
        }
      }
      internal_power () {
        when : "(!GATE * !int_GATE)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.002445, 0.002162, 0.002021, 0.001948, 0.001882, 0.001860, 0.001904");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.009431, 0.009232, 0.009101, 0.009001, 0.008922, 0.008892, 0.008940");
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
          values ("0.015835, 0.015502, 0.015348, 0.015215, 0.015064, 0.014961, 0.014927");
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
      capacitance : 0.002809;
      rise_capacitance : 0.002840;
      fall_capacitance : 0.002778;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_7x10) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.640800, 1.107450, 1.574100, 2.040750, 2.507400");
          values ( \
            "0.165867, 0.137733, 0.103291, 0.083706, 0.070186, 0.049347, 0.027300, 0.016753, 0.010735, 0.008717", \
            "0.203649, 0.175690, 0.140478, 0.120328, 0.108327, 0.088698, 0.066378, 0.055587, 0.049405, 0.047765", \
            "0.239709, 0.211628, 0.175209, 0.152701, 0.140685, 0.122351, 0.101137, 0.090296, 0.084282, 0.081894", \
            "0.343437, 0.314918, 0.276664, 0.248089, 0.232086, 0.212430, 0.192482, 0.183038, 0.177397, 0.175950", \
            "0.434164, 0.404512, 0.365532, 0.334210, 0.315402, 0.291720, 0.270876, 0.261356, 0.256698, 0.255515", \
            "0.721468, 0.691320, 0.650857, 0.613106, 0.588580, 0.556807, 0.526777, 0.515750, 0.509930, 0.507724", \
            "0.946856, 0.915462, 0.875349, 0.833064, 0.805779, 0.768713, 0.733884, 0.721317, 0.715028, 0.714050" \
          );
        }
        fall_constraint (constraint_11x11) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          values ( \
            "0.076707, 0.038914, 0.005121, -0.039506, -0.079487, -0.148146, -0.203984, -0.250781, -0.330694, -0.399564, -0.461387", \
            "0.114373, 0.076097, 0.042687, -0.001855, -0.041234, -0.109326, -0.165959, -0.214327, -0.295033, -0.363913, -0.424919", \
            "0.148701, 0.110600, 0.076908, 0.032511, -0.006781, -0.074650, -0.132251, -0.182062, -0.265518, -0.335546, -0.396943", \
            "0.246650, 0.206906, 0.173041, 0.128270, 0.089171, 0.020563, -0.038319, -0.090267, -0.179656, -0.254822, -0.319768", \
            "0.290234, 0.249613, 0.215775, 0.170997, 0.131873, 0.062945, 0.003571, -0.048829, -0.139310, -0.216208, -0.282871", \
            "0.330369, 0.289365, 0.255200, 0.210540, 0.171427, 0.102591, 0.042548, -0.010172, -0.101775, -0.179484, -0.247227", \
            "0.402883, 0.362033, 0.327196, 0.282769, 0.243774, 0.174805, 0.114582, 0.061017, -0.031690, -0.110486, -0.179846", \
            "0.467956, 0.427394, 0.392460, 0.347973, 0.309345, 0.240268, 0.179833, 0.126053, 0.032597, -0.047434, -0.117450", \
            "0.582486, 0.542886, 0.507773, 0.462909, 0.424490, 0.356565, 0.296182, 0.241963, 0.147312, 0.066307, -0.005182", \
            "0.682350, 0.643437, 0.608600, 0.563588, 0.525437, 0.457835, 0.398018, 0.343394, 0.248623, 0.166949, 0.094305", \
            "0.771603, 0.733189, 0.698807, 0.654029, 0.615640, 0.548473, 0.489087, 0.434912, 0.339740, 0.257543, 0.184542" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_11x11) {
          index_1 ("0.018600, 0.057450, 0.096300, 0.135150, 0.174000, 0.290700, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.057450, 0.096300, 0.174000, 0.407400, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          values ( \
            "-0.078250, -0.063293, -0.056555, -0.043250, -0.007500, 0.019750, 0.042586, 0.062416, 0.096186, 0.124331, 0.148500", \
            "-0.097503, -0.082386, -0.075433, -0.063468, -0.027885, 0.000188, 0.023463, 0.043738, 0.077538, 0.105788, 0.129941", \
            "-0.115575, -0.100381, -0.092811, -0.080665, -0.046750, -0.018375, 0.005191, 0.025758, 0.060390, 0.088798, 0.112977", \
            "-0.133537, -0.118312, -0.109841, -0.097207, -0.064507, -0.036688, -0.012545, 0.008098, 0.043383, 0.072189, 0.096864", \
            "-0.151500, -0.136208, -0.127214, -0.113750, -0.081829, -0.054000, -0.030031, -0.009062, 0.026375, 0.055675, 0.080750", \
            "-0.205312, -0.189412, -0.178536, -0.162584, -0.129181, -0.102112, -0.078765, -0.058151, -0.022370, 0.007605, 0.033188", \
            "-0.253625, -0.237116, -0.225357, -0.207500, -0.171938, -0.144873, -0.121862, -0.101354, -0.066114, -0.036465, -0.010875", \
            "-0.339750, -0.322125, -0.309000, -0.288750, -0.248000, -0.219250, -0.195684, -0.175618, -0.140987, -0.112158, -0.087000", \
            "-0.484063, -0.465479, -0.450645, -0.427938, -0.381406, -0.348375, -0.322248, -0.300122, -0.264119, -0.235010, -0.210125", \
            "-0.605875, -0.586832, -0.571290, -0.547125, -0.497000, -0.461500, -0.433188, -0.409375, -0.370750, -0.340000, -0.314250", \
            "-0.810000, -0.790750, -0.774000, -0.748000, -0.693875, -0.655250, -0.624469, -0.598688, -0.556125, -0.522063, -0.493500" \
          );
        }
        fall_constraint (constraint_11x13) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.340775, 1.574100, 2.040750, 2.507400");
          values ( \
            "-0.042770, -0.010270, 0.026230, 0.073233, 0.112290, 0.145767, 0.175480, 0.227886, 0.274293, 0.316449, 0.356105, 0.427667, 0.490730", \
            "-0.079286, -0.046242, -0.009947, 0.035662, 0.074272, 0.108125, 0.138585, 0.192128, 0.238670, 0.280713, 0.319755, 0.389654, 0.451552", \
            "-0.112625, -0.079787, -0.044125, 0.001937, 0.040500, 0.074851, 0.106125, 0.161188, 0.209063, 0.251782, 0.291000, 0.361187, 0.422875", \
            "-0.159025, -0.126937, -0.094135, -0.047257, -0.007941, 0.026937, 0.058815, 0.115059, 0.164496, 0.209112, 0.249729, 0.321044, 0.383610", \
            "-0.198841, -0.168552, -0.139663, -0.092269, -0.051882, -0.016706, 0.015470, 0.072574, 0.122750, 0.168104, 0.209458, 0.283151, 0.346845", \
            "-0.265582, -0.239287, -0.214685, -0.172019, -0.130852, -0.094508, -0.061685, -0.003085, 0.048015, 0.094368, 0.136715, 0.212015, 0.278315", \
            "-0.321543, -0.298937, -0.278398, -0.241426, -0.201037, -0.163785, -0.130405, -0.071026, -0.018749, 0.027905, 0.070858, 0.147582, 0.214955", \
            "-0.370845, -0.351309, -0.334706, -0.300894, -0.264721, -0.227224, -0.192916, -0.132804, -0.080013, -0.032555, 0.010902, 0.088312, 0.156596", \
            "-0.455791, -0.440978, -0.430924, -0.404070, -0.372090, -0.339618, -0.305146, -0.243337, -0.189528, -0.141099, -0.096910, -0.018517, 0.050876", \
            "-0.528650, -0.517787, -0.512822, -0.492691, -0.463523, -0.432883, -0.402410, -0.341550, -0.286723, -0.237522, -0.192571, -0.113130, -0.042990", \
            "-0.592257, -0.585764, -0.584689, -0.570254, -0.544469, -0.515399, -0.486106, -0.429512, -0.374418, -0.324575, -0.279231, -0.198793, -0.127856" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.005744, 0.005578, 0.005532, 0.005455, 0.005378, 0.005300, 0.005248");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.010340, 0.010239, 0.010196, 0.010136, 0.010066, 0.009994, 0.009942");
        }
      }
      internal_power () {
        when : "(CLK * !GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.001414, -0.001453, -0.001461, -0.001483, -0.001481, -0.001482, -0.001483");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.001407, 0.001446, 0.001454, 0.001472, 0.001473, 0.001475, 0.001480");
        }
      }
      internal_power () {
        when : "(CLK * GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.001413, -0.001495, -0.001462, -0.001482, -0.001480, -0.001481, -0.001483");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.001405, 0.001447, 0.001474, 0.001471, 0.001474, 0.001477, 0.001480");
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
        cell_rise (delay_9x8) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.114240, 0.168162, 0.215515, 0.280430, 0.387281, 0.565904, 0.863454, 1.359290", \
            "0.152149, 0.205940, 0.253320, 0.318303, 0.425159, 0.603792, 0.901325, 1.397160", \
            "0.187917, 0.241586, 0.288997, 0.354071, 0.461049, 0.639660, 0.937208, 1.433050", \
            "0.255421, 0.310083, 0.357506, 0.422584, 0.529722, 0.708437, 1.006040, 1.501870", \
            "0.367543, 0.426194, 0.474097, 0.539343, 0.646262, 0.825141, 1.122560, 1.618440", \
            "0.461029, 0.523956, 0.572256, 0.637492, 0.744745, 0.923545, 1.220930, 1.716670", \
            "0.542774, 0.610327, 0.659198, 0.724496, 0.831647, 1.010630, 1.307850, 1.803540", \
            "0.682985, 0.760396, 0.810972, 0.876395, 0.983314, 1.161890, 1.459490, 1.954930", \
            "0.802004, 0.889344, 0.942282, 1.008150, 1.114750, 1.293290, 1.590560, 2.086190" \
          );
        }
        rise_transition (delay_9x8) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.026618, 0.088195, 0.152227, 0.242536, 0.392485, 0.643779, 1.062670, 1.760860", \
            "0.026715, 0.088379, 0.152549, 0.242810, 0.392660, 0.643907, 1.062740, 1.760890", \
            "0.026814, 0.088389, 0.152570, 0.243043, 0.393155, 0.644231, 1.062980, 1.761010", \
            "0.029355, 0.089081, 0.152723, 0.243150, 0.393525, 0.644855, 1.063520, 1.761390", \
            "0.036105, 0.093200, 0.155224, 0.244248, 0.393840, 0.645332, 1.063270, 1.761400", \
            "0.043315, 0.097676, 0.157923, 0.246175, 0.395149, 0.646135, 1.063780, 1.761390", \
            "0.050405, 0.102574, 0.160919, 0.247993, 0.396065, 0.646590, 1.064170, 1.761420", \
            "0.064446, 0.113928, 0.168026, 0.251938, 0.398525, 0.648653, 1.065600, 1.762410", \
            "0.077709, 0.126755, 0.176908, 0.257166, 0.400669, 0.649894, 1.066720, 1.763430" \
          );
        }
        cell_fall (delay_9x8) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.091512, 0.137697, 0.177506, 0.231903, 0.321324, 0.470678, 0.719327, 1.133560", \
            "0.130958, 0.176994, 0.216930, 0.271433, 0.360871, 0.510247, 0.758911, 1.173140", \
            "0.170662, 0.216710, 0.256761, 0.311355, 0.400886, 0.550330, 0.799003, 1.213240", \
            "0.241682, 0.289436, 0.329513, 0.384150, 0.473861, 0.623297, 0.872030, 1.286280", \
            "0.352125, 0.404345, 0.445104, 0.499959, 0.589707, 0.739133, 0.987696, 1.401870", \
            "0.441061, 0.498056, 0.539410, 0.594268, 0.684037, 0.833701, 1.082050, 1.496090", \
            "0.517556, 0.579571, 0.621655, 0.676614, 0.766252, 0.915905, 1.164410, 1.578220", \
            "0.647800, 0.719717, 0.763880, 0.819218, 0.908619, 1.057850, 1.306380, 1.720420", \
            "0.757580, 0.839021, 0.885812, 0.941970, 1.031190, 1.180040, 1.428200, 1.842170" \
          );
        }
        fall_transition (delay_9x8) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.022125, 0.071372, 0.121653, 0.192442, 0.309956, 0.506966, 0.835409, 1.382870", \
            "0.022219, 0.071462, 0.121773, 0.192573, 0.310117, 0.507144, 0.835513, 1.382930", \
            "0.022420, 0.071523, 0.121794, 0.192587, 0.310252, 0.507350, 0.835745, 1.383070", \
            "0.026402, 0.073051, 0.122439, 0.192855, 0.310320, 0.507512, 0.836022, 1.383290", \
            "0.035369, 0.078612, 0.126309, 0.195403, 0.311747, 0.508098, 0.836231, 1.383550", \
            "0.044041, 0.084504, 0.130126, 0.198043, 0.313865, 0.509502, 0.836984, 1.383730", \
            "0.052199, 0.090801, 0.134370, 0.200688, 0.315549, 0.511147, 0.838232, 1.384380", \
            "0.067412, 0.104063, 0.143837, 0.206833, 0.319012, 0.513492, 0.840469, 1.386200", \
            "0.081436, 0.117763, 0.154375, 0.213876, 0.323094, 0.515771, 0.842373, 1.387850" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_9x8) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.008913, 0.009207, 0.009285, 0.009323, 0.009344, 0.009356, 0.009364, 0.009369", \
            "0.008525, 0.008803, 0.008873, 0.008926, 0.008959, 0.008977, 0.008987, 0.008993", \
            "0.008355, 0.008614, 0.008688, 0.008731, 0.008772, 0.008803, 0.008821, 0.008832", \
            "0.008183, 0.008418, 0.008495, 0.008545, 0.008577, 0.008606, 0.008651, 0.008673", \
            "0.008052, 0.008258, 0.008325, 0.008381, 0.008425, 0.008477, 0.008532, 0.008563", \
            "0.007992, 0.008179, 0.008254, 0.008305, 0.008344, 0.008402, 0.008474, 0.008512", \
            "0.007965, 0.008136, 0.008208, 0.008272, 0.008314, 0.008352, 0.008443, 0.008489", \
            "0.007956, 0.008106, 0.008168, 0.008228, 0.008291, 0.008350, 0.008418, 0.008475", \
            "0.007979, 0.008108, 0.008165, 0.008219, 0.008275, 0.008374, 0.008424, 0.008484" \
          );
        }
        fall_power (power_9x8) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.013950, 0.014282, 0.014336, 0.014366, 0.014384, 0.014395, 0.014410, 0.014422", \
            "0.013532, 0.013836, 0.013905, 0.013945, 0.013972, 0.013991, 0.014005, 0.014017", \
            "0.013332, 0.013608, 0.013694, 0.013751, 0.013786, 0.013812, 0.013833, 0.013844", \
            "0.013151, 0.013406, 0.013499, 0.013568, 0.013628, 0.013661, 0.013697, 0.013712", \
            "0.013009, 0.013231, 0.013332, 0.013396, 0.013469, 0.013518, 0.013562, 0.013588", \
            "0.012950, 0.013165, 0.013259, 0.013332, 0.013401, 0.013458, 0.013508, 0.013547", \
            "0.012935, 0.013129, 0.013219, 0.013295, 0.013367, 0.013426, 0.013480, 0.013525", \
            "0.012960, 0.013138, 0.013223, 0.013289, 0.013361, 0.013432, 0.013492, 0.013541", \
            "0.013013, 0.013172, 0.013259, 0.013324, 0.013396, 0.013468, 0.013537, 0.013589" \
          );
        }
      }
    }
  }
}
