library (sg13g2_dlhq_1_ss_m40C_1v08) {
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
  lu_table_template (constraint_5x5) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_10x9) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_11x13) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_12x13) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (passive_7) {
    variable_1 : input_transition_time;
  }
  power_lut_template (power_7x7) {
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
    cell_leakage_power : 14.7930;
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 14.4075;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 14.4500;
    }
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 15.3083;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 14.3511;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 14.3666;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 15.8747;
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.002676;
      rise_capacitance : 0.002655;
      fall_capacitance : 0.002697;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_5x5) {
          index_1 ("0.018600, 0.174000, 0.640800, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.640800, 2.507400");
          values ( \
            "0.160000, 0.135714, 0.137693, 0.253637, 0.736946", \
            "0.238340, 0.213764, 0.213767, 0.311429, 0.727517", \
            "0.405405, 0.380382, 0.373905, 0.429500, 0.721778", \
            "0.630745, 0.605001, 0.592343, 0.600351, 0.760297", \
            "0.802684, 0.775931, 0.760213, 0.742885, 0.829993" \
          );
        }
        fall_constraint (constraint_12x13) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          index_2 ("0.018600, 0.174000, 0.232350, 0.290700, 0.349050, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          values ( \
            "0.082609, 0.009148, -0.017053, -0.040455, -0.061586, -0.080929, -0.114961, -0.144580, -0.194863, -0.237071, -0.309520, -0.370989, -0.424744", \
            "0.119854, 0.046451, 0.020497, -0.002846, -0.024092, -0.043225, -0.077476, -0.107468, -0.158528, -0.201388, -0.274435, -0.336725, -0.391460", \
            "0.156965, 0.083128, 0.057548, 0.034269, 0.013087, -0.006096, -0.040714, -0.070832, -0.122949, -0.166777, -0.240660, -0.303709, -0.358903", \
            "0.204524, 0.130398, 0.104636, 0.081566, 0.060157, 0.040495, 0.005501, -0.025346, -0.078658, -0.123675, -0.199424, -0.263918, -0.320327", \
            "0.245479, 0.171035, 0.144820, 0.121398, 0.100034, 0.080295, 0.044675, 0.013636, -0.040677, -0.086811, -0.164045, -0.229372, -0.287220", \
            "0.282032, 0.206993, 0.180846, 0.157137, 0.135733, 0.116053, 0.080119, 0.048353, -0.006841, -0.053986, -0.132444, -0.198642, -0.257203", \
            "0.315607, 0.240234, 0.213829, 0.190019, 0.168415, 0.148508, 0.112430, 0.080484, 0.024251, -0.023614, -0.103851, -0.170822, -0.229949", \
            "0.376138, 0.299848, 0.273218, 0.249197, 0.227218, 0.206918, 0.170233, 0.137487, 0.080419, 0.030994, -0.051945, -0.120893, -0.181365", \
            "0.430367, 0.353250, 0.326259, 0.301843, 0.279601, 0.259090, 0.221829, 0.188648, 0.130396, 0.080148, -0.004840, -0.075955, -0.137511", \
            "0.525627, 0.446510, 0.419183, 0.394344, 0.371570, 0.350828, 0.312229, 0.277917, 0.218347, 0.166706, 0.078868, 0.004751, -0.059703", \
            "0.608649, 0.528056, 0.500142, 0.474792, 0.451589, 0.430174, 0.391356, 0.356251, 0.294994, 0.242217, 0.152346, 0.076415, 0.009922", \
            "0.682546, 0.600769, 0.572429, 0.546599, 0.522949, 0.501113, 0.461606, 0.426088, 0.363674, 0.309924, 0.218355, 0.140971, 0.073308" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_10x9) {
          index_1 ("0.018600, 0.057450, 0.096300, 0.174000, 0.290700, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          values ( \
            "-0.136750, -0.113754, -0.104497, -0.036997, -0.010300, 0.012897, 0.053062, 0.087527, 0.117825", \
            "-0.156562, -0.133664, -0.124239, -0.056543, -0.029676, -0.006309, 0.033993, 0.068135, 0.098448", \
            "-0.176875, -0.153943, -0.145002, -0.077224, -0.050007, -0.026608, 0.013924, 0.048004, 0.078571", \
            "-0.216000, -0.192875, -0.183750, -0.116950, -0.089667, -0.065812, -0.025066, 0.009376, 0.039818", \
            "-0.266000, -0.242344, -0.232438, -0.167608, -0.140166, -0.116184, -0.075084, -0.040491, -0.009835", \
            "-0.309000, -0.285063, -0.274625, -0.211350, -0.183798, -0.159746, -0.118118, -0.083276, -0.052598", \
            "-0.383000, -0.359000, -0.347000, -0.285750, -0.258390, -0.234531, -0.192914, -0.157386, -0.126250", \
            "-0.504750, -0.479969, -0.465688, -0.406500, -0.380091, -0.356183, -0.314689, -0.279046, -0.247510", \
            "-0.606500, -0.580891, -0.565375, -0.506250, -0.480392, -0.457034, -0.415818, -0.380004, -0.348551", \
            "-0.775500, -0.749063, -0.731250, -0.669750, -0.645207, -0.622401, -0.582051, -0.546879, -0.515351" \
          );
        }
        fall_constraint (constraint_11x13) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.232350, 0.290700, 0.407400, 0.640800, 0.874125, 1.107450, 1.340775, 1.574100, 2.040750, 2.507400");
          values ( \
            "-0.049500, -0.014125, 0.022750, 0.048087, 0.071134, 0.112284, 0.183000, 0.243844, 0.298188, 0.347282, 0.392375, 0.473063, 0.544250", \
            "-0.088788, -0.053146, -0.016750, 0.008609, 0.031969, 0.073188, 0.143375, 0.204142, 0.258408, 0.307425, 0.352441, 0.433158, 0.504375", \
            "-0.127000, -0.091125, -0.054750, -0.029500, -0.006250, 0.034750, 0.105250, 0.165618, 0.219563, 0.268469, 0.313375, 0.394188, 0.465500", \
            "-0.175687, -0.139278, -0.102607, -0.077381, -0.054065, -0.012644, 0.057574, 0.117718, 0.171381, 0.220248, 0.265114, 0.345619, 0.416875", \
            "-0.216875, -0.180310, -0.143221, -0.117804, -0.094790, -0.053039, 0.017375, 0.077271, 0.130932, 0.179392, 0.224353, 0.305052, 0.376250", \
            "-0.287250, -0.250000, -0.212750, -0.186798, -0.163345, -0.121441, -0.050500, 0.009820, 0.063140, 0.111536, 0.155924, 0.236212, 0.307500", \
            "-0.347625, -0.309733, -0.271938, -0.245935, -0.221932, -0.179427, -0.108250, -0.047686, 0.005755, 0.054107, 0.098807, 0.178706, 0.249882", \
            "-0.401000, -0.362965, -0.324625, -0.298572, -0.274019, -0.231414, -0.159594, -0.098867, -0.045131, 0.003637, 0.047905, 0.128201, 0.199265", \
            "-0.494750, -0.455930, -0.417000, -0.389847, -0.365193, -0.321886, -0.248625, -0.187200, -0.133274, -0.084419, -0.039785, 0.040872, 0.112030", \
            "-0.575750, -0.536465, -0.496875, -0.469361, -0.444097, -0.400068, -0.325937, -0.263584, -0.209196, -0.160124, -0.115005, -0.034282, 0.037181", \
            "-0.647750, -0.608000, -0.567750, -0.539875, -0.514500, -0.469750, -0.394750, -0.331719, -0.276688, -0.227156, -0.181625, -0.100437, -0.028500" \
          );
        }
      }
      internal_power () {
        when : "(!GATE * !Q)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000930, 0.000740, 0.000674, 0.000644, 0.000634, 0.000643, 0.000701");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.003917, 0.003775, 0.003733, 0.003695, 0.003677, 0.003687, 0.003744");
        }
      }
      internal_power () {
        when : "(!GATE * Q)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000931, 0.000740, 0.000674, 0.000643, 0.000638, 0.000645, 0.000701");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.003916, 0.003776, 0.003732, 0.003695, 0.003677, 0.003688, 0.003744");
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
      capacitance : 0.003061;
      rise_capacitance : 0.003062;
      fall_capacitance : 0.003061;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_9) {
          index_1 ("0.018600, 0.057450, 0.096300, 0.174000, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          values ("0.129421, 0.139072, 0.165118, 0.237136, 0.414698, 0.557749, 0.788997, 0.975551, 1.273880");
        }
      }
      internal_power () {
        when : "(!D * !Q)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.004470, 0.004205, 0.004073, 0.003984, 0.003919, 0.003888, 0.003930");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.007464, 0.007215, 0.007114, 0.007037, 0.006951, 0.006921, 0.006969");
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
          values ("0.004640, 0.004333, 0.004239, 0.004159, 0.004091, 0.004057, 0.004106");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.007279, 0.007078, 0.006945, 0.006872, 0.006796, 0.006766, 0.006810");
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
        cell_rise (delay_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.257901, 0.355062, 0.419791, 0.526551, 0.705128, 1.002570, 1.471450", \
            "0.298464, 0.395683, 0.460433, 0.567129, 0.745689, 1.043130, 1.518710", \
            "0.337371, 0.434524, 0.499391, 0.606193, 0.784686, 1.082080, 1.562670", \
            "0.402140, 0.499324, 0.564156, 0.670972, 0.849454, 1.146980, 1.633820", \
            "0.504358, 0.601628, 0.666422, 0.773190, 0.951843, 1.249240, 1.741800", \
            "0.661886, 0.759145, 0.823945, 0.930846, 1.109300, 1.406900, 1.902040", \
            "0.898385, 0.995589, 1.060430, 1.167210, 1.345840, 1.643290, 2.139040" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.022431, 0.148664, 0.239223, 0.389233, 0.640549, 1.059460, 1.757660", \
            "0.022479, 0.148920, 0.239470, 0.389439, 0.640691, 1.059540, 1.757700", \
            "0.022477, 0.148885, 0.239838, 0.389716, 0.640949, 1.059770, 1.757830", \
            "0.022490, 0.148926, 0.239837, 0.389991, 0.641737, 1.060270, 1.758040", \
            "0.022513, 0.148973, 0.239793, 0.389751, 0.641540, 1.060290, 1.758190", \
            "0.022511, 0.148856, 0.239832, 0.390126, 0.641859, 1.060260, 1.758040", \
            "0.022581, 0.148988, 0.239819, 0.389756, 0.641538, 1.060270, 1.758170" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.224408, 0.309259, 0.363500, 0.452803, 0.602096, 0.850724, 1.264940", \
            "0.263932, 0.348798, 0.403052, 0.492344, 0.641661, 0.890233, 1.304480", \
            "0.301961, 0.386838, 0.441063, 0.530465, 0.679720, 0.928303, 1.342550", \
            "0.364971, 0.449804, 0.504037, 0.593495, 0.742781, 0.991399, 1.405620", \
            "0.462609, 0.547435, 0.601701, 0.691137, 0.840508, 1.089140, 1.503370", \
            "0.610109, 0.695046, 0.749293, 0.838786, 0.988124, 1.236670, 1.651090", \
            "0.826058, 0.910974, 0.965286, 1.054650, 1.204080, 1.452820, 1.867220" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.020783, 0.119584, 0.190368, 0.307938, 0.504992, 0.833467, 1.380950", \
            "0.020833, 0.119660, 0.190509, 0.308107, 0.505100, 0.833573, 1.381010", \
            "0.020812, 0.119663, 0.190517, 0.308182, 0.505360, 0.833820, 1.381120", \
            "0.020813, 0.119660, 0.190518, 0.308219, 0.505442, 0.834044, 1.381450", \
            "0.020850, 0.119676, 0.190504, 0.308181, 0.505463, 0.834066, 1.381550", \
            "0.020886, 0.119691, 0.190520, 0.308195, 0.505340, 0.833995, 1.381440", \
            "0.021050, 0.119682, 0.190511, 0.308164, 0.505450, 0.834061, 1.381540" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.231165, 0.328522, 0.393274, 0.500026, 0.678582, 0.976081, 1.471890", \
            "0.271433, 0.368856, 0.433594, 0.540289, 0.718839, 1.016320, 1.512120", \
            "0.309667, 0.407066, 0.471787, 0.578584, 0.757134, 1.054600, 1.550370", \
            "0.375203, 0.472601, 0.537423, 0.644218, 0.822807, 1.120230, 1.615990", \
            "0.481390, 0.578723, 0.643593, 0.750426, 0.929059, 1.226490, 1.722180", \
            "0.648436, 0.745829, 0.810596, 0.917509, 1.095950, 1.393490, 1.889230", \
            "0.901222, 0.998635, 1.063410, 1.170330, 1.349050, 1.646470, 2.142150" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.022830, 0.148667, 0.239223, 0.389234, 0.640550, 1.059460, 1.757660", \
            "0.022847, 0.149024, 0.239611, 0.389471, 0.640697, 1.059540, 1.757700", \
            "0.022902, 0.149022, 0.239681, 0.390039, 0.641020, 1.059640, 1.757830", \
            "0.022853, 0.149000, 0.239756, 0.389842, 0.641536, 1.060250, 1.758200", \
            "0.022916, 0.148954, 0.239728, 0.389889, 0.641561, 1.060290, 1.758110", \
            "0.023002, 0.149027, 0.239577, 0.390046, 0.641926, 1.059980, 1.758180", \
            "0.023411, 0.149054, 0.239766, 0.390172, 0.641932, 1.059940, 1.758200" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.237929, 0.322773, 0.376916, 0.466140, 0.615279, 0.863755, 1.277820", \
            "0.279088, 0.364013, 0.418166, 0.507332, 0.656466, 0.904952, 1.319000", \
            "0.318487, 0.403362, 0.457576, 0.546803, 0.695933, 0.944362, 1.358400", \
            "0.384473, 0.469397, 0.523560, 0.612813, 0.762078, 1.010460, 1.424410", \
            "0.488024, 0.572907, 0.627106, 0.716387, 0.865517, 1.113900, 1.528040", \
            "0.644510, 0.729480, 0.783618, 0.872827, 1.022110, 1.270540, 1.684490", \
            "0.869552, 0.954470, 1.008640, 1.097870, 1.247180, 1.495580, 1.909570" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.021376, 0.119611, 0.190377, 0.307939, 0.504992, 0.833467, 1.380950", \
            "0.021392, 0.119681, 0.190493, 0.308131, 0.505130, 0.833577, 1.381010", \
            "0.021385, 0.119685, 0.190526, 0.308191, 0.505251, 0.833816, 1.381110", \
            "0.021365, 0.119688, 0.190530, 0.308193, 0.505457, 0.834079, 1.381520", \
            "0.021394, 0.119708, 0.190539, 0.308212, 0.505465, 0.833982, 1.381380", \
            "0.021400, 0.119707, 0.190524, 0.308176, 0.505282, 0.834003, 1.381560", \
            "0.021436, 0.119718, 0.190523, 0.308162, 0.505415, 0.834069, 1.381410" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.011752, 0.012100, 0.012141, 0.012164, 0.012169, 0.011986, 0.004810", \
            "0.011502, 0.011839, 0.011885, 0.011910, 0.011917, 0.011735, 0.005546", \
            "0.011410, 0.011747, 0.011778, 0.011803, 0.011817, 0.011640, 0.006178", \
            "0.011332, 0.011668, 0.011695, 0.011700, 0.011701, 0.011541, 0.006974", \
            "0.011275, 0.011606, 0.011630, 0.011633, 0.011637, 0.011464, 0.007607", \
            "0.011235, 0.011570, 0.011596, 0.011585, 0.011584, 0.011399, 0.007655", \
            "0.011219, 0.011544, 0.011566, 0.011575, 0.011607, 0.011318, 0.007039" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.014946, 0.015339, 0.015368, 0.015389, 0.015398, 0.015234, 0.012152", \
            "0.014731, 0.015128, 0.015150, 0.015164, 0.015175, 0.015005, 0.011884", \
            "0.014650, 0.015048, 0.015072, 0.015085, 0.015087, 0.014922, 0.011762", \
            "0.014582, 0.014970, 0.014996, 0.015006, 0.015015, 0.014840, 0.011601", \
            "0.014529, 0.014913, 0.014933, 0.014945, 0.014950, 0.014759, 0.011363", \
            "0.014475, 0.014857, 0.014879, 0.014885, 0.014886, 0.014671, 0.010968", \
            "0.014454, 0.014829, 0.014851, 0.014859, 0.014856, 0.014585, 0.010264" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.013986, 0.014342, 0.014387, 0.014411, 0.014418, 0.014408, 0.014383", \
            "0.013661, 0.014003, 0.014054, 0.014082, 0.014090, 0.014083, 0.014058", \
            "0.013498, 0.013840, 0.013874, 0.013901, 0.013916, 0.013913, 0.013891", \
            "0.013333, 0.013674, 0.013705, 0.013709, 0.013715, 0.013731, 0.013715", \
            "0.013179, 0.013513, 0.013544, 0.013554, 0.013558, 0.013574, 0.013559", \
            "0.013048, 0.013381, 0.013420, 0.013404, 0.013409, 0.013438, 0.013425", \
            "0.012983, 0.013296, 0.013330, 0.013344, 0.013383, 0.013363, 0.013357" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.014487, 0.014870, 0.014900, 0.014915, 0.014918, 0.014915, 0.014891", \
            "0.014229, 0.014621, 0.014641, 0.014653, 0.014659, 0.014654, 0.014634", \
            "0.014154, 0.014538, 0.014564, 0.014573, 0.014578, 0.014570, 0.014548", \
            "0.014093, 0.014481, 0.014504, 0.014513, 0.014516, 0.014513, 0.014487", \
            "0.014032, 0.014418, 0.014443, 0.014454, 0.014454, 0.014445, 0.014428", \
            "0.013980, 0.014367, 0.014391, 0.014395, 0.014396, 0.014392, 0.014367", \
            "0.013967, 0.014349, 0.014368, 0.014375, 0.014377, 0.014368, 0.014345" \
          );
        }
      }
    }
  }
}
