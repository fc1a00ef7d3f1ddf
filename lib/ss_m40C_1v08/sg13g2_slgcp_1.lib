library (sg13g2_slgcp_1_ss_m40C_1v08) {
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
  lu_table_template (constraint_9x11) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_9x12) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_10x11) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_10x12) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_10x14) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_11x10) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_11x11) {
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
  cell (sg13g2_slgcp_1) {
    area : 30.8448;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    clock_gating_integrated_cell : "latch_posedge_precontrol";
    statetable ("CLK GATE SCE", "int_GATE") {
      table : "L L L : - : L ,\
               L H - : - : H ,\
               L - H : - : H ,\
               H - - : - : N ";
    }
    pin (int_GATE) {
      direction : internal;
      internal_node : "int_GATE";
    }
    cell_leakage_power : 16.6573;
    leakage_power () {
      when : "!CLK&!GATE&!SCE&!GCLK";
      value : 18.9247;
    }
    leakage_power () {
      when : "!CLK&!GATE&SCE&!GCLK";
      value : 14.1153;
    }
    leakage_power () {
      when : "!CLK&GATE&!SCE&!GCLK";
      value : 16.1578;
    }
    leakage_power () {
      when : "!CLK&GATE&SCE&!GCLK";
      value : 15.3418;
    }
    leakage_power () {
      when : "CLK&!GATE&!SCE&!GCLK";
      value : 17.3975;
    }
    leakage_power () {
      when : "CLK&!GATE&SCE&GCLK";
      value : 16.0174;
    }
    leakage_power () {
      when : "CLK&GATE&!SCE&GCLK";
      value : 18.0599;
    }
    leakage_power () {
      when : "CLK&GATE&SCE&GCLK";
      value : 17.2440;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      clock_gate_clock_pin : true;
      max_transition : 2.5074;
      capacitance : 0.005178;
      rise_capacitance : 0.005231;
      fall_capacitance : 0.005125;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_7) {
          index_1 ("0.018600, 0.174000, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          values ("0.105500, 0.254596, 0.431605, 0.572278, 0.797756, 0.981494, 1.278400");
        }
        fall_constraint (pulse_7) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          values ("0.192469, 0.196366, 0.248708, 0.398758, 0.516381, 0.855925, 1.104630");
        }
      }
      internal_power () {
        when : "(!GATE * !SCE * !int_GATE)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.002730, 0.002372, 0.002298, 0.002225, 0.002177, 0.002145, 0.002191");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.008855, 0.008609, 0.008535, 0.008416, 0.008365, 0.008332, 0.008382");
        }
      }
      internal_power () {
        when : "(!GATE * !SCE * int_GATE)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
      internal_power () {
        when : "(!GATE * SCE * !int_GATE)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.014902, 0.014569, 0.014446, 0.014271, 0.014127, 0.014015, 0.013961");
        }
      }
      internal_power () {
        when : "(!GATE * SCE * int_GATE)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
      internal_power () {
        when : "(GATE * !SCE * !int_GATE)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.014905, 0.014573, 0.014423, 0.014275, 0.014147, 0.014037, 0.014003");
        }
      }
      internal_power () {
        when : "(GATE * !SCE * int_GATE)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
      internal_power () {
        when : "(GATE * SCE * !int_GATE)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.014935, 0.014603, 0.014450, 0.014312, 0.014160, 0.014039, 0.013984");
        }
      }
      internal_power () {
        when : "(GATE * SCE * int_GATE)";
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
      capacitance : 0.002676;
      rise_capacitance : 0.002654;
      fall_capacitance : 0.002697;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_9x11) {
          index_1 ("0.018600, 0.057450, 0.096300, 0.174000, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.174000, 0.290700, 0.407400, 0.640800, 0.874125, 1.107450, 1.574100, 1.807425, 2.040750, 2.507400");
          values ( \
            "0.166885, 0.106005, 0.083371, 0.067478, 0.044178, 0.028661, 0.018306, 0.005496, 0.000491, -0.002095, -0.005685", \
            "0.187221, 0.125932, 0.103557, 0.087931, 0.064764, 0.049000, 0.038788, 0.025686, 0.020851, 0.018151, 0.014801", \
            "0.207342, 0.146191, 0.123087, 0.107900, 0.085179, 0.069259, 0.059282, 0.046024, 0.041075, 0.038398, 0.034772", \
            "0.247873, 0.185634, 0.161494, 0.146137, 0.124383, 0.109035, 0.098768, 0.085970, 0.080871, 0.078501, 0.074992", \
            "0.360312, 0.294985, 0.267419, 0.250537, 0.228662, 0.213829, 0.204000, 0.192026, 0.187269, 0.185142, 0.182254", \
            "0.456750, 0.389337, 0.359351, 0.341225, 0.317440, 0.302189, 0.292901, 0.281337, 0.276180, 0.274022, 0.271516", \
            "0.619768, 0.550782, 0.516611, 0.495868, 0.468472, 0.451574, 0.440910, 0.429954, 0.425201, 0.423312, 0.421195", \
            "0.759613, 0.690131, 0.652664, 0.629373, 0.599199, 0.580527, 0.570015, 0.558432, 0.553377, 0.551396, 0.548964", \
            "0.996234, 0.926973, 0.884759, 0.858045, 0.822827, 0.801265, 0.788588, 0.776244, 0.771543, 0.770042, 0.767785" \
          );
        }
        fall_constraint (constraint_10x14) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.640800, 0.874125, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.290700, 0.349050, 0.407400, 0.465750, 0.524100, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          values ( \
            "0.160500, 0.118494, 0.084243, 0.042536, 0.024411, 0.007091, -0.009557, -0.025525, -0.055969, -0.112598, -0.163603, -0.252855, -0.328590, -0.394102", \
            "0.193356, 0.151316, 0.116885, 0.075138, 0.057091, 0.039790, 0.023008, 0.007145, -0.023275, -0.079210, -0.129977, -0.218673, -0.294433, -0.359891", \
            "0.228095, 0.186339, 0.152018, 0.110233, 0.092017, 0.074797, 0.058056, 0.042059, 0.011637, -0.044329, -0.094651, -0.183144, -0.258656, -0.324363", \
            "0.281255, 0.239201, 0.205656, 0.163677, 0.145414, 0.127872, 0.111308, 0.095141, 0.064585, 0.008430, -0.041970, -0.130031, -0.205743, -0.272048", \
            "0.332860, 0.291563, 0.257961, 0.215800, 0.197160, 0.179689, 0.162883, 0.146650, 0.115758, 0.059210, 0.008734, -0.079865, -0.155922, -0.223075", \
            "0.426454, 0.386088, 0.352465, 0.309922, 0.291021, 0.273459, 0.256418, 0.240118, 0.209111, 0.152496, 0.101545, 0.012413, -0.064543, -0.132382", \
            "0.507561, 0.467841, 0.434157, 0.391508, 0.372774, 0.355149, 0.338422, 0.322057, 0.290947, 0.234626, 0.183600, 0.093667, 0.016182, -0.052217", \
            "0.580172, 0.541038, 0.507282, 0.465001, 0.446207, 0.428605, 0.411835, 0.395800, 0.364844, 0.308453, 0.257651, 0.167907, 0.089965, 0.021105", \
            "0.707727, 0.669259, 0.635935, 0.593820, 0.575195, 0.557645, 0.540879, 0.525036, 0.494925, 0.439196, 0.388786, 0.299148, 0.221193, 0.151893", \
            "0.920000, 0.880529, 0.846558, 0.805001, 0.786556, 0.769124, 0.752830, 0.737086, 0.707690, 0.653551, 0.604267, 0.516343, 0.439011, 0.369988" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_11x11) {
          index_1 ("0.018600, 0.057450, 0.096300, 0.135150, 0.174000, 0.290700, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          values ( \
            "-0.079750, -0.061186, -0.046750, -0.026562, -0.008875, 0.021000, 0.045867, 0.067979, 0.105187, 0.136551, 0.163500", \
            "-0.100000, -0.081119, -0.067075, -0.047337, -0.029454, 0.000937, 0.026287, 0.048136, 0.085838, 0.116987, 0.143812", \
            "-0.120250, -0.101049, -0.086900, -0.067632, -0.050034, -0.019625, 0.006143, 0.028410, 0.065945, 0.097353, 0.124125", \
            "-0.140500, -0.120592, -0.106200, -0.087280, -0.070010, -0.039938, -0.014366, 0.008205, 0.046097, 0.077651, 0.104438", \
            "-0.160750, -0.139884, -0.125500, -0.106432, -0.089486, -0.059750, -0.034375, -0.012000, 0.026250, 0.057970, 0.085250", \
            "-0.219250, -0.196161, -0.180813, -0.161328, -0.144485, -0.115281, -0.090168, -0.067966, -0.030038, 0.001972, 0.029563", \
            "-0.271750, -0.246938, -0.230625, -0.210713, -0.193801, -0.164834, -0.139749, -0.117609, -0.079827, -0.048026, -0.020625", \
            "-0.363750, -0.336500, -0.318750, -0.297562, -0.279875, -0.250500, -0.225625, -0.203750, -0.166500, -0.134744, -0.107500", \
            "-0.517000, -0.487750, -0.468000, -0.445207, -0.425913, -0.394625, -0.369092, -0.347058, -0.309741, -0.278591, -0.251500", \
            "-0.646750, -0.616317, -0.595750, -0.571600, -0.551450, -0.518750, -0.492058, -0.469366, -0.431482, -0.399991, -0.373000", \
            "-0.863250, -0.832250, -0.810750, -0.785938, -0.765125, -0.730500, -0.702688, -0.678375, -0.638250, -0.605625, -0.578000" \
          );
        }
        fall_constraint (constraint_10x14) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.057450, 0.096300, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.340775, 1.574100, 2.040750, 2.507400");
          values ( \
            "-0.085652, -0.071284, -0.062103, -0.045568, -0.013557, 0.019339, 0.053567, 0.085246, 0.142129, 0.192245, 0.237245, 0.278245, 0.350495, 0.413245", \
            "-0.118325, -0.104250, -0.095195, -0.077955, -0.046104, -0.013064, 0.020602, 0.051768, 0.108269, 0.158093, 0.202942, 0.243792, 0.316406, 0.379519", \
            "-0.152919, -0.138876, -0.130026, -0.112978, -0.081259, -0.048218, -0.014087, 0.017043, 0.073078, 0.122791, 0.167355, 0.208418, 0.280856, 0.344293", \
            "-0.243917, -0.233394, -0.227524, -0.214523, -0.184518, -0.151774, -0.118545, -0.086770, -0.029967, 0.019837, 0.064950, 0.106443, 0.180393, 0.245842", \
            "-0.279546, -0.271209, -0.267892, -0.257691, -0.230765, -0.198781, -0.167346, -0.135570, -0.078182, -0.027761, 0.017832, 0.059425, 0.134346, 0.200116", \
            "-0.311438, -0.305172, -0.304393, -0.296575, -0.272810, -0.242229, -0.211117, -0.180609, -0.122984, -0.072063, -0.026086, 0.015891, 0.091146, 0.157391", \
            "-0.367976, -0.364340, -0.368408, -0.366039, -0.347613, -0.320170, -0.290212, -0.260893, -0.204485, -0.153036, -0.106586, -0.064014, 0.012219, 0.079261", \
            "-0.416659, -0.415612, -0.424295, -0.427684, -0.413393, -0.389057, -0.360747, -0.332232, -0.277885, -0.227038, -0.180025, -0.137011, -0.060208, 0.007669", \
            "-0.500708, -0.503246, -0.518542, -0.534312, -0.526895, -0.507860, -0.483279, -0.456994, -0.404451, -0.355839, -0.310639, -0.267439, -0.189496, -0.121053", \
            "-0.633004, -0.641507, -0.665722, -0.705282, -0.709741, -0.698706, -0.679873, -0.657582, -0.610331, -0.563884, -0.520420, -0.479366, -0.404055, -0.336244" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !SCE)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.006187, 0.006040, 0.005926, 0.005804, 0.005695, 0.005622, 0.005616");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.010981, 0.010846, 0.010771, 0.010701, 0.010634, 0.010595, 0.010602");
        }
      }
      internal_power () {
        when : "(!CLK * SCE)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.000289, -0.000288, -0.000295, -0.000291, -0.000290, -0.000288, -0.000288");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000288, 0.000304, 0.000289, 0.000293, 0.000288, 0.000289, 0.000288");
        }
      }
      internal_power () {
        when : "(CLK * !SCE * !GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000321, 0.000098, 0.000031, -0.000032, -0.000057, -0.000049, 0.000006");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.003862, 0.003685, 0.003649, 0.003625, 0.003597, 0.003613, 0.003677");
        }
      }
      internal_power () {
        when : "(CLK * !SCE * GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000322, 0.000098, 0.000020, -0.000032, -0.000057, -0.000050, 0.000006");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.003862, 0.003685, 0.003649, 0.003625, 0.003596, 0.003612, 0.003677");
        }
      }
      internal_power () {
        when : "(CLK * SCE * !GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.000304, -0.000317, -0.000312, -0.000309, -0.000309, -0.000312, -0.000319");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000298, 0.000311, 0.000305, 0.000299, 0.000294, 0.000288, 0.000280");
        }
      }
      internal_power () {
        when : "(CLK * SCE * GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.000288, -0.000301, -0.000287, -0.000292, -0.000289, -0.000289, -0.000289");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000287, 0.000287, 0.000288, 0.000291, 0.000288, 0.000287, 0.000286");
        }
      }
    }
    pin (SCE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_test_pin : true;
      max_transition : 2.5074;
      capacitance : 0.002518;
      rise_capacitance : 0.002542;
      fall_capacitance : 0.002494;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_9x12) {
          index_1 ("0.018600, 0.057450, 0.096300, 0.174000, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.174000, 0.290700, 0.407400, 0.640800, 0.874125, 1.107450, 1.574100, 1.807425, 2.040750, 2.274075, 2.507400");
          values ( \
            "0.174381, 0.112574, 0.089567, 0.073920, 0.051109, 0.036011, 0.025412, 0.012318, 0.007480, 0.005173, 0.002648, 0.002028", \
            "0.194598, 0.132805, 0.109681, 0.094313, 0.071487, 0.056541, 0.045622, 0.032713, 0.027728, 0.025395, 0.022782, 0.022289", \
            "0.215121, 0.153353, 0.129569, 0.114448, 0.091764, 0.076803, 0.066130, 0.053087, 0.048757, 0.045933, 0.043537, 0.042964", \
            "0.256085, 0.193677, 0.169018, 0.153937, 0.131897, 0.117290, 0.106612, 0.093878, 0.089244, 0.086711, 0.084110, 0.083604", \
            "0.371682, 0.306656, 0.279184, 0.262815, 0.240603, 0.226642, 0.216566, 0.204445, 0.199549, 0.197695, 0.195443, 0.194377", \
            "0.472279, 0.405255, 0.375665, 0.357985, 0.334309, 0.319857, 0.309873, 0.297971, 0.293240, 0.291005, 0.289513, 0.288413", \
            "0.642644, 0.573963, 0.540373, 0.520116, 0.493256, 0.477045, 0.466923, 0.454931, 0.451261, 0.448835, 0.446972, 0.447106", \
            "0.789003, 0.719654, 0.682918, 0.660485, 0.630968, 0.613659, 0.602098, 0.590600, 0.586384, 0.584044, 0.581780, 0.582687", \
            "1.037600, 0.968445, 0.926923, 0.901401, 0.867318, 0.847216, 0.834401, 0.822115, 0.817562, 0.816020, 0.814271, 0.814161" \
          );
        }
        fall_constraint (constraint_10x11) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.640800, 0.874125, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.174000, 0.290700, 0.407400, 0.640800, 0.874125, 1.107450, 1.340775, 1.574100, 2.040750, 2.507400");
          values ( \
            "0.171398, 0.094938, 0.053304, 0.017804, -0.045359, -0.101677, -0.152674, -0.199017, -0.241560, -0.317251, -0.382774", \
            "0.209575, 0.132885, 0.091182, 0.055688, -0.006934, -0.062832, -0.113361, -0.159587, -0.201928, -0.277490, -0.342850", \
            "0.244564, 0.168054, 0.126168, 0.090501, 0.027991, -0.027875, -0.078072, -0.124131, -0.166339, -0.241554, -0.307022", \
            "0.295740, 0.219749, 0.177508, 0.141776, 0.078693, 0.023044, -0.027028, -0.072688, -0.114859, -0.190097, -0.255788", \
            "0.345465, 0.269734, 0.227450, 0.191520, 0.128104, 0.072220, 0.022011, -0.023733, -0.065977, -0.141402, -0.207577", \
            "0.437697, 0.362641, 0.320188, 0.283782, 0.220107, 0.163960, 0.113347, 0.067430, 0.025024, -0.050990, -0.117911", \
            "0.519752, 0.445608, 0.402660, 0.366520, 0.302495, 0.246211, 0.195453, 0.149248, 0.106887, 0.030368, -0.036801", \
            "0.594761, 0.521131, 0.478067, 0.441928, 0.378128, 0.321690, 0.270781, 0.224443, 0.181911, 0.105067, 0.037375", \
            "0.729224, 0.656446, 0.614042, 0.577397, 0.514519, 0.458406, 0.407489, 0.360680, 0.317868, 0.240479, 0.172340", \
            "0.957750, 0.886250, 0.844413, 0.808309, 0.745868, 0.690749, 0.640626, 0.594387, 0.551383, 0.473781, 0.404898" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_11x10) {
          index_1 ("0.018600, 0.057450, 0.096300, 0.135150, 0.174000, 0.290700, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          values ( \
            "-0.086750, -0.067439, -0.053250, -0.015625, 0.014000, 0.038793, 0.060585, 0.098101, 0.129502, 0.156250", \
            "-0.107110, -0.087461, -0.073563, -0.036204, -0.006125, 0.019051, 0.041227, 0.078534, 0.109720, 0.136375", \
            "-0.127471, -0.107730, -0.093375, -0.056783, -0.026750, -0.001173, 0.020903, 0.058556, 0.089663, 0.116500", \
            "-0.148110, -0.127712, -0.113188, -0.076988, -0.047125, -0.021759, 0.000608, 0.038341, 0.069702, 0.096625", \
            "-0.168750, -0.147695, -0.133000, -0.097194, -0.067500, -0.042119, -0.019938, 0.018125, 0.049752, 0.076750", \
            "-0.228500, -0.205848, -0.190250, -0.154338, -0.124986, -0.099866, -0.077821, -0.040139, -0.008207, 0.019000", \
            "-0.283750, -0.259500, -0.243000, -0.206281, -0.177000, -0.151983, -0.130212, -0.092402, -0.060665, -0.033250", \
            "-0.380250, -0.353625, -0.336000, -0.297250, -0.268000, -0.243157, -0.221313, -0.184125, -0.152608, -0.125250", \
            "-0.541938, -0.513062, -0.493688, -0.452003, -0.420813, -0.395337, -0.373361, -0.336160, -0.305092, -0.278250", \
            "-0.679125, -0.649269, -0.628875, -0.585256, -0.552625, -0.526018, -0.503410, -0.465695, -0.434223, -0.407250", \
            "-0.909500, -0.878875, -0.857750, -0.812500, -0.778250, -0.750250, -0.726250, -0.686250, -0.653750, -0.626250" \
          );
        }
        fall_constraint (constraint_10x12) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.340775, 1.574100, 2.040750, 2.507400");
          values ( \
            "-0.096281, -0.072368, -0.054662, 0.011712, 0.046033, 0.077588, 0.134173, 0.184275, 0.229368, 0.270462, 0.342649, 0.405337", \
            "-0.133639, -0.109697, -0.091439, -0.024909, 0.009050, 0.040009, 0.096019, 0.145734, 0.190660, 0.231586, 0.303870, 0.366653", \
            "-0.167648, -0.143979, -0.126031, -0.059546, -0.025538, 0.005469, 0.061428, 0.110798, 0.155567, 0.196219, 0.268594, 0.331469", \
            "-0.260004, -0.240164, -0.224746, -0.159318, -0.125097, -0.093459, -0.037422, 0.012114, 0.056659, 0.097687, 0.170965, 0.235242", \
            "-0.299188, -0.282078, -0.268852, -0.205593, -0.172266, -0.140445, -0.084036, -0.034009, 0.010815, 0.052139, 0.125692, 0.190378", \
            "-0.335860, -0.321227, -0.309485, -0.248553, -0.216644, -0.184735, -0.127735, -0.077736, -0.032423, 0.008890, 0.082986, 0.148015", \
            "-0.400886, -0.391541, -0.383814, -0.327614, -0.296894, -0.266197, -0.208419, -0.157975, -0.112402, -0.070529, 0.004108, 0.069823", \
            "-0.459324, -0.454681, -0.450647, -0.399546, -0.369643, -0.340158, -0.283352, -0.232047, -0.186025, -0.144004, -0.068771, -0.002547", \
            "-0.560396, -0.565878, -0.569312, -0.527816, -0.499455, -0.471081, -0.417376, -0.366672, -0.319967, -0.277262, -0.201185, -0.134108", \
            "-0.726275, -0.745606, -0.765937, -0.742147, -0.717433, -0.691538, -0.640504, -0.592387, -0.548072, -0.506080, -0.429934, -0.361788" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !GATE)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.006489, 0.006317, 0.006286, 0.006174, 0.006088, 0.006022, 0.006018");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.011801, 0.011715, 0.011689, 0.011639, 0.011588, 0.011539, 0.011509");
        }
      }
      internal_power () {
        when : "(!CLK * GATE)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.001068, -0.001166, -0.001166, -0.001171, -0.001166, -0.001177, -0.001182");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.001060, 0.001126, 0.001155, 0.001153, 0.001168, 0.001173, 0.001180");
        }
      }
      internal_power () {
        when : "(CLK * !GATE * !GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000691, 0.000519, 0.000458, 0.000387, 0.000358, 0.000353, 0.000400");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.004715, 0.004607, 0.004583, 0.004577, 0.004547, 0.004533, 0.004542");
        }
      }
      internal_power () {
        when : "(CLK * !GATE * GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000691, 0.000481, 0.000439, 0.000386, 0.000357, 0.000353, 0.000400");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.004715, 0.004607, 0.004598, 0.004577, 0.004547, 0.004534, 0.004542");
        }
      }
      internal_power () {
        when : "(CLK * GATE * !GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.001068, -0.001130, -0.001167, -0.001170, -0.001173, -0.001175, -0.001182");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.001061, 0.001151, 0.001140, 0.001159, 0.001167, 0.001172, 0.001178");
        }
      }
      internal_power () {
        when : "(CLK * GATE * GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.001068, -0.001132, -0.001146, -0.001170, -0.001173, -0.001177, -0.001182");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.001060, 0.001151, 0.001140, 0.001162, 0.001167, 0.001174, 0.001179");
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
            "0.114247, 0.168184, 0.215533, 0.280447, 0.387298, 0.565920, 0.863471, 1.359310", \
            "0.152167, 0.205950, 0.253342, 0.318306, 0.425152, 0.603801, 0.901348, 1.397180", \
            "0.187922, 0.241603, 0.289013, 0.354093, 0.461051, 0.639648, 0.937236, 1.433070", \
            "0.255432, 0.310107, 0.357506, 0.422626, 0.529640, 0.708458, 1.006050, 1.501880", \
            "0.367574, 0.426220, 0.474113, 0.539365, 0.646322, 0.825171, 1.122650, 1.618430", \
            "0.461073, 0.523962, 0.572266, 0.637517, 0.744869, 0.923546, 1.220960, 1.716690", \
            "0.542792, 0.610341, 0.659230, 0.724511, 0.831678, 1.010690, 1.307880, 1.803510", \
            "0.682979, 0.760414, 0.810964, 0.876384, 0.983309, 1.162060, 1.459540, 1.954960", \
            "0.801980, 0.889398, 0.942330, 1.008180, 1.114780, 1.293290, 1.590560, 2.086210" \
          );
        }
        rise_transition (delay_9x8) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.026655, 0.088206, 0.152231, 0.242538, 0.392484, 0.643778, 1.062670, 1.760860", \
            "0.026832, 0.088382, 0.152575, 0.242931, 0.392730, 0.643923, 1.062760, 1.760910", \
            "0.026819, 0.088404, 0.152587, 0.243148, 0.393289, 0.644262, 1.062940, 1.761040", \
            "0.029376, 0.089035, 0.152713, 0.243170, 0.393259, 0.644841, 1.063500, 1.761400", \
            "0.036133, 0.093222, 0.155224, 0.244288, 0.393962, 0.645331, 1.063290, 1.761360", \
            "0.043327, 0.097609, 0.157876, 0.246184, 0.394949, 0.645579, 1.063820, 1.761270", \
            "0.050508, 0.102576, 0.160925, 0.247989, 0.396062, 0.646867, 1.064180, 1.761550", \
            "0.064529, 0.114014, 0.168005, 0.252056, 0.398536, 0.648511, 1.065680, 1.762500", \
            "0.077668, 0.126483, 0.176872, 0.257133, 0.400914, 0.650045, 1.067020, 1.763420" \
          );
        }
        cell_fall (delay_9x8) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.091524, 0.137691, 0.177500, 0.231887, 0.321324, 0.470682, 0.719342, 1.133580", \
            "0.130954, 0.176990, 0.216927, 0.271430, 0.360870, 0.510250, 0.758904, 1.173130", \
            "0.170655, 0.216731, 0.256778, 0.311359, 0.400910, 0.550315, 0.798989, 1.213240", \
            "0.241685, 0.289451, 0.329506, 0.384144, 0.473815, 0.623423, 0.872070, 1.286310", \
            "0.352107, 0.404364, 0.445123, 0.500008, 0.589713, 0.739124, 0.987686, 1.401860", \
            "0.441018, 0.498109, 0.539406, 0.594288, 0.684106, 0.833733, 1.082120, 1.496120", \
            "0.517609, 0.579602, 0.621660, 0.676584, 0.766284, 0.915921, 1.164480, 1.578270", \
            "0.647836, 0.719707, 0.763892, 0.819252, 0.908650, 1.057920, 1.306430, 1.720510", \
            "0.757619, 0.839001, 0.885811, 0.942012, 1.031220, 1.180150, 1.428330, 1.842270" \
          );
        }
        fall_transition (delay_9x8) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.022153, 0.071367, 0.121664, 0.192445, 0.309959, 0.506966, 0.835409, 1.382870", \
            "0.022208, 0.071460, 0.121745, 0.192605, 0.310161, 0.507144, 0.835514, 1.382930", \
            "0.022425, 0.071553, 0.121787, 0.192638, 0.310244, 0.507344, 0.835747, 1.383080", \
            "0.026442, 0.073045, 0.122456, 0.192845, 0.310342, 0.507472, 0.836057, 1.383520", \
            "0.035353, 0.078655, 0.126348, 0.195394, 0.311758, 0.508127, 0.836208, 1.383590", \
            "0.043994, 0.084542, 0.130134, 0.198062, 0.313843, 0.509586, 0.837137, 1.383740", \
            "0.052209, 0.090833, 0.134339, 0.200691, 0.315523, 0.511112, 0.838243, 1.384400", \
            "0.067427, 0.104115, 0.143812, 0.206735, 0.319058, 0.513527, 0.840505, 1.386200", \
            "0.081334, 0.117822, 0.154412, 0.213896, 0.323159, 0.515776, 0.842311, 1.387850" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_9x8) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.009110, 0.009405, 0.009483, 0.009520, 0.009541, 0.009553, 0.009560, 0.009565", \
            "0.008720, 0.008997, 0.009066, 0.009120, 0.009152, 0.009170, 0.009180, 0.009186", \
            "0.008548, 0.008807, 0.008881, 0.008924, 0.008965, 0.008996, 0.009015, 0.009025", \
            "0.008378, 0.008613, 0.008689, 0.008739, 0.008772, 0.008801, 0.008845, 0.008868", \
            "0.008247, 0.008453, 0.008520, 0.008574, 0.008620, 0.008671, 0.008727, 0.008759", \
            "0.008186, 0.008374, 0.008449, 0.008501, 0.008539, 0.008597, 0.008668, 0.008707", \
            "0.008161, 0.008331, 0.008403, 0.008467, 0.008509, 0.008544, 0.008639, 0.008683", \
            "0.008154, 0.008303, 0.008362, 0.008423, 0.008487, 0.008550, 0.008615, 0.008671", \
            "0.008176, 0.008304, 0.008364, 0.008417, 0.008475, 0.008570, 0.008623, 0.008682" \
          );
        }
        fall_power (power_9x8) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.013541, 0.013869, 0.013923, 0.013951, 0.013973, 0.013983, 0.013998, 0.014008", \
            "0.013122, 0.013420, 0.013490, 0.013531, 0.013557, 0.013578, 0.013592, 0.013597", \
            "0.012916, 0.013199, 0.013287, 0.013338, 0.013378, 0.013398, 0.013421, 0.013436", \
            "0.012740, 0.012998, 0.013086, 0.013157, 0.013212, 0.013252, 0.013283, 0.013303", \
            "0.012597, 0.012822, 0.012924, 0.012991, 0.013048, 0.013109, 0.013144, 0.013180", \
            "0.012536, 0.012758, 0.012849, 0.012923, 0.012988, 0.013046, 0.013100, 0.013134", \
            "0.012527, 0.012725, 0.012806, 0.012884, 0.012957, 0.013014, 0.013071, 0.013117", \
            "0.012550, 0.012729, 0.012815, 0.012886, 0.012953, 0.013024, 0.013085, 0.013133", \
            "0.012604, 0.012762, 0.012849, 0.012916, 0.012989, 0.013059, 0.013127, 0.013180" \
          );
        }
      }
    }
  }
}
