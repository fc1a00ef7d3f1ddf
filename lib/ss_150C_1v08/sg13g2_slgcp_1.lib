library (sg13g2_slgcp_1_ss_150C_1v08) {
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
  lu_table_template (constraint_6x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_8x8) {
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
    cell_leakage_power : 6339.1056;
    leakage_power () {
      when : "!CLK&!GATE&!SCE&!GCLK";
      value : 5128.6176;
    }
    leakage_power () {
      when : "!CLK&!GATE&SCE&!GCLK";
      value : 6571.7196;
    }
    leakage_power () {
      when : "!CLK&GATE&!SCE&!GCLK";
      value : 5964.8376;
    }
    leakage_power () {
      when : "!CLK&GATE&SCE&!GCLK";
      value : 5527.4083;
    }
    leakage_power () {
      when : "CLK&!GATE&!SCE&!GCLK";
      value : 5439.2711;
    }
    leakage_power () {
      when : "CLK&!GATE&SCE&GCLK";
      value : 7910.7173;
    }
    leakage_power () {
      when : "CLK&GATE&!SCE&GCLK";
      value : 7303.8460;
    }
    leakage_power () {
      when : "CLK&GATE&SCE&GCLK";
      value : 6866.4274;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      clock_gate_clock_pin : true;
      max_transition : 2.5074;
      capacitance : 0.005197;
      rise_capacitance : 0.005149;
      fall_capacitance : 0.005244;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_6) {
          index_1 ("0.018600, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          values ("0.106250, 0.213395, 0.320815, 0.391540, 0.569530, 0.695631");
        }
        fall_constraint (pulse_7) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          values ("0.185503, 0.189784, 0.224031, 0.318164, 0.387857, 0.576634, 0.705194");
        }
      }
      internal_power () {
        when : "(!GATE * !SCE * !int_GATE)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.002659, 0.002402, 0.002385, 0.002491, 0.002933, 0.004022, 0.006460");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.008872, 0.008676, 0.008606, 0.008753, 0.009156, 0.010198, 0.012580");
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
          values ("0.015074, 0.014735, 0.014698, 0.014780, 0.015161, 0.016240, 0.018852");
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
          values ("0.015080, 0.014744, 0.014678, 0.014787, 0.015181, 0.016277, 0.018917");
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
          values ("0.015103, 0.014768, 0.014697, 0.014779, 0.015188, 0.016267, 0.018906");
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
      capacitance : 0.002653;
      rise_capacitance : 0.002650;
      fall_capacitance : 0.002656;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_6x7) {
          index_1 ("0.018600, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          values ( \
            "0.161349, 0.130083, 0.115209, 0.109522, 0.116230, 0.148891, 0.169969", \
            "0.229268, 0.197783, 0.182798, 0.175589, 0.182181, 0.214698, 0.235397", \
            "0.314669, 0.283156, 0.266361, 0.256758, 0.261975, 0.292715, 0.313551", \
            "0.380129, 0.348470, 0.330114, 0.318258, 0.322902, 0.352102, 0.372224", \
            "0.559760, 0.527266, 0.505851, 0.486799, 0.489044, 0.515934, 0.534899", \
            "0.682728, 0.648970, 0.625873, 0.602124, 0.602683, 0.628456, 0.647674" \
          );
        }
        fall_constraint (constraint_11x13) {
          index_1 ("0.018600, 0.057450, 0.096300, 0.135150, 0.174000, 0.290700, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.340775, 1.574100, 2.040750, 2.507400");
          values ( \
            "0.142990, 0.114397, 0.094018, 0.070381, 0.051313, 0.034870, 0.020601, -0.004237, -0.025076, -0.044133, -0.060974, -0.090925, -0.117118", \
            "0.155320, 0.126741, 0.106244, 0.082644, 0.063722, 0.047630, 0.033038, 0.008478, -0.012581, -0.031329, -0.048197, -0.078521, -0.104693", \
            "0.169107, 0.140616, 0.119931, 0.096653, 0.077804, 0.061310, 0.046991, 0.022597, 0.001703, -0.017003, -0.034192, -0.064499, -0.090837", \
            "0.183181, 0.154837, 0.134393, 0.111079, 0.091983, 0.075698, 0.061375, 0.036894, 0.015913, -0.002503, -0.019879, -0.049894, -0.076533", \
            "0.197756, 0.169374, 0.148946, 0.125590, 0.106735, 0.090382, 0.075997, 0.051354, 0.030483, 0.012061, -0.005068, -0.035381, -0.061693", \
            "0.240395, 0.212338, 0.192057, 0.168895, 0.149735, 0.133674, 0.118991, 0.094279, 0.073229, 0.054376, 0.037497, 0.007051, -0.019614", \
            "0.278963, 0.250400, 0.230087, 0.207442, 0.188401, 0.172049, 0.157709, 0.132711, 0.111784, 0.092931, 0.075563, 0.044983, 0.017966", \
            "0.341750, 0.312004, 0.291429, 0.268737, 0.250479, 0.234134, 0.219734, 0.194945, 0.173598, 0.155117, 0.137642, 0.106331, 0.078695", \
            "0.436625, 0.404439, 0.382364, 0.359723, 0.342336, 0.326585, 0.312499, 0.288042, 0.266925, 0.248003, 0.230715, 0.199717, 0.171936", \
            "0.508000, 0.476374, 0.451715, 0.428287, 0.411268, 0.396260, 0.382587, 0.358634, 0.338042, 0.319063, 0.301885, 0.270806, 0.243202", \
            "0.615750, 0.584625, 0.561000, 0.534364, 0.515729, 0.501445, 0.488727, 0.465720, 0.445402, 0.427147, 0.410380, 0.379882, 0.352696" \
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
            "-0.082000, -0.066834, -0.058750, -0.044149, -0.034750, -0.022687, -0.015625, -0.009000", \
            "-0.116125, -0.100526, -0.092058, -0.077011, -0.067814, -0.055850, -0.048563, -0.041875", \
            "-0.149750, -0.133073, -0.124250, -0.108351, -0.098750, -0.086767, -0.079726, -0.072750", \
            "-0.232625, -0.213123, -0.202750, -0.184486, -0.173500, -0.160544, -0.153062, -0.145772", \
            "-0.293500, -0.272375, -0.261250, -0.241500, -0.229750, -0.215562, -0.207375, -0.200000", \
            "-0.385125, -0.363165, -0.350750, -0.329875, -0.316750, -0.301228, -0.292205, -0.283813", \
            "-0.455250, -0.433455, -0.420750, -0.399140, -0.385750, -0.369643, -0.360035, -0.350625", \
            "-0.563000, -0.540875, -0.528250, -0.507250, -0.494250, -0.478250, -0.468250, -0.458250" \
          );
        }
        fall_constraint (constraint_12x13) {
          index_1 ("0.018600, 0.057450, 0.096300, 0.135150, 0.174000, 0.290700, 0.407400, 0.640800, 0.874125, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 0.757462, 0.874125, 1.107450, 1.340775, 1.574100, 2.507400");
          values ( \
            "-0.100746, -0.081348, -0.064921, -0.043350, -0.023796, -0.004233, 0.012329, 0.027073, 0.040317, 0.063306, 0.082765, 0.099748, 0.152079", \
            "-0.113269, -0.093786, -0.077105, -0.055837, -0.036334, -0.016824, -0.000313, 0.014374, 0.027561, 0.050435, 0.069964, 0.087138, 0.139788", \
            "-0.126950, -0.107437, -0.090867, -0.069870, -0.050373, -0.031164, -0.014455, 0.000280, 0.013515, 0.036484, 0.056037, 0.072922, 0.125667", \
            "-0.140923, -0.121856, -0.105333, -0.084350, -0.064949, -0.045695, -0.028846, -0.014166, -0.000986, 0.021874, 0.041609, 0.058344, 0.111218", \
            "-0.155342, -0.136141, -0.119988, -0.098981, -0.080116, -0.060667, -0.043738, -0.028988, -0.015737, 0.007264, 0.026765, 0.043766, 0.096769", \
            "-0.194768, -0.177498, -0.162297, -0.141470, -0.123404, -0.104372, -0.087626, -0.072498, -0.059309, -0.035854, -0.015971, 0.001299, 0.055588", \
            "-0.226597, -0.211694, -0.197597, -0.178447, -0.160815, -0.144328, -0.127341, -0.112328, -0.098694, -0.074981, -0.054707, -0.037169, 0.018926", \
            "-0.273447, -0.264124, -0.253301, -0.236142, -0.219877, -0.204434, -0.189991, -0.176660, -0.162830, -0.139169, -0.118751, -0.100758, -0.041118", \
            "-0.308744, -0.304102, -0.296562, -0.281787, -0.266751, -0.251973, -0.238288, -0.225257, -0.212869, -0.190283, -0.169781, -0.150997, -0.090810", \
            "-0.337234, -0.336947, -0.332156, -0.319484, -0.306007, -0.292000, -0.278800, -0.266353, -0.254407, -0.231898, -0.211811, -0.193558, -0.133456", \
            "-0.382560, -0.389243, -0.389644, -0.380842, -0.369153, -0.356896, -0.344930, -0.333267, -0.321906, -0.300549, -0.281108, -0.263065, -0.204054", \
            "-0.446481, -0.464587, -0.473534, -0.470794, -0.463088, -0.453369, -0.443004, -0.432822, -0.422594, -0.403308, -0.384887, -0.368049, -0.311825" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !SCE)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.006306, 0.006174, 0.006115, 0.006119, 0.006359, 0.007110, 0.008930");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.011201, 0.011059, 0.011023, 0.011103, 0.011384, 0.012152, 0.013919");
        }
      }
      internal_power () {
        when : "(!CLK * SCE)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.000296, -0.000296, -0.000295, -0.000295, -0.000298, -0.000298, -0.000299");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000294, 0.000310, 0.000303, 0.000299, 0.000296, 0.000294, 0.000292");
        }
      }
      internal_power () {
        when : "(CLK * !SCE * !GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000358, 0.000173, 0.000155, 0.000261, 0.000595, 0.001400, 0.003206");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.003888, 0.003739, 0.003748, 0.003871, 0.004171, 0.004937, 0.006669");
        }
      }
      internal_power () {
        when : "(CLK * !SCE * GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000356, 0.000172, 0.000151, 0.000263, 0.000590, 0.001396, 0.003200");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.003888, 0.003738, 0.003740, 0.003869, 0.004171, 0.004934, 0.006665");
        }
      }
      internal_power () {
        when : "(CLK * SCE * !GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.000308, -0.000308, -0.000317, -0.000314, -0.000315, -0.000323, -0.000336");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000295, 0.000296, 0.000294, 0.000296, 0.000290, 0.000281, 0.000266");
        }
      }
      internal_power () {
        when : "(CLK * SCE * GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.000296, -0.000309, -0.000295, -0.000296, -0.000298, -0.000298, -0.000300");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000293, 0.000309, 0.000301, 0.000297, 0.000294, 0.000292, 0.000289");
        }
      }
    }
    pin (SCE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_test_pin : true;
      max_transition : 2.5074;
      capacitance : 0.002562;
      rise_capacitance : 0.002539;
      fall_capacitance : 0.002584;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_6x7) {
          index_1 ("0.018600, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          values ( \
            "0.170745, 0.139387, 0.124084, 0.118019, 0.124584, 0.156979, 0.178716", \
            "0.239507, 0.208085, 0.192663, 0.185818, 0.191947, 0.224056, 0.245346", \
            "0.330301, 0.298907, 0.282113, 0.273006, 0.278174, 0.309041, 0.329901", \
            "0.401115, 0.369609, 0.351420, 0.340222, 0.344523, 0.373911, 0.394300", \
            "0.597103, 0.564838, 0.543506, 0.525729, 0.528126, 0.555383, 0.574026", \
            "0.732499, 0.699506, 0.676468, 0.653942, 0.654878, 0.680965, 0.700348" \
          );
        }
        fall_constraint (constraint_10x9) {
          index_1 ("0.018600, 0.096300, 0.135150, 0.174000, 0.290700, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.174000, 0.407400, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          values ( \
            "0.154257, 0.105164, 0.062615, 0.031992, 0.007383, -0.013726, -0.049237, -0.079286, -0.105680", \
            "0.184062, 0.134881, 0.092409, 0.062020, 0.037738, 0.016956, -0.018787, -0.048798, -0.075222", \
            "0.197179, 0.148118, 0.105785, 0.075274, 0.050878, 0.030135, -0.005223, -0.035589, -0.061830", \
            "0.210295, 0.161103, 0.118858, 0.088279, 0.063932, 0.043238, 0.007623, -0.022380, -0.048884", \
            "0.247591, 0.198699, 0.156302, 0.125658, 0.101229, 0.080278, 0.044965, 0.014563, -0.011898", \
            "0.281273, 0.232193, 0.190423, 0.159881, 0.135083, 0.114358, 0.078750, 0.048005, 0.021589", \
            "0.336250, 0.287282, 0.245989, 0.215658, 0.190858, 0.169468, 0.134004, 0.103029, 0.076255", \
            "0.421313, 0.369180, 0.328921, 0.299390, 0.275293, 0.254040, 0.218341, 0.187287, 0.159875", \
            "0.486375, 0.431891, 0.392572, 0.363264, 0.339559, 0.318749, 0.283154, 0.252495, 0.225191", \
            "0.587000, 0.531500, 0.489895, 0.462369, 0.439240, 0.419032, 0.384115, 0.353840, 0.326954" \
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
            "-0.090750, -0.075277, -0.067000, -0.052317, -0.043000, -0.031438, -0.024375, -0.017750", \
            "-0.125125, -0.109185, -0.100500, -0.085749, -0.076375, -0.064472, -0.057466, -0.050989", \
            "-0.159500, -0.143026, -0.134000, -0.118175, -0.108750, -0.096802, -0.089694, -0.083000", \
            "-0.248625, -0.229497, -0.219375, -0.201187, -0.190125, -0.177063, -0.169500, -0.162447", \
            "-0.315250, -0.294750, -0.283750, -0.264375, -0.252500, -0.238312, -0.230125, -0.222750", \
            "-0.416750, -0.395116, -0.382875, -0.362340, -0.349188, -0.333942, -0.324947, -0.316125", \
            "-0.495250, -0.473482, -0.461000, -0.439804, -0.426375, -0.410322, -0.400769, -0.391000", \
            "-0.616750, -0.595000, -0.582250, -0.561250, -0.548250, -0.531750, -0.521750, -0.510750" \
          );
        }
        fall_constraint (constraint_13x12) {
          index_1 ("0.018600, 0.057450, 0.096300, 0.135150, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.340775, 1.574100, 2.040750, 2.507400");
          values ( \
            "-0.110910, -0.091575, -0.074849, -0.033849, -0.014599, 0.002151, 0.030030, 0.052909, 0.072281, 0.089188, 0.117281, 0.141651", \
            "-0.126411, -0.107062, -0.090432, -0.049452, -0.030335, -0.013719, 0.014133, 0.036985, 0.056352, 0.073035, 0.101353, 0.125821", \
            "-0.140432, -0.120824, -0.103876, -0.063369, -0.044315, -0.027589, 0.000106, 0.022801, 0.042246, 0.059191, 0.087248, 0.111638", \
            "-0.153397, -0.133888, -0.117259, -0.076789, -0.057438, -0.040958, -0.013267, 0.009424, 0.028865, 0.045806, 0.074244, 0.098405", \
            "-0.166083, -0.146511, -0.130078, -0.089710, -0.070519, -0.053828, -0.026141, -0.003453, 0.015984, 0.032922, 0.061216, 0.085672", \
            "-0.201055, -0.182948, -0.167045, -0.127927, -0.108231, -0.091447, -0.063561, -0.040560, -0.020936, -0.003789, 0.024605, 0.049648", \
            "-0.229839, -0.213282, -0.198496, -0.161056, -0.143336, -0.126368, -0.097956, -0.074441, -0.054856, -0.037500, -0.008507, 0.016987", \
            "-0.253476, -0.238843, -0.225347, -0.189316, -0.173467, -0.156835, -0.128257, -0.104619, -0.084696, -0.067322, -0.037767, -0.011533", \
            "-0.274046, -0.261485, -0.249161, -0.214285, -0.198598, -0.183911, -0.155468, -0.131801, -0.111493, -0.093938, -0.063528, -0.037166", \
            "-0.307963, -0.299216, -0.289293, -0.256903, -0.242422, -0.228276, -0.202854, -0.179190, -0.158821, -0.141178, -0.108775, -0.081929", \
            "-0.335317, -0.330012, -0.322639, -0.293163, -0.279037, -0.265640, -0.240740, -0.218578, -0.198586, -0.180065, -0.147781, -0.121031", \
            "-0.378918, -0.379697, -0.376906, -0.352925, -0.339812, -0.327230, -0.303838, -0.282523, -0.262901, -0.245305, -0.213440, -0.186904", \
            "-0.441578, -0.452897, -0.457651, -0.442418, -0.431790, -0.421048, -0.399854, -0.380134, -0.361790, -0.344851, -0.314891, -0.289357" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !GATE)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.006732, 0.006596, 0.006562, 0.006582, 0.006825, 0.007572, 0.009366");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.012173, 0.012108, 0.012052, 0.012039, 0.012172, 0.012688, 0.014207");
        }
      }
      internal_power () {
        when : "(!CLK * GATE)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.001094, -0.001183, -0.001220, -0.001217, -0.001233, -0.001241, -0.001246");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.001167, 0.001198, 0.001225, 0.001229, 0.001237, 0.001246, 0.001253");
        }
      }
      internal_power () {
        when : "(CLK * !GATE * !GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000856, 0.000688, 0.000659, 0.000742, 0.001047, 0.001798, 0.003510");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.004895, 0.004794, 0.004763, 0.004770, 0.004902, 0.005457, 0.007004");
        }
      }
      internal_power () {
        when : "(CLK * !GATE * GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000858, 0.000687, 0.000657, 0.000743, 0.001044, 0.001794, 0.003504");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.004895, 0.004769, 0.004763, 0.004770, 0.004901, 0.005455, 0.007000");
        }
      }
      internal_power () {
        when : "(CLK * GATE * !GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.001095, -0.001182, -0.001202, -0.001228, -0.001233, -0.001239, -0.001249");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.001164, 0.001198, 0.001210, 0.001221, 0.001237, 0.001242, 0.001250");
        }
      }
      internal_power () {
        when : "(CLK * GATE * GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.001095, -0.001182, -0.001220, -0.001227, -0.001228, -0.001239, -0.001249");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.001164, 0.001200, 0.001210, 0.001227, 0.001236, 0.001242, 0.001250");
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
            "0.112863, 0.144622, 0.170877, 0.220269, 0.287615, 0.398334, 0.583349, 0.891492, 1.404940", \
            "0.142514, 0.174094, 0.200301, 0.249741, 0.317164, 0.427896, 0.612898, 0.921058, 1.434500", \
            "0.169778, 0.201339, 0.227535, 0.277012, 0.344476, 0.455315, 0.640434, 0.948559, 1.462030", \
            "0.194130, 0.226682, 0.253037, 0.302501, 0.370053, 0.481046, 0.666156, 0.974306, 1.487720", \
            "0.215001, 0.248806, 0.275659, 0.325388, 0.392906, 0.503843, 0.688954, 0.997128, 1.510630", \
            "0.250137, 0.286341, 0.313967, 0.364261, 0.432081, 0.542953, 0.728213, 1.036310, 1.549690", \
            "0.279104, 0.317797, 0.346235, 0.396961, 0.464917, 0.576076, 0.761268, 1.069310, 1.582640", \
            "0.325760, 0.369325, 0.399630, 0.451521, 0.519610, 0.630764, 0.816281, 1.124260, 1.637570", \
            "0.363755, 0.411709, 0.444069, 0.497450, 0.565898, 0.677087, 0.862579, 1.170780, 1.683930", \
            "0.425901, 0.481286, 0.517757, 0.574708, 0.644452, 0.755837, 0.941285, 1.249570, 1.763020", \
            "0.477855, 0.539196, 0.579398, 0.640315, 0.711933, 0.824075, 1.009800, 1.318140, 1.831570" \
          );
        }
        rise_transition (delay_11x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.030160, 0.061865, 0.094386, 0.161437, 0.256516, 0.414838, 0.680426, 1.123210, 1.861220", \
            "0.030446, 0.062039, 0.094629, 0.161705, 0.256886, 0.414964, 0.680520, 1.123280, 1.861260", \
            "0.031021, 0.062254, 0.094768, 0.161846, 0.256940, 0.415462, 0.680878, 1.123400, 1.861330", \
            "0.033585, 0.063869, 0.095527, 0.162164, 0.257305, 0.416046, 0.681415, 1.123760, 1.861440", \
            "0.036143, 0.066071, 0.097308, 0.162861, 0.257594, 0.415988, 0.681720, 1.123900, 1.861720", \
            "0.041290, 0.070353, 0.100692, 0.165297, 0.258683, 0.416499, 0.681393, 1.124020, 1.861640", \
            "0.046311, 0.074876, 0.104157, 0.167451, 0.260030, 0.417445, 0.682364, 1.124080, 1.861590", \
            "0.055732, 0.084110, 0.111656, 0.172111, 0.263009, 0.419137, 0.683484, 1.124610, 1.861750", \
            "0.063955, 0.093071, 0.119543, 0.177439, 0.266052, 0.420884, 0.684165, 1.125700, 1.862320", \
            "0.078116, 0.109709, 0.135217, 0.189185, 0.273788, 0.425014, 0.687094, 1.127280, 1.863550", \
            "0.089916, 0.124134, 0.150016, 0.201625, 0.282608, 0.430254, 0.689936, 1.129420, 1.864850" \
          );
        }
        cell_fall (delay_11x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.089509, 0.117264, 0.140172, 0.183309, 0.242140, 0.338774, 0.500103, 0.768625, 1.215930", \
            "0.123118, 0.150617, 0.173578, 0.216863, 0.275769, 0.372443, 0.533812, 0.802362, 1.249670", \
            "0.155673, 0.183324, 0.206306, 0.249682, 0.308742, 0.405518, 0.566878, 0.835478, 1.282790", \
            "0.182944, 0.211844, 0.235051, 0.278460, 0.337533, 0.434332, 0.595869, 0.864356, 1.311740", \
            "0.205693, 0.235767, 0.259424, 0.303163, 0.362188, 0.458940, 0.620604, 0.889113, 1.336360", \
            "0.242907, 0.275321, 0.299648, 0.343818, 0.403191, 0.500059, 0.661541, 0.930038, 1.377270", \
            "0.272941, 0.307631, 0.332745, 0.377255, 0.436625, 0.533804, 0.695276, 0.963715, 1.410900", \
            "0.320491, 0.359333, 0.386045, 0.431531, 0.491038, 0.588103, 0.749907, 1.018400, 1.465400", \
            "0.357899, 0.400437, 0.428831, 0.475532, 0.535224, 0.632199, 0.793984, 1.062780, 1.509750", \
            "0.415888, 0.464644, 0.496216, 0.545700, 0.606409, 0.703464, 0.865094, 1.133700, 1.581290", \
            "0.460932, 0.514677, 0.549224, 0.601674, 0.663749, 0.761223, 0.922968, 1.191720, 1.639150" \
          );
        }
        fall_transition (delay_11x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.024772, 0.051175, 0.078043, 0.133105, 0.210906, 0.340290, 0.557297, 0.919106, 1.522180", \
            "0.025001, 0.051342, 0.078208, 0.133270, 0.211130, 0.340552, 0.557459, 0.919185, 1.522240", \
            "0.026279, 0.051931, 0.078544, 0.133404, 0.211193, 0.340664, 0.557830, 0.919468, 1.522400", \
            "0.029740, 0.054070, 0.079888, 0.133893, 0.211325, 0.340776, 0.557922, 0.919692, 1.522650", \
            "0.032929, 0.056674, 0.081875, 0.135104, 0.211961, 0.340873, 0.558026, 0.919995, 1.522850", \
            "0.038980, 0.061476, 0.085604, 0.137796, 0.213672, 0.341913, 0.558322, 0.920112, 1.522910", \
            "0.044340, 0.066249, 0.089304, 0.140105, 0.215439, 0.343109, 0.559178, 0.920312, 1.522970", \
            "0.054081, 0.075355, 0.096872, 0.145010, 0.218457, 0.345354, 0.560890, 0.921677, 1.523390", \
            "0.061940, 0.083812, 0.104262, 0.150238, 0.221731, 0.347167, 0.562413, 0.922910, 1.524380", \
            "0.075983, 0.098962, 0.118410, 0.161065, 0.229055, 0.351470, 0.565009, 0.925308, 1.526260", \
            "0.087835, 0.112491, 0.131663, 0.172119, 0.237013, 0.356677, 0.568251, 0.927408, 1.528180" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_11x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.009172, 0.009371, 0.009471, 0.009559, 0.009605, 0.009635, 0.009656, 0.009673, 0.009686", \
            "0.008755, 0.008940, 0.009029, 0.009108, 0.009174, 0.009217, 0.009245, 0.009266, 0.009282", \
            "0.008671, 0.008830, 0.008913, 0.008995, 0.009045, 0.009104, 0.009149, 0.009178, 0.009199", \
            "0.008698, 0.008835, 0.008913, 0.008994, 0.009048, 0.009074, 0.009152, 0.009193, 0.009221", \
            "0.008787, 0.008897, 0.008969, 0.009048, 0.009104, 0.009144, 0.009208, 0.009257, 0.009290", \
            "0.009042, 0.009124, 0.009185, 0.009253, 0.009311, 0.009356, 0.009428, 0.009488, 0.009526", \
            "0.009376, 0.009430, 0.009483, 0.009551, 0.009599, 0.009644, 0.009721, 0.009791, 0.009835", \
            "0.010186, 0.010192, 0.010226, 0.010280, 0.010338, 0.010368, 0.010436, 0.010528, 0.010579", \
            "0.011117, 0.011080, 0.011096, 0.011136, 0.011184, 0.011236, 0.011287, 0.011378, 0.011438", \
            "0.013184, 0.013067, 0.013061, 0.013071, 0.013098, 0.013148, 0.013242, 0.013296, 0.013362", \
            "0.015392, 0.015209, 0.015179, 0.015170, 0.015183, 0.015210, 0.015299, 0.015380, 0.015434" \
          );
        }
        fall_power (power_11x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.013644, 0.013887, 0.013979, 0.014042, 0.014091, 0.014124, 0.014144, 0.014164, 0.014184", \
            "0.013250, 0.013452, 0.013545, 0.013637, 0.013687, 0.013731, 0.013759, 0.013783, 0.013804", \
            "0.013201, 0.013374, 0.013462, 0.013562, 0.013623, 0.013683, 0.013720, 0.013749, 0.013778", \
            "0.013292, 0.013427, 0.013512, 0.013610, 0.013684, 0.013749, 0.013790, 0.013832, 0.013855", \
            "0.013429, 0.013541, 0.013624, 0.013723, 0.013796, 0.013857, 0.013905, 0.013951, 0.013978", \
            "0.013778, 0.013855, 0.013930, 0.014017, 0.014090, 0.014154, 0.014208, 0.014254, 0.014296", \
            "0.014188, 0.014247, 0.014292, 0.014383, 0.014456, 0.014524, 0.014576, 0.014625, 0.014665", \
            "0.015128, 0.015120, 0.015159, 0.015228, 0.015294, 0.015364, 0.015421, 0.015473, 0.015524", \
            "0.016154, 0.016089, 0.016123, 0.016174, 0.016225, 0.016296, 0.016351, 0.016418, 0.016457", \
            "0.018319, 0.018177, 0.018171, 0.018204, 0.018247, 0.018298, 0.018358, 0.018418, 0.018470", \
            "0.020602, 0.020378, 0.020352, 0.020354, 0.020391, 0.020429, 0.020484, 0.020542, 0.020593" \
          );
        }
      }
    }
  }
}
