library (sg13g2_dlhq_1_ss_150C_1v08) {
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
  lu_table_template (constraint_6x5) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_11x12) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_11x13) {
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
    cell_leakage_power : 5272.1373;
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 5257.0620;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 4094.0640;
    }
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 6015.3181;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 6673.5985;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 4733.7565;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 4859.0246;
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.002698;
      rise_capacitance : 0.002700;
      fall_capacitance : 0.002695;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_6x5) {
          index_1 ("0.018600, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.640800, 2.507400");
          values ( \
            "0.154638, 0.135711, 0.134563, 0.191852, 0.491041", \
            "0.216500, 0.197631, 0.194762, 0.239760, 0.490266", \
            "0.277527, 0.258090, 0.253219, 0.285518, 0.491536", \
            "0.321554, 0.302049, 0.296175, 0.319558, 0.498716", \
            "0.442379, 0.421911, 0.412683, 0.416888, 0.535997", \
            "0.528000, 0.506703, 0.495750, 0.489272, 0.575982" \
          );
        }
        fall_constraint (constraint_11x13) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.232350, 0.290700, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          values ( \
            "0.082337, 0.049677, 0.018774, -0.000670, -0.017695, -0.045296, -0.067361, -0.086270, -0.117208, -0.142411, -0.182817, -0.214833, -0.242024", \
            "0.113650, 0.081213, 0.050402, 0.030833, 0.014122, -0.013399, -0.035488, -0.054577, -0.085594, -0.110923, -0.151566, -0.183928, -0.211379", \
            "0.141319, 0.108847, 0.077819, 0.058734, 0.041739, 0.014141, -0.008310, -0.027261, -0.058677, -0.084635, -0.126050, -0.159276, -0.187261", \
            "0.172966, 0.140313, 0.109119, 0.089484, 0.072634, 0.044701, 0.021960, 0.002648, -0.029266, -0.055232, -0.097768, -0.131920, -0.160670", \
            "0.197801, 0.164756, 0.133486, 0.113717, 0.096657, 0.068584, 0.045852, 0.026091, -0.006014, -0.032765, -0.075626, -0.110387, -0.139900", \
            "0.236540, 0.202884, 0.171222, 0.151505, 0.134060, 0.105574, 0.082414, 0.062362, 0.029267, 0.002082, -0.041892, -0.077666, -0.107938", \
            "0.266843, 0.233098, 0.200835, 0.180892, 0.163636, 0.134437, 0.110868, 0.090581, 0.057212, 0.029293, -0.015605, -0.052171, -0.083082", \
            "0.292352, 0.258136, 0.225451, 0.205615, 0.188010, 0.158475, 0.134654, 0.114123, 0.080211, 0.052004, 0.006183, -0.030776, -0.062531", \
            "0.333932, 0.299118, 0.265638, 0.245228, 0.227467, 0.197587, 0.172999, 0.152012, 0.117092, 0.088290, 0.041758, 0.003387, -0.029033", \
            "0.367117, 0.331840, 0.297994, 0.277066, 0.258959, 0.228989, 0.203681, 0.182266, 0.146539, 0.117471, 0.069911, 0.031006, -0.002385", \
            "0.395098, 0.359337, 0.324987, 0.303769, 0.285325, 0.254875, 0.229446, 0.207452, 0.171307, 0.141397, 0.092985, 0.053624, 0.019763" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_6x5) {
          index_1 ("0.018600, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          index_2 ("0.018600, 0.174000, 0.640800, 1.574100, 2.507400");
          values ( \
            "-0.139309, -0.111809, -0.090683, -0.063414, -0.044216", \
            "-0.202000, -0.174500, -0.153282, -0.126203, -0.106550", \
            "-0.263540, -0.234540, -0.212346, -0.186241, -0.166945", \
            "-0.307579, -0.277579, -0.253829, -0.228482, -0.209257", \
            "-0.428289, -0.395596, -0.366376, -0.340228, -0.321810", \
            "-0.513500, -0.478483, -0.445396, -0.417632, -0.399665" \
          );
        }
        fall_constraint (constraint_11x12) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.232350, 0.290700, 0.407400, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          values ( \
            "-0.057500, -0.026375, 0.003750, 0.022476, 0.038701, 0.065652, 0.107250, 0.139422, 0.166584, 0.211375, 0.248688, 0.281000", \
            "-0.090530, -0.059281, -0.029125, -0.010391, 0.005844, 0.032813, 0.074372, 0.106777, 0.133609, 0.178432, 0.215779, 0.248125", \
            "-0.119250, -0.087547, -0.057500, -0.038656, -0.022312, 0.004875, 0.046750, 0.079099, 0.106347, 0.151442, 0.188596, 0.220750", \
            "-0.151290, -0.119567, -0.088896, -0.070055, -0.053691, -0.026184, 0.016063, 0.048648, 0.076114, 0.121314, 0.158768, 0.191375", \
            "-0.176125, -0.144027, -0.113535, -0.094298, -0.077895, -0.050244, -0.007625, 0.025344, 0.052814, 0.098276, 0.135828, 0.168500", \
            "-0.215000, -0.182375, -0.151250, -0.131798, -0.115094, -0.087160, -0.044000, -0.010567, 0.017366, 0.063232, 0.101143, 0.133750", \
            "-0.245219, -0.212183, -0.180688, -0.161211, -0.144126, -0.115861, -0.072323, -0.038489, -0.010208, 0.036221, 0.074505, 0.107381", \
            "-0.270438, -0.236991, -0.205125, -0.185548, -0.168471, -0.139533, -0.095540, -0.061281, -0.032782, 0.014210, 0.052617, 0.085808", \
            "-0.310875, -0.277106, -0.244500, -0.224618, -0.207236, -0.177972, -0.133046, -0.098173, -0.068958, -0.021313, 0.017801, 0.051415", \
            "-0.343313, -0.308928, -0.276125, -0.255653, -0.238181, -0.208486, -0.162601, -0.127169, -0.097657, -0.049330, -0.009602, 0.024582", \
            "-0.370250, -0.335750, -0.302250, -0.281688, -0.263625, -0.234000, -0.187250, -0.151318, -0.121535, -0.072759, -0.032504, 0.002250" \
          );
        }
      }
      internal_power () {
        when : "(!GATE * !Q)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000978, 0.000765, 0.000800, 0.000943, 0.001294, 0.002150, 0.004050");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.003979, 0.003841, 0.003832, 0.003953, 0.004275, 0.005089, 0.006942");
        }
      }
      internal_power () {
        when : "(!GATE * Q)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.001036, 0.000811, 0.000838, 0.000973, 0.001324, 0.002179, 0.004088");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.003950, 0.003827, 0.003829, 0.003949, 0.004285, 0.005109, 0.006966");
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
      capacitance : 0.003058;
      rise_capacitance : 0.003057;
      fall_capacitance : 0.003058;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_9) {
          index_1 ("0.018600, 0.057450, 0.096300, 0.174000, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          values ("0.122778, 0.131692, 0.153136, 0.203879, 0.319544, 0.400555, 0.513361, 0.593445, 0.707952");
        }
      }
      internal_power () {
        when : "(!D * !Q)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.004425, 0.004175, 0.004129, 0.004271, 0.004683, 0.005756, 0.008169");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.007411, 0.007179, 0.007181, 0.007301, 0.007694, 0.008721, 0.011082");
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
          values ("0.004614, 0.004359, 0.004337, 0.004451, 0.004880, 0.005962, 0.008400");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.007251, 0.007033, 0.007032, 0.007150, 0.007549, 0.008576, 0.010919");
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
            "0.255755, 0.309419, 0.358084, 0.425189, 0.535782, 0.720727, 1.028830, 1.542250", \
            "0.289491, 0.343167, 0.391850, 0.458931, 0.569517, 0.754458, 1.062540, 1.575950", \
            "0.318744, 0.372400, 0.421088, 0.488261, 0.598859, 0.783784, 1.091800, 1.605210", \
            "0.362403, 0.416106, 0.464788, 0.531976, 0.642568, 0.827700, 1.135710, 1.649030", \
            "0.424443, 0.478059, 0.526792, 0.593912, 0.704583, 0.889701, 1.197700, 1.711020", \
            "0.511098, 0.564798, 0.613509, 0.680607, 0.791402, 0.976458, 1.284310, 1.797700", \
            "0.632266, 0.686017, 0.734734, 0.801918, 0.912647, 1.097720, 1.405650, 1.919000" \
          );
        }
        rise_transition (delay_7x8) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.026440, 0.089599, 0.157498, 0.253100, 0.411615, 0.677242, 1.120040, 1.858060", \
            "0.026624, 0.089818, 0.157918, 0.253337, 0.411845, 0.677377, 1.120120, 1.858100", \
            "0.026609, 0.089791, 0.157797, 0.253704, 0.412097, 0.677698, 1.120220, 1.858190", \
            "0.026616, 0.089822, 0.157816, 0.253829, 0.412352, 0.678137, 1.120790, 1.858480", \
            "0.026662, 0.089698, 0.157827, 0.253823, 0.412588, 0.678609, 1.120670, 1.858540", \
            "0.026773, 0.089781, 0.157894, 0.253439, 0.412849, 0.677960, 1.120730, 1.858480", \
            "0.027075, 0.089830, 0.157904, 0.253767, 0.412833, 0.678558, 1.120880, 1.858550" \
          );
        }
        cell_fall (delay_7x8) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.224672, 0.274389, 0.317288, 0.375990, 0.472539, 0.633857, 0.902438, 1.349800", \
            "0.257907, 0.307572, 0.350506, 0.409209, 0.505757, 0.667064, 0.935629, 1.382950", \
            "0.286209, 0.335909, 0.378827, 0.437605, 0.534210, 0.695469, 0.964030, 1.411350", \
            "0.327132, 0.376831, 0.419787, 0.478537, 0.575186, 0.736580, 1.005190, 1.452530", \
            "0.381900, 0.431615, 0.474611, 0.533309, 0.629933, 0.791398, 1.059950, 1.507380", \
            "0.452277, 0.501974, 0.544917, 0.603714, 0.700365, 0.861880, 1.130460, 1.578010", \
            "0.539056, 0.588860, 0.631820, 0.690604, 0.787241, 0.948828, 1.217440, 1.665000" \
          );
        }
        fall_transition (delay_7x8) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.023660, 0.076157, 0.131072, 0.208876, 0.338312, 0.555371, 0.917225, 1.520330", \
            "0.023740, 0.076272, 0.131183, 0.209075, 0.338568, 0.555542, 0.917314, 1.520390", \
            "0.023829, 0.076273, 0.131217, 0.209083, 0.338634, 0.555840, 0.917591, 1.520560", \
            "0.023793, 0.076281, 0.131176, 0.209022, 0.338680, 0.556033, 0.918150, 1.520750", \
            "0.023855, 0.076304, 0.131221, 0.209001, 0.338663, 0.556042, 0.918121, 1.520980", \
            "0.023946, 0.076347, 0.131204, 0.209105, 0.338604, 0.555841, 0.917865, 1.520890", \
            "0.024286, 0.076467, 0.131267, 0.209084, 0.338591, 0.555870, 0.918148, 1.520920" \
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
            "0.224813, 0.253398, 0.278391, 0.327058, 0.394168, 0.504758, 0.689696, 0.997792, 1.511210", \
            "0.257944, 0.286521, 0.311551, 0.360235, 0.427354, 0.537924, 0.722828, 1.030910, 1.544310", \
            "0.286869, 0.315411, 0.340449, 0.389135, 0.456335, 0.566950, 0.751824, 1.059840, 1.573240", \
            "0.331741, 0.360337, 0.385346, 0.434056, 0.501239, 0.611910, 0.796947, 1.104860, 1.618280", \
            "0.396122, 0.424728, 0.449719, 0.498392, 0.565550, 0.676281, 0.861312, 1.169340, 1.682680", \
            "0.483719, 0.512343, 0.537351, 0.586039, 0.653231, 0.763975, 0.949047, 1.257030, 1.770390", \
            "0.594404, 0.623355, 0.648340, 0.697033, 0.764246, 0.874940, 1.060040, 1.368090, 1.881450" \
          );
        }
        rise_transition (delay_7x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.026382, 0.056656, 0.089567, 0.157489, 0.253094, 0.411615, 0.677240, 1.120040, 1.858060", \
            "0.026517, 0.056815, 0.089787, 0.157764, 0.253393, 0.411812, 0.677359, 1.120120, 1.858100", \
            "0.026525, 0.056834, 0.089755, 0.157762, 0.253814, 0.412248, 0.677702, 1.120220, 1.858190", \
            "0.026506, 0.056841, 0.089754, 0.157890, 0.253836, 0.412583, 0.678642, 1.120790, 1.858560", \
            "0.026675, 0.056906, 0.089803, 0.157757, 0.253704, 0.412812, 0.678673, 1.120910, 1.858560", \
            "0.027139, 0.057046, 0.089910, 0.157953, 0.253802, 0.412743, 0.678032, 1.120690, 1.858540", \
            "0.028237, 0.057540, 0.090183, 0.158079, 0.253894, 0.412593, 0.678653, 1.120900, 1.858360" \
          );
        }
        cell_fall (delay_7x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.236047, 0.263379, 0.285933, 0.328675, 0.387199, 0.483565, 0.644649, 0.912946, 1.360050", \
            "0.270427, 0.297782, 0.320337, 0.363083, 0.421648, 0.517979, 0.679027, 0.947328, 1.394450", \
            "0.300337, 0.327690, 0.350247, 0.392989, 0.451559, 0.547980, 0.708985, 0.977298, 1.424390", \
            "0.344199, 0.371540, 0.394119, 0.436860, 0.495402, 0.591858, 0.753062, 1.021280, 1.468320", \
            "0.404130, 0.431449, 0.454018, 0.496772, 0.555305, 0.651761, 0.812956, 1.081130, 1.528240", \
            "0.479861, 0.507240, 0.529781, 0.572549, 0.631096, 0.727552, 0.888644, 1.156920, 1.604030", \
            "0.569673, 0.597031, 0.619610, 0.662421, 0.720985, 0.817342, 0.978590, 1.246770, 1.693880" \
          );
        }
        fall_transition (delay_7x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.024412, 0.049859, 0.076300, 0.131113, 0.208882, 0.338314, 0.555371, 0.917224, 1.520330", \
            "0.024448, 0.049898, 0.076396, 0.131254, 0.209067, 0.338571, 0.555500, 0.917297, 1.520380", \
            "0.024439, 0.049909, 0.076409, 0.131253, 0.209049, 0.338605, 0.555900, 0.917576, 1.520500", \
            "0.024451, 0.049906, 0.076411, 0.131258, 0.209073, 0.338691, 0.555897, 0.917836, 1.520950", \
            "0.024433, 0.049951, 0.076414, 0.131217, 0.209037, 0.338649, 0.556008, 0.918011, 1.520880", \
            "0.024465, 0.049973, 0.076421, 0.131264, 0.209074, 0.338673, 0.556024, 0.918095, 1.520800", \
            "0.024496, 0.050006, 0.076450, 0.131250, 0.209106, 0.338638, 0.555891, 0.918134, 1.520920" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_7x8) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.012265, 0.012533, 0.012622, 0.012675, 0.012708, 0.012722, 0.012710, 0.012663", \
            "0.012027, 0.012292, 0.012369, 0.012431, 0.012469, 0.012485, 0.012475, 0.012430", \
            "0.012003, 0.012268, 0.012344, 0.012379, 0.012426, 0.012449, 0.012443, 0.012400", \
            "0.012085, 0.012352, 0.012426, 0.012462, 0.012473, 0.012503, 0.012510, 0.012474", \
            "0.012415, 0.012673, 0.012742, 0.012777, 0.012792, 0.012822, 0.012830, 0.012792", \
            "0.013223, 0.013481, 0.013556, 0.013595, 0.013599, 0.013601, 0.013624, 0.013591", \
            "0.015088, 0.015335, 0.015404, 0.015437, 0.015447, 0.015488, 0.015481, 0.015437" \
          );
        }
        fall_power (power_7x8) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.015268, 0.015603, 0.015698, 0.015755, 0.015794, 0.015825, 0.015834, 0.015817", \
            "0.015069, 0.015404, 0.015494, 0.015545, 0.015578, 0.015607, 0.015617, 0.015593", \
            "0.015051, 0.015390, 0.015477, 0.015524, 0.015557, 0.015582, 0.015593, 0.015572", \
            "0.015132, 0.015472, 0.015555, 0.015595, 0.015631, 0.015656, 0.015665, 0.015642", \
            "0.015444, 0.015773, 0.015854, 0.015896, 0.015920, 0.015940, 0.015946, 0.015923", \
            "0.016224, 0.016544, 0.016622, 0.016663, 0.016685, 0.016699, 0.016699, 0.016674", \
            "0.018059, 0.018366, 0.018442, 0.018480, 0.018500, 0.018508, 0.018501, 0.018466" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_7x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.014094, 0.014272, 0.014364, 0.014456, 0.014510, 0.014545, 0.014561, 0.014556, 0.014521", \
            "0.013774, 0.013954, 0.014043, 0.014120, 0.014187, 0.014225, 0.014244, 0.014240, 0.014205", \
            "0.013698, 0.013877, 0.013964, 0.014043, 0.014078, 0.014129, 0.014154, 0.014154, 0.014122", \
            "0.013758, 0.013943, 0.014028, 0.014103, 0.014141, 0.014153, 0.014189, 0.014202, 0.014177", \
            "0.014148, 0.014323, 0.014407, 0.014476, 0.014513, 0.014531, 0.014568, 0.014584, 0.014560", \
            "0.015240, 0.015401, 0.015482, 0.015558, 0.015600, 0.015620, 0.015623, 0.015655, 0.015635", \
            "0.017802, 0.017950, 0.018024, 0.018094, 0.018134, 0.018154, 0.018201, 0.018211, 0.018183" \
          );
        }
        fall_power (power_7x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.014608, 0.014840, 0.014939, 0.015020, 0.015071, 0.015101, 0.015118, 0.015117, 0.015090", \
            "0.014368, 0.014604, 0.014703, 0.014783, 0.014826, 0.014855, 0.014875, 0.014874, 0.014847", \
            "0.014365, 0.014597, 0.014694, 0.014777, 0.014820, 0.014849, 0.014864, 0.014862, 0.014836", \
            "0.014495, 0.014738, 0.014829, 0.014912, 0.014952, 0.014979, 0.014993, 0.014993, 0.014965", \
            "0.014934, 0.015164, 0.015262, 0.015343, 0.015382, 0.015405, 0.015422, 0.015418, 0.015391", \
            "0.016004, 0.016238, 0.016331, 0.016409, 0.016446, 0.016469, 0.016482, 0.016477, 0.016447", \
            "0.018421, 0.018656, 0.018746, 0.018820, 0.018854, 0.018873, 0.018879, 0.018874, 0.018843" \
          );
        }
      }
    }
  }
}
