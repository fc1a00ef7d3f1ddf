library (sg13g2_slgcp_1_ss_125C_1v08) {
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
  lu_table_template (constraint_6x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_8x8) {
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
  lu_table_template (constraint_13x14) {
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
    cell_leakage_power : 1942.0266;
    leakage_power () {
      when : "!CLK&!GATE&!SCE&!GCLK";
      value : 1676.4408;
    }
    leakage_power () {
      when : "!CLK&!GATE&SCE&!GCLK";
      value : 1937.7089;
    }
    leakage_power () {
      when : "!CLK&GATE&!SCE&!GCLK";
      value : 1829.8590;
    }
    leakage_power () {
      when : "!CLK&GATE&SCE&!GCLK";
      value : 1655.0196;
    }
    leakage_power () {
      when : "CLK&!GATE&!SCE&!GCLK";
      value : 1788.2820;
    }
    leakage_power () {
      when : "CLK&!GATE&SCE&GCLK";
      value : 2346.4807;
    }
    leakage_power () {
      when : "CLK&GATE&!SCE&GCLK";
      value : 2238.6308;
    }
    leakage_power () {
      when : "CLK&GATE&SCE&GCLK";
      value : 2063.7914;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      clock_gate_clock_pin : true;
      max_transition : 2.5074;
      capacitance : 0.005191;
      rise_capacitance : 0.005244;
      fall_capacitance : 0.005137;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_7) {
          index_1 ("0.018600, 0.174000, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          values ("0.105500, 0.219231, 0.335656, 0.413589, 0.522731, 0.604179, 0.734633");
        }
        fall_constraint (pulse_7) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          values ("0.187184, 0.191365, 0.228144, 0.329404, 0.403566, 0.605623, 0.744490");
        }
      }
      internal_power () {
        when : "(!GATE * !SCE * !int_GATE)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.002668, 0.002319, 0.002346, 0.002408, 0.002681, 0.003457, 0.005244");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.008842, 0.008590, 0.008578, 0.008627, 0.008900, 0.009635, 0.011368");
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
          values ("0.015005, 0.014711, 0.014593, 0.014577, 0.014824, 0.015553, 0.017405");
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
          values ("0.015013, 0.014666, 0.014601, 0.014601, 0.014841, 0.015583, 0.017466");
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
          values ("0.015037, 0.014692, 0.014596, 0.014603, 0.014862, 0.015587, 0.017450");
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
      capacitance : 0.002669;
      rise_capacitance : 0.002647;
      fall_capacitance : 0.002691;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_6x7) {
          index_1 ("0.018600, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          values ( \
            "0.161931, 0.129747, 0.113295, 0.103646, 0.107987, 0.139520, 0.162550", \
            "0.231582, 0.199304, 0.182526, 0.171486, 0.175445, 0.206574, 0.229490", \
            "0.320357, 0.288030, 0.269528, 0.255713, 0.258322, 0.288358, 0.311340", \
            "0.389647, 0.357365, 0.336999, 0.320824, 0.322510, 0.351252, 0.373894", \
            "0.582557, 0.549458, 0.525788, 0.501868, 0.501043, 0.526404, 0.547526", \
            "0.715569, 0.681727, 0.656367, 0.627280, 0.624173, 0.647946, 0.669025" \
          );
        }
        fall_constraint (constraint_13x14) {
          index_1 ("0.018600, 0.057450, 0.096300, 0.135150, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 0.757462, 0.874125, 1.107450, 1.340775, 1.574100, 2.040750, 2.507400");
          values ( \
            "0.146969, 0.116539, 0.094663, 0.068681, 0.047617, 0.029337, 0.013497, -0.001047, -0.014206, -0.037409, -0.057787, -0.075815, -0.107554, -0.135395", \
            "0.159750, 0.129296, 0.107255, 0.081724, 0.060455, 0.042591, 0.026371, 0.011975, -0.000995, -0.023860, -0.044251, -0.062411, -0.094346, -0.122423", \
            "0.173989, 0.143598, 0.121453, 0.095895, 0.074963, 0.056702, 0.040656, 0.026372, 0.013422, -0.009312, -0.029618, -0.047780, -0.080009, -0.107803", \
            "0.188564, 0.158376, 0.136298, 0.110833, 0.089662, 0.071532, 0.055703, 0.041208, 0.028227, 0.005251, -0.014874, -0.033021, -0.065145, -0.093162", \
            "0.203638, 0.173345, 0.151171, 0.125758, 0.104862, 0.086605, 0.070607, 0.056183, 0.043317, 0.020471, 0.000196, -0.017666, -0.049884, -0.077939", \
            "0.247999, 0.217965, 0.196183, 0.170613, 0.149531, 0.131502, 0.115184, 0.100863, 0.087786, 0.064802, 0.044395, 0.026328, -0.005797, -0.033840", \
            "0.288579, 0.258379, 0.236780, 0.211455, 0.190341, 0.172105, 0.156095, 0.141655, 0.128304, 0.105104, 0.084930, 0.066821, 0.034290, 0.005759", \
            "0.323790, 0.293350, 0.271631, 0.246532, 0.225788, 0.207698, 0.191461, 0.177032, 0.164175, 0.140573, 0.120429, 0.101947, 0.069607, 0.040950", \
            "0.355000, 0.324517, 0.302534, 0.277454, 0.256925, 0.239109, 0.222998, 0.208336, 0.195291, 0.171846, 0.151368, 0.133249, 0.100565, 0.071642", \
            "0.410500, 0.377871, 0.355855, 0.330847, 0.311044, 0.293161, 0.277333, 0.263026, 0.249875, 0.226504, 0.206094, 0.187545, 0.155055, 0.126078", \
            "0.457500, 0.424225, 0.401088, 0.376302, 0.356837, 0.339388, 0.323533, 0.309428, 0.296596, 0.273464, 0.252724, 0.234244, 0.201622, 0.172915", \
            "0.535000, 0.501933, 0.476142, 0.450834, 0.431818, 0.415236, 0.399788, 0.386153, 0.373508, 0.350713, 0.330487, 0.311988, 0.279158, 0.250345", \
            "0.651500, 0.619375, 0.594250, 0.565705, 0.545160, 0.529136, 0.515070, 0.501733, 0.489549, 0.467668, 0.447919, 0.429853, 0.397666, 0.369117" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_8x8) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          values ( \
            "-0.081250, -0.065660, -0.057000, -0.040817, -0.030000, -0.015938, -0.007375, 0.001750", \
            "-0.116250, -0.100163, -0.091428, -0.074812, -0.064145, -0.050152, -0.041303, -0.032125", \
            "-0.150750, -0.133808, -0.124250, -0.106889, -0.096250, -0.082183, -0.073285, -0.064000", \
            "-0.237250, -0.217046, -0.206250, -0.186382, -0.174250, -0.159371, -0.150431, -0.140854", \
            "-0.301750, -0.280250, -0.268250, -0.246500, -0.233750, -0.217688, -0.208125, -0.198500", \
            "-0.400000, -0.377188, -0.364188, -0.341193, -0.326563, -0.308995, -0.298677, -0.287750", \
            "-0.476250, -0.453126, -0.439625, -0.415886, -0.400875, -0.382552, -0.371228, -0.359500", \
            "-0.593250, -0.570125, -0.556500, -0.533000, -0.518500, -0.499375, -0.487750, -0.474500" \
          );
        }
        fall_constraint (constraint_13x14) {
          index_1 ("0.018600, 0.057450, 0.096300, 0.135150, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 0.757462, 0.874125, 1.107450, 1.340775, 1.574100, 2.040750, 2.507400");
          values ( \
            "-0.102091, -0.081965, -0.064762, -0.041397, -0.020262, 0.000738, 0.018738, 0.034780, 0.049322, 0.074708, 0.096030, 0.114883, 0.146184, 0.171988", \
            "-0.114751, -0.094870, -0.077355, -0.054238, -0.033314, -0.012306, 0.005702, 0.021854, 0.036006, 0.061309, 0.082891, 0.101502, 0.132928, 0.158789", \
            "-0.129043, -0.108932, -0.091536, -0.068561, -0.047867, -0.026850, -0.008833, 0.007195, 0.021722, 0.046778, 0.068214, 0.086890, 0.118344, 0.144162", \
            "-0.143765, -0.123661, -0.106479, -0.083547, -0.062712, -0.041836, -0.023619, -0.007769, 0.006581, 0.031781, 0.053253, 0.071930, 0.103409, 0.129253", \
            "-0.158177, -0.138328, -0.121655, -0.098594, -0.078093, -0.057072, -0.038905, -0.022920, -0.008436, 0.016533, 0.038002, 0.056970, 0.088541, 0.114345", \
            "-0.199738, -0.182099, -0.165752, -0.143058, -0.123060, -0.102670, -0.084213, -0.068003, -0.053473, -0.027851, -0.005943, 0.012753, 0.044642, 0.071190", \
            "-0.233593, -0.218092, -0.203622, -0.182166, -0.162655, -0.144580, -0.126004, -0.109673, -0.094688, -0.068812, -0.046627, -0.027464, 0.005321, 0.032107", \
            "-0.260608, -0.248581, -0.235670, -0.215564, -0.196626, -0.179053, -0.162535, -0.145929, -0.131113, -0.105147, -0.082868, -0.063236, -0.030070, -0.002261", \
            "-0.283859, -0.274834, -0.263418, -0.244793, -0.226381, -0.209207, -0.193668, -0.178169, -0.163170, -0.137173, -0.114681, -0.095021, -0.061462, -0.032630", \
            "-0.322123, -0.318385, -0.310695, -0.294177, -0.277375, -0.261002, -0.245760, -0.231745, -0.218230, -0.193216, -0.170547, -0.150842, -0.116282, -0.085964", \
            "-0.352913, -0.354249, -0.349655, -0.335341, -0.320102, -0.304606, -0.289948, -0.276183, -0.263418, -0.239259, -0.217377, -0.197737, -0.162411, -0.132254", \
            "-0.402009, -0.411385, -0.412708, -0.402168, -0.388962, -0.375564, -0.362017, -0.349224, -0.336887, -0.313845, -0.292788, -0.273516, -0.238970, -0.209278", \
            "-0.471758, -0.493528, -0.504110, -0.500807, -0.491227, -0.480166, -0.468873, -0.457566, -0.446381, -0.425480, -0.405661, -0.387517, -0.354962, -0.326296" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !SCE)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.006267, 0.006127, 0.006043, 0.006006, 0.006136, 0.006645, 0.007953");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.011119, 0.010987, 0.010921, 0.010954, 0.011133, 0.011663, 0.012940");
        }
      }
      internal_power () {
        when : "(!CLK * SCE)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.000293, -0.000293, -0.000300, -0.000295, -0.000292, -0.000294, -0.000293");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000293, 0.000308, 0.000302, 0.000297, 0.000294, 0.000293, 0.000292");
        }
      }
      internal_power () {
        when : "(CLK * !SCE * !GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000352, 0.000132, 0.000113, 0.000175, 0.000406, 0.000991, 0.002335");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.003877, 0.003718, 0.003716, 0.003791, 0.004002, 0.004555, 0.005835");
        }
      }
      internal_power () {
        when : "(CLK * !SCE * GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000352, 0.000130, 0.000124, 0.000180, 0.000403, 0.000991, 0.002332");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.003876, 0.003703, 0.003716, 0.003788, 0.004000, 0.004554, 0.005833");
        }
      }
      internal_power () {
        when : "(CLK * SCE * !GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.000307, -0.000320, -0.000315, -0.000313, -0.000314, -0.000320, -0.000331");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000296, 0.000310, 0.000302, 0.000292, 0.000290, 0.000282, 0.000268");
        }
      }
      internal_power () {
        when : "(CLK * SCE * GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.000293, -0.000292, -0.000293, -0.000296, -0.000295, -0.000295, -0.000295");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000292, 0.000292, 0.000300, 0.000295, 0.000291, 0.000291, 0.000289");
        }
      }
    }
    pin (SCE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_test_pin : true;
      max_transition : 2.5074;
      capacitance : 0.002532;
      rise_capacitance : 0.002530;
      fall_capacitance : 0.002533;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_6x7) {
          index_1 ("0.018600, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          values ( \
            "0.170753, 0.138559, 0.121918, 0.111723, 0.116050, 0.147661, 0.170719", \
            "0.241318, 0.208994, 0.192169, 0.181039, 0.184910, 0.215777, 0.239370", \
            "0.335609, 0.303184, 0.284731, 0.271345, 0.274377, 0.303708, 0.327043", \
            "0.409971, 0.377488, 0.357395, 0.341946, 0.343850, 0.372238, 0.395443", \
            "0.618958, 0.586044, 0.562860, 0.539979, 0.539688, 0.565238, 0.586824", \
            "0.764622, 0.730828, 0.705956, 0.678082, 0.675616, 0.699973, 0.720920" \
          );
        }
        fall_constraint (constraint_11x12) {
          index_1 ("0.018600, 0.057450, 0.096300, 0.135150, 0.174000, 0.290700, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.640800, 0.874125, 1.107450, 1.340775, 1.574100, 2.040750, 2.507400");
          values ( \
            "0.158413, 0.127839, 0.105837, 0.080182, 0.059061, 0.025086, -0.002413, -0.025411, -0.045941, -0.063908, -0.095653, -0.123494", \
            "0.174767, 0.144278, 0.122277, 0.096676, 0.075701, 0.041554, 0.014485, -0.008584, -0.028914, -0.046856, -0.078761, -0.106467", \
            "0.189679, 0.159369, 0.136975, 0.111530, 0.090343, 0.056455, 0.029275, 0.006595, -0.013437, -0.031766, -0.063657, -0.091473", \
            "0.203748, 0.173352, 0.151028, 0.125370, 0.104444, 0.070517, 0.043311, 0.020547, 0.000534, -0.017547, -0.049478, -0.077256", \
            "0.217317, 0.187022, 0.164694, 0.139149, 0.118172, 0.084296, 0.057068, 0.034316, 0.014481, -0.003664, -0.035394, -0.063625", \
            "0.257022, 0.226437, 0.204732, 0.179328, 0.158246, 0.124155, 0.096747, 0.074090, 0.053752, 0.035733, 0.003815, -0.024005", \
            "0.293533, 0.263324, 0.241358, 0.215767, 0.194836, 0.160578, 0.133296, 0.110428, 0.090387, 0.072130, 0.040318, 0.012114", \
            "0.354250, 0.323728, 0.302021, 0.276979, 0.256235, 0.222399, 0.194981, 0.171852, 0.151526, 0.133576, 0.101005, 0.072780", \
            "0.448188, 0.415812, 0.394042, 0.369630, 0.349299, 0.316455, 0.289202, 0.266272, 0.245825, 0.227592, 0.195033, 0.166254", \
            "0.521125, 0.487831, 0.464708, 0.439951, 0.420802, 0.388400, 0.361967, 0.339064, 0.318851, 0.300323, 0.268019, 0.239048", \
            "0.632500, 0.599750, 0.574500, 0.547783, 0.529065, 0.498630, 0.472843, 0.450474, 0.430997, 0.412945, 0.380895, 0.352496" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_8x8) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          values ( \
            "-0.089750, -0.073601, -0.065000, -0.048610, -0.038000, -0.024250, -0.015500, -0.006500", \
            "-0.125000, -0.108583, -0.099625, -0.082954, -0.072250, -0.058324, -0.049854, -0.040750", \
            "-0.160250, -0.143018, -0.133750, -0.116478, -0.105500, -0.091715, -0.083183, -0.074000", \
            "-0.252625, -0.232972, -0.222125, -0.202233, -0.190375, -0.175406, -0.166437, -0.156979", \
            "-0.323000, -0.301500, -0.290000, -0.268625, -0.255750, -0.239688, -0.230125, -0.220500", \
            "-0.431187, -0.408590, -0.395563, -0.372910, -0.358563, -0.341039, -0.330766, -0.319688", \
            "-0.515375, -0.492679, -0.479125, -0.455694, -0.440875, -0.422641, -0.411407, -0.399375", \
            "-0.646250, -0.623250, -0.609750, -0.586125, -0.571500, -0.552562, -0.540625, -0.527250" \
          );
        }
        fall_constraint (constraint_13x12) {
          index_1 ("0.018600, 0.057450, 0.096300, 0.135150, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.340775, 1.574100, 2.040750, 2.507400");
          values ( \
            "-0.112372, -0.091924, -0.074489, -0.030114, -0.009177, 0.008761, 0.039276, 0.064291, 0.085997, 0.104613, 0.135807, 0.161511", \
            "-0.128511, -0.107964, -0.090692, -0.046347, -0.025416, -0.007485, 0.022646, 0.047777, 0.069162, 0.087741, 0.119204, 0.144946", \
            "-0.142897, -0.122534, -0.104779, -0.060970, -0.040079, -0.022232, 0.008064, 0.032860, 0.054341, 0.072951, 0.104401, 0.130159", \
            "-0.156540, -0.136463, -0.118823, -0.075021, -0.054089, -0.036228, -0.005939, 0.018849, 0.040387, 0.058926, 0.090435, 0.116092", \
            "-0.170121, -0.149905, -0.132474, -0.088572, -0.067711, -0.049724, -0.019693, 0.005339, 0.026620, 0.045401, 0.076670, 0.102526", \
            "-0.207539, -0.188428, -0.171768, -0.128702, -0.107694, -0.089537, -0.058941, -0.033933, -0.012546, 0.006344, 0.037958, 0.063972", \
            "-0.239265, -0.221553, -0.206105, -0.164744, -0.145082, -0.126698, -0.095781, -0.070372, -0.048711, -0.029713, 0.002452, 0.028618", \
            "-0.265596, -0.250266, -0.235874, -0.195909, -0.178134, -0.159834, -0.128729, -0.103110, -0.081216, -0.062151, -0.029764, -0.003087", \
            "-0.288618, -0.275431, -0.262291, -0.223552, -0.206297, -0.189541, -0.158393, -0.132639, -0.110526, -0.091141, -0.058480, -0.031291", \
            "-0.327267, -0.317779, -0.307471, -0.271254, -0.254927, -0.239438, -0.210541, -0.184643, -0.162289, -0.142826, -0.109522, -0.080656", \
            "-0.358943, -0.353305, -0.345152, -0.311962, -0.296141, -0.281336, -0.254250, -0.229648, -0.207528, -0.187907, -0.153598, -0.124060", \
            "-0.408209, -0.409736, -0.406609, -0.379091, -0.364354, -0.350261, -0.324844, -0.301386, -0.280331, -0.261172, -0.226921, -0.197362", \
            "-0.479800, -0.492589, -0.498353, -0.479985, -0.467788, -0.455568, -0.432087, -0.410757, -0.390943, -0.372370, -0.339809, -0.311568" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !GATE)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.006670, 0.006534, 0.006460, 0.006457, 0.006593, 0.007094, 0.008370");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.012071, 0.011978, 0.011948, 0.011924, 0.011973, 0.012281, 0.013294");
        }
      }
      internal_power () {
        when : "(!CLK * GATE)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.001092, -0.001175, -0.001192, -0.001217, -0.001223, -0.001230, -0.001237");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.001143, 0.001183, 0.001195, 0.001216, 0.001220, 0.001233, 0.001239");
        }
      }
      internal_power () {
        when : "(CLK * !GATE * !GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000830, 0.000654, 0.000608, 0.000650, 0.000852, 0.001389, 0.002646");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.004864, 0.004740, 0.004729, 0.004722, 0.004784, 0.005128, 0.006201");
        }
      }
      internal_power () {
        when : "(CLK * !GATE * GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000828, 0.000654, 0.000625, 0.000649, 0.000851, 0.001390, 0.002644");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.004862, 0.004766, 0.004715, 0.004723, 0.004783, 0.005129, 0.006200");
        }
      }
      internal_power () {
        when : "(CLK * GATE * !GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.001091, -0.001210, -0.001192, -0.001217, -0.001224, -0.001231, -0.001238");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.001139, 0.001180, 0.001209, 0.001213, 0.001222, 0.001230, 0.001237");
        }
      }
      internal_power () {
        when : "(CLK * GATE * GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.001090, -0.001175, -0.001192, -0.001218, -0.001223, -0.001228, -0.001238");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.001141, 0.001181, 0.001210, 0.001215, 0.001222, 0.001230, 0.001237");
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
            "0.112765, 0.144346, 0.170647, 0.220333, 0.288185, 0.399778, 0.586271, 0.896886, 1.414460", \
            "0.143604, 0.175023, 0.201299, 0.250995, 0.318952, 0.430563, 0.617073, 0.927682, 1.445250", \
            "0.172144, 0.203519, 0.229774, 0.279517, 0.347548, 0.459298, 0.645796, 0.956436, 1.474010", \
            "0.198091, 0.230293, 0.256637, 0.306426, 0.374405, 0.486340, 0.672931, 0.983534, 1.501050", \
            "0.220616, 0.253970, 0.280782, 0.330698, 0.398736, 0.510584, 0.697293, 1.007900, 1.525410", \
            "0.258851, 0.294521, 0.321942, 0.372461, 0.440753, 0.552503, 0.739106, 1.049760, 1.567360", \
            "0.290651, 0.328715, 0.356937, 0.407786, 0.476202, 0.588189, 0.774761, 1.085390, 1.602910", \
            "0.341884, 0.384813, 0.414754, 0.466587, 0.535045, 0.647142, 0.834032, 1.144500, 1.661870", \
            "0.383099, 0.430619, 0.462565, 0.515696, 0.584408, 0.696367, 0.883226, 1.193910, 1.711220", \
            "0.449386, 0.504871, 0.540907, 0.597347, 0.667068, 0.779030, 0.965747, 1.276470, 1.793910", \
            "0.503885, 0.565826, 0.605793, 0.666069, 0.737377, 0.849726, 1.036310, 1.346950, 1.864530" \
          );
        }
        rise_transition (delay_11x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.029615, 0.061515, 0.094301, 0.161824, 0.257422, 0.416481, 0.683223, 1.127900, 1.869070", \
            "0.029739, 0.061662, 0.094421, 0.162184, 0.257766, 0.416703, 0.683368, 1.127990, 1.869120", \
            "0.030266, 0.061871, 0.094543, 0.162143, 0.258131, 0.417252, 0.683553, 1.128180, 1.869200", \
            "0.032659, 0.063166, 0.095263, 0.162377, 0.257803, 0.417680, 0.684197, 1.128360, 1.869380", \
            "0.035093, 0.065253, 0.096820, 0.163153, 0.258382, 0.417686, 0.684187, 1.128630, 1.869370", \
            "0.039954, 0.069249, 0.099902, 0.165075, 0.259401, 0.418041, 0.684444, 1.128700, 1.869590", \
            "0.044905, 0.073368, 0.103076, 0.167207, 0.260779, 0.418386, 0.684818, 1.128760, 1.869600", \
            "0.054352, 0.082302, 0.110134, 0.171424, 0.263358, 0.420409, 0.686127, 1.129480, 1.869550", \
            "0.062894, 0.091145, 0.117735, 0.176175, 0.266061, 0.421700, 0.686899, 1.130200, 1.870160", \
            "0.077504, 0.108141, 0.133225, 0.187404, 0.272879, 0.425419, 0.689283, 1.131630, 1.871140", \
            "0.089928, 0.123071, 0.148121, 0.199560, 0.281070, 0.430006, 0.691415, 1.133220, 1.872460" \
          );
        }
        cell_fall (delay_11x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.090338, 0.117679, 0.140187, 0.182649, 0.240507, 0.335540, 0.494224, 0.758370, 1.198350", \
            "0.124850, 0.151954, 0.174518, 0.217079, 0.275037, 0.370128, 0.528849, 0.792990, 1.232980", \
            "0.158651, 0.185852, 0.208466, 0.251132, 0.309219, 0.404424, 0.563161, 0.827329, 1.267310", \
            "0.187688, 0.215996, 0.238815, 0.281516, 0.339565, 0.434887, 0.593657, 0.857867, 1.297870", \
            "0.212093, 0.241587, 0.264840, 0.307819, 0.365872, 0.461175, 0.619968, 0.884192, 1.324150", \
            "0.252445, 0.284277, 0.308206, 0.351633, 0.410044, 0.505253, 0.664117, 0.928235, 1.368150", \
            "0.285458, 0.319543, 0.344172, 0.387965, 0.446401, 0.541961, 0.700770, 0.964793, 1.404660", \
            "0.337998, 0.376412, 0.402659, 0.447362, 0.505890, 0.601342, 0.760578, 1.024540, 1.464260", \
            "0.379682, 0.421954, 0.449864, 0.495793, 0.554472, 0.649877, 0.808874, 1.073290, 1.512890", \
            "0.444772, 0.493550, 0.524738, 0.573390, 0.632995, 0.728320, 0.887147, 1.151320, 1.591530", \
            "0.495632, 0.549700, 0.583850, 0.635474, 0.696399, 0.791980, 0.950748, 1.214850, 1.654800" \
          );
        }
        fall_transition (delay_11x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.024320, 0.050253, 0.076622, 0.130570, 0.206781, 0.333514, 0.546076, 0.900474, 1.491200", \
            "0.024416, 0.050435, 0.076789, 0.130726, 0.207002, 0.333771, 0.546247, 0.900568, 1.491250", \
            "0.025499, 0.050894, 0.077039, 0.130831, 0.206998, 0.333859, 0.546582, 0.900809, 1.491350", \
            "0.028821, 0.052846, 0.078176, 0.131278, 0.207176, 0.333963, 0.546728, 0.901120, 1.491560", \
            "0.031902, 0.055313, 0.080061, 0.132357, 0.207691, 0.334115, 0.546802, 0.901362, 1.491750", \
            "0.037758, 0.060006, 0.083741, 0.134977, 0.209358, 0.335029, 0.547067, 0.901446, 1.491910", \
            "0.043410, 0.064655, 0.087396, 0.137283, 0.211134, 0.336164, 0.547801, 0.901475, 1.491940", \
            "0.053044, 0.073732, 0.094852, 0.142106, 0.214112, 0.338437, 0.549486, 0.902988, 1.492370", \
            "0.061452, 0.082361, 0.102301, 0.147272, 0.217312, 0.340144, 0.551029, 0.904096, 1.493300", \
            "0.075944, 0.097920, 0.116623, 0.158086, 0.224492, 0.344265, 0.553460, 0.906389, 1.495150", \
            "0.088227, 0.111595, 0.129928, 0.169059, 0.232265, 0.348957, 0.556223, 0.908371, 1.496700" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_11x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.009141, 0.009345, 0.009445, 0.009532, 0.009577, 0.009606, 0.009625, 0.009639, 0.009649", \
            "0.008715, 0.008907, 0.008997, 0.009074, 0.009140, 0.009181, 0.009207, 0.009225, 0.009238", \
            "0.008598, 0.008764, 0.008851, 0.008933, 0.008982, 0.009040, 0.009082, 0.009108, 0.009126", \
            "0.008582, 0.008730, 0.008810, 0.008892, 0.008945, 0.008970, 0.009045, 0.009082, 0.009106", \
            "0.008620, 0.008746, 0.008820, 0.008902, 0.008958, 0.008995, 0.009057, 0.009104, 0.009133", \
            "0.008762, 0.008864, 0.008929, 0.009002, 0.009059, 0.009108, 0.009177, 0.009233, 0.009268", \
            "0.008966, 0.009047, 0.009107, 0.009180, 0.009229, 0.009276, 0.009354, 0.009418, 0.009460", \
            "0.009499, 0.009542, 0.009585, 0.009649, 0.009710, 0.009742, 0.009817, 0.009902, 0.009948", \
            "0.010128, 0.010135, 0.010167, 0.010218, 0.010272, 0.010331, 0.010382, 0.010473, 0.010527", \
            "0.011574, 0.011520, 0.011530, 0.011559, 0.011597, 0.011652, 0.011752, 0.011803, 0.011867", \
            "0.013155, 0.013044, 0.013039, 0.013052, 0.013079, 0.013116, 0.013211, 0.013287, 0.013346" \
          );
        }
        fall_power (power_11x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.013598, 0.013844, 0.013932, 0.014008, 0.014046, 0.014074, 0.014092, 0.014117, 0.014135", \
            "0.013181, 0.013390, 0.013483, 0.013569, 0.013618, 0.013659, 0.013689, 0.013713, 0.013732", \
            "0.013082, 0.013261, 0.013352, 0.013452, 0.013516, 0.013568, 0.013602, 0.013637, 0.013661", \
            "0.013105, 0.013267, 0.013353, 0.013448, 0.013522, 0.013584, 0.013626, 0.013661, 0.013692", \
            "0.013178, 0.013320, 0.013404, 0.013502, 0.013576, 0.013642, 0.013691, 0.013731, 0.013758", \
            "0.013406, 0.013513, 0.013592, 0.013677, 0.013756, 0.013827, 0.013884, 0.013925, 0.013966", \
            "0.013687, 0.013761, 0.013829, 0.013926, 0.013987, 0.014059, 0.014126, 0.014172, 0.014209", \
            "0.014326, 0.014367, 0.014424, 0.014497, 0.014571, 0.014638, 0.014701, 0.014764, 0.014801", \
            "0.015051, 0.015050, 0.015093, 0.015155, 0.015223, 0.015294, 0.015359, 0.015419, 0.015467", \
            "0.016635, 0.016551, 0.016569, 0.016618, 0.016680, 0.016738, 0.016803, 0.016865, 0.016920", \
            "0.018300, 0.018162, 0.018159, 0.018189, 0.018234, 0.018291, 0.018356, 0.018421, 0.018476" \
          );
        }
      }
    }
  }
}
