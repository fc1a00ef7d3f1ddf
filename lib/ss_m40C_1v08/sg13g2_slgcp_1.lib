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
  lu_table_template (constraint_9x13) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_10x11) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_10x14) {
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
          index_2 ("0.018600, 0.057450, 0.096300, 0.174000, 0.407400, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          values ( \
            "-0.081500, -0.070041, -0.062863, -0.049000, -0.012000, 0.017500, 0.042651, 0.064303, 0.101451, 0.132612, 0.159500", \
            "-0.101750, -0.090152, -0.083062, -0.069332, -0.032456, -0.002437, 0.022802, 0.044542, 0.081772, 0.112963, 0.139750", \
            "-0.122000, -0.110252, -0.102613, -0.089164, -0.052912, -0.022875, 0.002367, 0.024609, 0.062094, 0.093267, 0.120000", \
            "-0.142500, -0.130476, -0.122296, -0.108457, -0.073000, -0.043312, -0.017988, 0.004336, 0.042234, 0.073728, 0.100500", \
            "-0.162500, -0.150134, -0.141835, -0.127750, -0.092588, -0.063250, -0.037969, -0.015688, 0.022375, 0.053959, 0.081000", \
            "-0.221000, -0.207350, -0.197949, -0.182687, -0.147633, -0.118486, -0.093720, -0.071786, -0.034001, -0.002103, 0.025375", \
            "-0.274000, -0.259282, -0.249063, -0.233125, -0.196883, -0.168080, -0.143460, -0.121370, -0.083877, -0.052164, -0.024750", \
            "-0.366500, -0.350500, -0.339000, -0.321500, -0.283250, -0.254000, -0.229625, -0.207750, -0.170500, -0.139166, -0.112000", \
            "-0.520938, -0.504032, -0.491125, -0.471563, -0.429982, -0.398500, -0.373152, -0.351304, -0.314107, -0.282941, -0.256063", \
            "-0.651375, -0.634324, -0.620773, -0.600125, -0.556214, -0.523500, -0.496804, -0.474107, -0.436214, -0.404670, -0.377625", \
            "-0.869750, -0.852375, -0.838500, -0.816750, -0.771125, -0.736500, -0.708281, -0.684062, -0.643625, -0.611187, -0.583250" \
          );
        }
        fall_constraint (constraint_9x13) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 0.874125, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.057450, 0.096300, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          values ( \
            "-0.085698, -0.071394, -0.062139, -0.045478, -0.013526, 0.019341, 0.051392, 0.082022, 0.137879, 0.188147, 0.274772, 0.348147, 0.411522", \
            "-0.118325, -0.104310, -0.095191, -0.077943, -0.046085, -0.013291, 0.018475, 0.048575, 0.104122, 0.154222, 0.240481, 0.313941, 0.377902", \
            "-0.152822, -0.138844, -0.130100, -0.113049, -0.081249, -0.048215, -0.016358, 0.013935, 0.069093, 0.118777, 0.204935, 0.278435, 0.342435", \
            "-0.243870, -0.233409, -0.227313, -0.214485, -0.184637, -0.151719, -0.119568, -0.089477, -0.033822, 0.015833, 0.102642, 0.177611, 0.243423", \
            "-0.311428, -0.305254, -0.304562, -0.296700, -0.272958, -0.242327, -0.211132, -0.181153, -0.125409, -0.075423, 0.012347, 0.087925, 0.154847", \
            "-0.367985, -0.364207, -0.368430, -0.366009, -0.347705, -0.320095, -0.290213, -0.260904, -0.205803, -0.155464, -0.067010, 0.009287, 0.076561", \
            "-0.416750, -0.415535, -0.424376, -0.427574, -0.413603, -0.389153, -0.360895, -0.332146, -0.278072, -0.228103, -0.139657, -0.062920, 0.004981", \
            "-0.500790, -0.503161, -0.518504, -0.534305, -0.526959, -0.507932, -0.483112, -0.456905, -0.405034, -0.356059, -0.267967, -0.191241, -0.122947", \
            "-0.633197, -0.641691, -0.665684, -0.705099, -0.709916, -0.698734, -0.679993, -0.657664, -0.610991, -0.565086, -0.480581, -0.404753, -0.337031" \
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
        rise_constraint (constraint_11x11) {
          index_1 ("0.018600, 0.057450, 0.096300, 0.135150, 0.174000, 0.290700, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.057450, 0.096300, 0.174000, 0.407400, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          values ( \
            "-0.088750, -0.076541, -0.069107, -0.055500, -0.018750, 0.010500, 0.035250, 0.056999, 0.094276, 0.125518, 0.152250", \
            "-0.108878, -0.096691, -0.089338, -0.075813, -0.039219, -0.009562, 0.015612, 0.037288, 0.074545, 0.105653, 0.132375", \
            "-0.129335, -0.117267, -0.109570, -0.095625, -0.059689, -0.030125, -0.004719, 0.017187, 0.054499, 0.085795, 0.112500", \
            "-0.149917, -0.137645, -0.129483, -0.115437, -0.080149, -0.050687, -0.025485, -0.003281, 0.034375, 0.065823, 0.092625", \
            "-0.170500, -0.157997, -0.149396, -0.135250, -0.100110, -0.070750, -0.045651, -0.023500, 0.014250, 0.045622, 0.072750", \
            "-0.230375, -0.216961, -0.207547, -0.192563, -0.157272, -0.128561, -0.103604, -0.081598, -0.044022, -0.012283, 0.014937", \
            "-0.285750, -0.271431, -0.261198, -0.245375, -0.209162, -0.180250, -0.155678, -0.133937, -0.096290, -0.064688, -0.037375", \
            "-0.383000, -0.367250, -0.356000, -0.338500, -0.300625, -0.271250, -0.246969, -0.225188, -0.188125, -0.156657, -0.129500", \
            "-0.545438, -0.528784, -0.516130, -0.496937, -0.455752, -0.424750, -0.399349, -0.377448, -0.340647, -0.309593, -0.282750", \
            "-0.683375, -0.666318, -0.653260, -0.632875, -0.589379, -0.557250, -0.530604, -0.507959, -0.470168, -0.438834, -0.412000", \
            "-0.915750, -0.898375, -0.884500, -0.863250, -0.818000, -0.783750, -0.755719, -0.731688, -0.691625, -0.659062, -0.631500" \
          );
        }
        fall_constraint (constraint_10x11) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 0.874125, 1.107450, 1.340775, 1.574100, 2.040750, 2.507400");
          values ( \
            "-0.096460, -0.072775, -0.056029, 0.008597, 0.071060, 0.126804, 0.176998, 0.222217, 0.263435, 0.336873, 0.400310", \
            "-0.134460, -0.110832, -0.093756, -0.029162, 0.032507, 0.087606, 0.137522, 0.182653, 0.223784, 0.296895, 0.360507", \
            "-0.169426, -0.146191, -0.128797, -0.064054, -0.002547, 0.052471, 0.102132, 0.147010, 0.188079, 0.260891, 0.324703", \
            "-0.263120, -0.243657, -0.228385, -0.164211, -0.101975, -0.047123, 0.002371, 0.047253, 0.088216, 0.161992, 0.226667", \
            "-0.303700, -0.286328, -0.272668, -0.210792, -0.148688, -0.093812, -0.044140, 0.000737, 0.042114, 0.116232, 0.181648", \
            "-0.340814, -0.325772, -0.313861, -0.254350, -0.192870, -0.137432, -0.088145, -0.043074, -0.001370, 0.073065, 0.138630", \
            "-0.407751, -0.397915, -0.389145, -0.334536, -0.273871, -0.218539, -0.168908, -0.123569, -0.081959, -0.006904, 0.059351", \
            "-0.467139, -0.462726, -0.456999, -0.407616, -0.348211, -0.293076, -0.242931, -0.197713, -0.155877, -0.080290, -0.013842", \
            "-0.571748, -0.576160, -0.577946, -0.537895, -0.481517, -0.427464, -0.377363, -0.331604, -0.289709, -0.213895, -0.146813", \
            "-0.743053, -0.762236, -0.779652, -0.755900, -0.706309, -0.655205, -0.607043, -0.562071, -0.519784, -0.443338, -0.375728" \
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
