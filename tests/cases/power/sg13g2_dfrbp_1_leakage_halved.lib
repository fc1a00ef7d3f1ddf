library (sg13g2_dfrbp_1_ss_125C_1v08) {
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
  lu_table_template (constraint_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_8x8) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_8x9) {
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
  lu_table_template (constraint_14x14) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (delay_7x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (delay_9x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (passive_7) {
    variable_1 : input_transition_time;
  }
  power_lut_template (power_9x10) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (pulse_7) {
    variable_1 : constrained_pin_transition;
  }
  lu_table_template (pulse_8) {
    variable_1 : constrained_pin_transition;
  }
  lu_table_template (pulse_9) {
    variable_1 : constrained_pin_transition;
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    cell_leakage_power : 1296.4778;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
      value : 1140.0210;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q&Q_N";
      value : 1168.0645;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q&Q_N";
      value : 1067.2057;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q&Q_N";
      value : 1081.5928;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q&Q_N";
      value : 1174.7363;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q&Q_N";
      value : 1500.3983;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q&Q_N";
      value : 1113.3798;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q&Q_N";
      value : 1362.3308;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q&!Q_N";
      value : 1576.1870;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q&!Q_N";
      value : 1432.2649;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q&!Q_N";
      value : 1436.4913;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q&!Q_N";
      value : 1505.0606;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.003612;
      rise_capacitance : 0.003617;
      fall_capacitance : 0.003606;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_8) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          values ("0.177302, 0.192938, 0.239577, 0.372953, 0.476021, 0.632590, 0.752168, 0.934860");
        }
        fall_constraint (pulse_7) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          values ("0.247460, 0.244984, 0.259112, 0.342230, 0.407253, 0.565150, 0.664324");
        }
      }
      internal_power () {
        when : "(!D * RESET_B * !Q * Q_N)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.006095, 0.005744, 0.005713, 0.005760, 0.006092, 0.006966, 0.009026");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.009838, 0.009595, 0.009515, 0.009568, 0.009842, 0.010668, 0.012649");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      nextstate_type : data;
      max_transition : 2.5074;
      capacitance : 0.001654;
      rise_capacitance : 0.001655;
      fall_capacitance : 0.001653;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_8x9) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.107450, 1.574100, 2.040750, 2.507400");
          values ( \
            "0.233137, 0.197608, 0.173462, 0.133793, 0.110262, 0.075450, 0.047325, 0.023412, 0.001958", \
            "0.263412, 0.227912, 0.203861, 0.164034, 0.140419, 0.105442, 0.077175, 0.053117, 0.031760", \
            "0.294866, 0.259414, 0.235248, 0.195248, 0.171248, 0.135649, 0.107515, 0.083070, 0.061609", \
            "0.385045, 0.349703, 0.325452, 0.284000, 0.257863, 0.220328, 0.191024, 0.166164, 0.144036", \
            "0.465917, 0.430563, 0.405478, 0.361145, 0.332312, 0.291380, 0.260288, 0.234055, 0.211273", \
            "0.596522, 0.560720, 0.534324, 0.483583, 0.451280, 0.404805, 0.370445, 0.341789, 0.317394", \
            "0.703150, 0.666597, 0.639037, 0.584071, 0.548428, 0.497172, 0.459471, 0.428889, 0.402596", \
            "0.875788, 0.836521, 0.806585, 0.745831, 0.705017, 0.646793, 0.603568, 0.569002, 0.539760" \
          );
        }
        fall_constraint (constraint_11x13) {
          index_1 ("0.018600, 0.057450, 0.096300, 0.135150, 0.174000, 0.290700, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 0.757462, 0.874125, 1.107450, 1.340775, 1.574100, 2.040750, 2.507400");
          values ( \
            "0.207472, 0.135685, 0.096451, 0.066059, 0.040465, 0.018496, -0.001064, -0.019164, -0.050697, -0.078453, -0.103141, -0.146376, -0.183339", \
            "0.224596, 0.153041, 0.113482, 0.083099, 0.057842, 0.035615, 0.015901, -0.001919, -0.033539, -0.061081, -0.086053, -0.129034, -0.166236", \
            "0.241971, 0.170251, 0.131091, 0.100653, 0.075183, 0.053198, 0.033330, 0.015482, -0.016033, -0.043837, -0.068516, -0.111826, -0.148851", \
            "0.259639, 0.188237, 0.148630, 0.118209, 0.092935, 0.070793, 0.050955, 0.033077, 0.001450, -0.026270, -0.050990, -0.094340, -0.131480", \
            "0.277172, 0.205643, 0.166327, 0.135862, 0.110368, 0.088214, 0.068488, 0.050690, 0.018890, -0.008908, -0.033706, -0.077023, -0.114128", \
            "0.328667, 0.257484, 0.218288, 0.187714, 0.161996, 0.139519, 0.119353, 0.101322, 0.069069, 0.041062, 0.016053, -0.027513, -0.065092", \
            "0.376522, 0.305534, 0.266445, 0.235749, 0.209712, 0.186982, 0.166760, 0.148355, 0.115683, 0.087532, 0.062313, 0.018415, -0.019530", \
            "0.463238, 0.392381, 0.353651, 0.322867, 0.296616, 0.273884, 0.253206, 0.234671, 0.201807, 0.173104, 0.147659, 0.103230, 0.065159", \
            "0.606040, 0.533086, 0.493735, 0.463019, 0.436915, 0.414101, 0.393553, 0.374871, 0.342091, 0.313264, 0.287654, 0.242892, 0.204389", \
            "0.723010, 0.646745, 0.606158, 0.575011, 0.549199, 0.526563, 0.506081, 0.487555, 0.455037, 0.426101, 0.400587, 0.355708, 0.317286", \
            "0.915446, 0.831467, 0.786794, 0.753831, 0.727564, 0.704781, 0.684794, 0.666522, 0.634306, 0.606284, 0.581048, 0.536804, 0.498427" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_14x14) {
          index_1 ("0.018600, 0.096300, 0.135150, 0.174000, 0.232350, 0.290700, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          index_2 ("0.018600, 0.096300, 0.135150, 0.174000, 0.232350, 0.290700, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          values ( \
            "-0.022353, 0.003240, 0.012536, 0.017332, 0.019745, 0.020426, 0.022238, 0.026311, 0.031143, 0.040797, 0.050549, 0.069125, 0.086157, 0.101871", \
            "-0.050365, -0.026176, -0.017051, -0.012426, -0.009618, -0.008954, -0.006735, -0.002843, 0.002132, 0.011906, 0.022102, 0.040873, 0.057593, 0.072931", \
            "-0.062683, -0.038998, -0.029785, -0.025131, -0.023414, -0.023162, -0.021456, -0.017448, -0.012406, -0.002859, 0.007242, 0.026315, 0.043050, 0.058759", \
            "-0.075000, -0.051600, -0.042214, -0.037684, -0.034774, -0.035010, -0.035307, -0.031764, -0.026732, -0.017331, -0.007097, 0.011912, 0.028664, 0.044211", \
            "-0.089032, -0.066583, -0.058114, -0.053985, -0.051804, -0.051016, -0.053198, -0.051500, -0.047044, -0.037791, -0.027940, -0.009176, 0.007591, 0.023460", \
            "-0.101306, -0.079373, -0.071051, -0.067500, -0.064901, -0.066420, -0.068869, -0.069063, -0.065801, -0.057329, -0.047534, -0.028797, -0.011875, 0.003718", \
            "-0.121899, -0.101769, -0.094127, -0.090561, -0.088248, -0.089475, -0.094824, -0.098755, -0.098272, -0.091214, -0.082068, -0.064081, -0.047345, -0.032157", \
            "-0.138739, -0.119839, -0.112419, -0.109779, -0.107768, -0.109640, -0.115533, -0.121684, -0.123209, -0.119074, -0.111428, -0.093991, -0.077882, -0.062697", \
            "-0.153072, -0.134167, -0.127824, -0.125724, -0.124663, -0.126655, -0.133440, -0.141362, -0.146019, -0.143386, -0.136521, -0.120245, -0.104304, -0.089550", \
            "-0.175980, -0.159681, -0.153552, -0.152196, -0.152624, -0.155418, -0.163161, -0.173049, -0.181214, -0.185384, -0.180545, -0.165836, -0.150737, -0.136067", \
            "-0.194413, -0.179489, -0.174046, -0.173494, -0.175016, -0.178423, -0.187462, -0.198556, -0.209758, -0.219910, -0.217806, -0.204937, -0.190468, -0.176212", \
            "-0.222102, -0.209811, -0.205553, -0.206988, -0.209984, -0.215138, -0.225983, -0.238537, -0.251613, -0.272148, -0.277184, -0.269398, -0.256710, -0.242967", \
            "-0.241260, -0.231533, -0.228582, -0.231557, -0.236721, -0.243113, -0.256163, -0.269374, -0.283251, -0.308658, -0.322682, -0.321630, -0.310643, -0.298658", \
            "-0.254966, -0.248038, -0.246338, -0.250410, -0.257400, -0.265231, -0.279741, -0.294434, -0.308707, -0.337194, -0.356816, -0.364714, -0.356699, -0.345592" \
          );
        }
        fall_constraint (constraint_11x11) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          values ( \
            "-0.013882, 0.015396, 0.042308, 0.074602, 0.100721, 0.142073, 0.174488, 0.201735, 0.246750, 0.284129, 0.316911", \
            "-0.048437, -0.018255, 0.008392, 0.040295, 0.066675, 0.108236, 0.140632, 0.167838, 0.213052, 0.250336, 0.283203", \
            "-0.079540, -0.050407, -0.024111, 0.007678, 0.033668, 0.074994, 0.107705, 0.135061, 0.180337, 0.217628, 0.250327", \
            "-0.114186, -0.089448, -0.065980, -0.036019, -0.011213, 0.029481, 0.062143, 0.089501, 0.134911, 0.172384, 0.205191", \
            "-0.137733, -0.117160, -0.098658, -0.071233, -0.047464, -0.008192, 0.023368, 0.050427, 0.095300, 0.132492, 0.165237", \
            "-0.156505, -0.137950, -0.124723, -0.100855, -0.078595, -0.040953, -0.010424, 0.016173, 0.060445, 0.097103, 0.129493", \
            "-0.171634, -0.155083, -0.145544, -0.126432, -0.105697, -0.069713, -0.040217, -0.014845, 0.029024, 0.065480, 0.097736", \
            "-0.197191, -0.183781, -0.177728, -0.167393, -0.151510, -0.119957, -0.092800, -0.068432, -0.026511, 0.008725, 0.040173", \
            "-0.218347, -0.206821, -0.203459, -0.199346, -0.188938, -0.162128, -0.137246, -0.114701, -0.075108, -0.041230, -0.010308", \
            "-0.250980, -0.243558, -0.243704, -0.247000, -0.246070, -0.230925, -0.211926, -0.192554, -0.157773, -0.126541, -0.097542", \
            "-0.295036, -0.295040, -0.300908, -0.313457, -0.323888, -0.330868, -0.324012, -0.312463, -0.287134, -0.262091, -0.237068" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * RESET_B * !Q * Q_N)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.006448, 0.006344, 0.006340, 0.006335, 0.006428, 0.006732, 0.007511");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.008193, 0.008098, 0.008045, 0.008033, 0.008121, 0.008449, 0.009254");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.003644;
      rise_capacitance : 0.003644;
      fall_capacitance : 0.003645;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_7x7) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          index_2 ("0.018600, 0.174000, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          values ( \
            "0.248164, 0.188416, 0.148940, 0.125266, 0.090455, 0.062517, 0.017133", \
            "0.279817, 0.219711, 0.180211, 0.156565, 0.121937, 0.093929, 0.048262", \
            "0.309889, 0.249980, 0.210230, 0.186480, 0.151412, 0.123193, 0.077580", \
            "0.395995, 0.336033, 0.295397, 0.270440, 0.234330, 0.205909, 0.160195", \
            "0.474700, 0.414556, 0.371366, 0.344676, 0.306401, 0.277004, 0.230082", \
            "0.716361, 0.653339, 0.602515, 0.570038, 0.524803, 0.491250, 0.439675", \
            "0.904350, 0.839084, 0.783168, 0.746900, 0.696026, 0.659268, 0.603788" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_8x8) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          values ( \
            "-0.172250, -0.145476, -0.129750, -0.099890, -0.079750, -0.049506, -0.026000, 0.011250", \
            "-0.203875, -0.177074, -0.161479, -0.131187, -0.111046, -0.080751, -0.057134, -0.019875", \
            "-0.234000, -0.207125, -0.191250, -0.160875, -0.140500, -0.109959, -0.086334, -0.049000", \
            "-0.320250, -0.292625, -0.276250, -0.244313, -0.223125, -0.192052, -0.168137, -0.130549", \
            "-0.393500, -0.365625, -0.348250, -0.314750, -0.292750, -0.260938, -0.236625, -0.199000", \
            "-0.511687, -0.483050, -0.464313, -0.428498, -0.404750, -0.371243, -0.345985, -0.307938", \
            "-0.608875, -0.579976, -0.559875, -0.522745, -0.497750, -0.462798, -0.436845, -0.397375", \
            "-0.769250, -0.740375, -0.719500, -0.680375, -0.654750, -0.618000, -0.590750, -0.549750" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_9) {
          index_1 ("0.018600, 0.057450, 0.096300, 0.174000, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          values ("0.161460, 0.170317, 0.190081, 0.250494, 0.395795, 0.503245, 0.664151, 0.786931, 0.972836");
        }
      }
      internal_power () {
        when : "(!CLK * !D * !Q * Q_N)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.001938, -0.001991, -0.001969, -0.001952, -0.001945, -0.001941, -0.001935");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.001972, 0.001981, 0.001941, 0.001952, 0.001944, 0.001941, 0.001939");
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_9x10) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.003800, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.278730, 0.288454, 0.299271, 0.322368, 0.370158, 0.437263, 0.548390, 0.734576, 1.045000, 1.562460", \
            "0.313752, 0.323509, 0.334337, 0.357436, 0.405222, 0.472323, 0.583448, 0.769626, 1.080020, 1.597480", \
            "0.347097, 0.356848, 0.367692, 0.390794, 0.438565, 0.505697, 0.616886, 0.803069, 1.113430, 1.630820", \
            "0.401572, 0.411343, 0.422186, 0.445290, 0.493103, 0.560195, 0.671381, 0.857719, 1.168090, 1.685420", \
            "0.481553, 0.491324, 0.502165, 0.525261, 0.573005, 0.640123, 0.751257, 0.937690, 1.248040, 1.765390", \
            "0.543333, 0.553143, 0.563956, 0.587042, 0.634792, 0.701876, 0.812992, 0.999353, 1.309700, 1.827100", \
            "0.595204, 0.605000, 0.615804, 0.638864, 0.686587, 0.753657, 0.864827, 1.051010, 1.361520, 1.878830", \
            "0.681589, 0.691264, 0.702010, 0.724971, 0.772592, 0.839642, 0.950778, 1.137060, 1.447500, 1.964860", \
            "0.753348, 0.762834, 0.773454, 0.796272, 0.843811, 0.910820, 1.021900, 1.208290, 1.518650, 2.035970" \
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.003800, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.029825, 0.042947, 0.057888, 0.090551, 0.158671, 0.254554, 0.413546, 0.680151, 1.124780, 1.865940", \
            "0.030124, 0.043072, 0.058003, 0.090671, 0.158816, 0.254713, 0.413768, 0.680290, 1.124850, 1.865980", \
            "0.030131, 0.043090, 0.057991, 0.090657, 0.158781, 0.254767, 0.413932, 0.680560, 1.125010, 1.866090", \
            "0.030052, 0.043079, 0.057987, 0.090675, 0.158818, 0.254770, 0.413932, 0.680547, 1.125570, 1.866230", \
            "0.030194, 0.043138, 0.057970, 0.090669, 0.158777, 0.254736, 0.413763, 0.680679, 1.125470, 1.866300", \
            "0.030230, 0.043161, 0.058062, 0.090692, 0.158810, 0.254690, 0.413872, 0.680718, 1.125480, 1.866440", \
            "0.030202, 0.043231, 0.058110, 0.090712, 0.158829, 0.254779, 0.413768, 0.680805, 1.125560, 1.866360", \
            "0.030451, 0.043384, 0.058243, 0.090747, 0.158844, 0.254741, 0.413912, 0.680645, 1.125140, 1.866440", \
            "0.030861, 0.043738, 0.058425, 0.090874, 0.158872, 0.254794, 0.413781, 0.680794, 1.125490, 1.866360" \
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.003800, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.251182, 0.261991, 0.272634, 0.293557, 0.334878, 0.392126, 0.486662, 0.644800, 0.907402, 1.342200", \
            "0.286415, 0.297200, 0.307854, 0.328793, 0.370146, 0.427372, 0.521944, 0.680168, 0.943265, 1.379280", \
            "0.320018, 0.330857, 0.341494, 0.362430, 0.403808, 0.461085, 0.555648, 0.713900, 0.977278, 1.414230", \
            "0.373792, 0.384604, 0.395213, 0.416199, 0.457540, 0.514782, 0.609380, 0.767807, 1.031430, 1.469630", \
            "0.450337, 0.461147, 0.471796, 0.492734, 0.534054, 0.591335, 0.685917, 0.844352, 1.108070, 1.547380", \
            "0.507259, 0.518056, 0.528700, 0.549640, 0.591005, 0.648298, 0.742854, 0.901261, 1.165020, 1.604590", \
            "0.553489, 0.564284, 0.574923, 0.595867, 0.637245, 0.694470, 0.789082, 0.947459, 1.211260, 1.650920", \
            "0.627538, 0.638312, 0.648962, 0.669900, 0.711236, 0.768529, 0.863179, 1.021520, 1.285260, 1.724950", \
            "0.687054, 0.697820, 0.708430, 0.729362, 0.770717, 0.828017, 0.922584, 1.081020, 1.344740, 1.784420" \
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.003800, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.024505, 0.036539, 0.048912, 0.074933, 0.128797, 0.204975, 0.331631, 0.544147, 0.898556, 1.489300", \
            "0.024657, 0.036585, 0.048943, 0.075028, 0.128888, 0.205174, 0.331897, 0.544254, 0.898651, 1.489350", \
            "0.024664, 0.036533, 0.048930, 0.075032, 0.128953, 0.205114, 0.331994, 0.544595, 0.898816, 1.489460", \
            "0.024616, 0.036529, 0.048948, 0.075003, 0.128909, 0.205175, 0.331965, 0.544743, 0.899153, 1.489950", \
            "0.024677, 0.036535, 0.048983, 0.074983, 0.128929, 0.205163, 0.331940, 0.544743, 0.899198, 1.489900", \
            "0.024686, 0.036533, 0.048945, 0.075028, 0.128902, 0.205125, 0.331960, 0.544564, 0.899376, 1.489820", \
            "0.024678, 0.036532, 0.048989, 0.074974, 0.128916, 0.205169, 0.331979, 0.544685, 0.899168, 1.489970", \
            "0.024676, 0.036568, 0.048921, 0.074979, 0.128896, 0.205135, 0.331959, 0.544749, 0.899219, 1.489770", \
            "0.024659, 0.036513, 0.048947, 0.074996, 0.128918, 0.205139, 0.331980, 0.544750, 0.899204, 1.489920" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_7x10) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.003800, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.380332, 0.388903, 0.398679, 0.418885, 0.459745, 0.516821, 0.611244, 0.769252, 1.031630, 1.466100", \
            "0.415255, 0.423867, 0.433667, 0.453909, 0.494773, 0.551888, 0.646298, 0.804381, 1.066970, 1.501960", \
            "0.450131, 0.458728, 0.468538, 0.488751, 0.529648, 0.586764, 0.681225, 0.839317, 1.102120, 1.537620", \
            "0.509306, 0.517920, 0.527709, 0.547912, 0.588814, 0.645942, 0.740444, 0.898712, 1.161720, 1.597970", \
            "0.623872, 0.634630, 0.645220, 0.666179, 0.707529, 0.764969, 0.859774, 1.018300, 1.282110, 1.719980", \
            "0.805272, 0.815943, 0.826545, 0.847476, 0.888855, 0.946272, 1.041070, 1.199770, 1.463800, 1.903030", \
            "1.053230, 1.063770, 1.074350, 1.095240, 1.136580, 1.193940, 1.288790, 1.447590, 1.711750, 2.151800" \
          );
        }
        fall_transition (delay_7x10) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.003800, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.029062, 0.039837, 0.051398, 0.076564, 0.129777, 0.205598, 0.331978, 0.544283, 0.898590, 1.489310", \
            "0.029358, 0.039930, 0.051492, 0.076674, 0.129935, 0.205772, 0.332180, 0.544440, 0.898695, 1.489380", \
            "0.029373, 0.039902, 0.051506, 0.076673, 0.129935, 0.205759, 0.332315, 0.544794, 0.898932, 1.489540", \
            "0.029367, 0.039896, 0.051499, 0.076681, 0.129935, 0.205765, 0.332322, 0.544770, 0.899392, 1.489950", \
            "0.029304, 0.039913, 0.051511, 0.076686, 0.129939, 0.205784, 0.332318, 0.544817, 0.899323, 1.489930", \
            "0.029443, 0.039960, 0.051547, 0.076695, 0.129907, 0.205786, 0.332274, 0.544785, 0.899265, 1.489960", \
            "0.029557, 0.040059, 0.051613, 0.076734, 0.129930, 0.205785, 0.332323, 0.544858, 0.899411, 1.489950" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_9x10) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.003800, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.019914, 0.020099, 0.020241, 0.020422, 0.020570, 0.020572, 0.020357, 0.019754, 0.018523, 0.016286", \
            "0.019560, 0.019739, 0.019879, 0.020053, 0.020203, 0.020223, 0.020045, 0.019484, 0.018302, 0.016119", \
            "0.019425, 0.019596, 0.019736, 0.019909, 0.020059, 0.020093, 0.019946, 0.019436, 0.018293, 0.016156", \
            "0.019395, 0.019550, 0.019681, 0.019851, 0.020003, 0.020056, 0.019963, 0.019540, 0.018510, 0.016446", \
            "0.019546, 0.019691, 0.019810, 0.019969, 0.020117, 0.020187, 0.020165, 0.019897, 0.019074, 0.017222", \
            "0.019837, 0.019971, 0.020082, 0.020231, 0.020375, 0.020446, 0.020448, 0.020285, 0.019661, 0.018046", \
            "0.020186, 0.020307, 0.020413, 0.020559, 0.020703, 0.020774, 0.020790, 0.020679, 0.020206, 0.018822", \
            "0.020989, 0.021091, 0.021186, 0.021318, 0.021452, 0.021532, 0.021555, 0.021492, 0.021194, 0.020204", \
            "0.021891, 0.021974, 0.022057, 0.022177, 0.022303, 0.022378, 0.022410, 0.022361, 0.022153, 0.021421" \
          );
        }
        fall_power (power_9x10) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.003800, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.020408, 0.020610, 0.020741, 0.020887, 0.021009, 0.021023, 0.020846, 0.020327, 0.019247, 0.017225", \
            "0.020086, 0.020297, 0.020426, 0.020573, 0.020698, 0.020730, 0.020589, 0.020103, 0.019076, 0.017169", \
            "0.020027, 0.020236, 0.020370, 0.020517, 0.020644, 0.020676, 0.020568, 0.020123, 0.019131, 0.017305", \
            "0.020117, 0.020324, 0.020453, 0.020607, 0.020725, 0.020772, 0.020698, 0.020336, 0.019418, 0.017660", \
            "0.020424, 0.020630, 0.020766, 0.020909, 0.021022, 0.021071, 0.021050, 0.020820, 0.020066, 0.018418", \
            "0.020799, 0.021007, 0.021137, 0.021281, 0.021396, 0.021444, 0.021434, 0.021285, 0.020705, 0.019219", \
            "0.021209, 0.021413, 0.021542, 0.021686, 0.021803, 0.021847, 0.021845, 0.021741, 0.021292, 0.020001", \
            "0.022083, 0.022284, 0.022411, 0.022555, 0.022664, 0.022708, 0.022709, 0.022641, 0.022353, 0.021411", \
            "0.022997, 0.023194, 0.023320, 0.023458, 0.023566, 0.023614, 0.023613, 0.023553, 0.023341, 0.022636" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_9x10) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.003800, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.193740, 0.216794, 0.235764, 0.268029, 0.322301, 0.391550, 0.503579, 0.690299, 1.001060, 1.518600", \
            "0.229007, 0.251971, 0.270928, 0.303181, 0.357505, 0.426770, 0.538807, 0.725511, 1.036260, 1.553840", \
            "0.262617, 0.285623, 0.304576, 0.336817, 0.391140, 0.460439, 0.572540, 0.759198, 1.069950, 1.587540", \
            "0.316372, 0.339383, 0.358297, 0.390574, 0.444842, 0.514103, 0.626266, 0.813123, 1.123770, 1.641390", \
            "0.392904, 0.415922, 0.434877, 0.467113, 0.521393, 0.590625, 0.702734, 0.889647, 1.200330, 1.717920", \
            "0.449821, 0.472820, 0.491780, 0.524022, 0.578319, 0.647619, 0.759749, 0.946535, 1.257200, 1.774910", \
            "0.496071, 0.519041, 0.537994, 0.570235, 0.624545, 0.693802, 0.805985, 0.992712, 1.303490, 1.821170", \
            "0.570202, 0.593077, 0.611996, 0.644214, 0.698518, 0.767820, 0.879871, 1.066810, 1.377520, 1.895200", \
            "0.629810, 0.652584, 0.671443, 0.703597, 0.757852, 0.827165, 0.939320, 1.126180, 1.436870, 1.954500" \
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.003800, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.039273, 0.059268, 0.076971, 0.109074, 0.171238, 0.261567, 0.417180, 0.682740, 1.127250, 1.868410", \
            "0.039699, 0.059338, 0.077049, 0.109181, 0.171399, 0.261731, 0.417343, 0.682861, 1.127320, 1.868460", \
            "0.039647, 0.059301, 0.076999, 0.109169, 0.171375, 0.261793, 0.417460, 0.683169, 1.127500, 1.868590", \
            "0.039614, 0.059280, 0.076981, 0.109123, 0.171397, 0.261755, 0.417525, 0.683336, 1.127970, 1.868750", \
            "0.039658, 0.059313, 0.077025, 0.109164, 0.171395, 0.261745, 0.417512, 0.683336, 1.128010, 1.868840", \
            "0.039617, 0.059331, 0.077058, 0.109242, 0.171467, 0.261772, 0.417443, 0.683297, 1.127640, 1.868900", \
            "0.039628, 0.059331, 0.077044, 0.109209, 0.171487, 0.261851, 0.417522, 0.683085, 1.128000, 1.868760", \
            "0.039471, 0.059272, 0.076994, 0.109166, 0.171494, 0.261905, 0.417505, 0.683272, 1.127760, 1.868920", \
            "0.039346, 0.059136, 0.076849, 0.109087, 0.171431, 0.261888, 0.417567, 0.683302, 1.127960, 1.868760" \
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.003800, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.212416, 0.240644, 0.263202, 0.299383, 0.354436, 0.418509, 0.516351, 0.675778, 0.940015, 1.379980", \
            "0.247454, 0.275628, 0.298178, 0.334353, 0.389444, 0.453593, 0.551432, 0.710826, 0.975044, 1.415010", \
            "0.280763, 0.308947, 0.331497, 0.367671, 0.422800, 0.486970, 0.584881, 0.744297, 1.008470, 1.448400", \
            "0.335323, 0.363400, 0.385896, 0.422065, 0.477210, 0.541401, 0.639338, 0.798820, 1.063090, 1.502980", \
            "0.415261, 0.443273, 0.465747, 0.501929, 0.557128, 0.621415, 0.719406, 0.878997, 1.143210, 1.583100", \
            "0.476952, 0.505004, 0.527429, 0.563610, 0.618844, 0.683141, 0.781170, 0.940722, 1.205010, 1.644980", \
            "0.528650, 0.556749, 0.579202, 0.615411, 0.670684, 0.735000, 0.833026, 0.992713, 1.256950, 1.696910", \
            "0.614097, 0.642694, 0.665345, 0.701716, 0.757102, 0.821479, 0.919548, 1.079270, 1.343550, 1.783510", \
            "0.684510, 0.713849, 0.736852, 0.773530, 0.829116, 0.893588, 0.991760, 1.151490, 1.415770, 1.855750" \
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.003800, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.049791, 0.070943, 0.087849, 0.114946, 0.161726, 0.228287, 0.345879, 0.552483, 0.904415, 1.494630", \
            "0.050405, 0.071063, 0.087938, 0.115084, 0.161953, 0.228577, 0.346178, 0.552598, 0.904467, 1.494670", \
            "0.050387, 0.071188, 0.087992, 0.115122, 0.161977, 0.228553, 0.346299, 0.552797, 0.904610, 1.494820", \
            "0.050279, 0.071157, 0.088061, 0.115217, 0.162037, 0.228568, 0.346304, 0.553057, 0.905188, 1.495240", \
            "0.050819, 0.071560, 0.088404, 0.115503, 0.162191, 0.228723, 0.346412, 0.553000, 0.904968, 1.495200", \
            "0.051314, 0.071900, 0.088674, 0.115734, 0.162379, 0.228738, 0.346319, 0.552961, 0.905067, 1.495230", \
            "0.051999, 0.072454, 0.089139, 0.116066, 0.162560, 0.228871, 0.346382, 0.552949, 0.905215, 1.495270", \
            "0.054370, 0.074429, 0.090700, 0.117093, 0.163104, 0.229181, 0.346532, 0.553122, 0.904925, 1.495130", \
            "0.057741, 0.077024, 0.092839, 0.118641, 0.163961, 0.229636, 0.346803, 0.553157, 0.905222, 1.495190" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (delay_7x10) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.003800, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.309075, 0.339878, 0.363903, 0.402467, 0.462286, 0.534575, 0.648086, 0.835375, 1.146430, 1.664170", \
            "0.344034, 0.374774, 0.398779, 0.437377, 0.497234, 0.569594, 0.683066, 0.870330, 1.181370, 1.699140", \
            "0.378905, 0.409632, 0.433666, 0.472223, 0.532114, 0.604476, 0.717982, 0.905295, 1.216310, 1.734120", \
            "0.443898, 0.468815, 0.492836, 0.531370, 0.591261, 0.663639, 0.777200, 0.964637, 1.275690, 1.793420", \
            "0.567253, 0.589709, 0.607920, 0.639061, 0.692126, 0.761248, 0.873456, 1.060620, 1.371580, 1.889430", \
            "0.748187, 0.770844, 0.789215, 0.820416, 0.873553, 0.942612, 1.054800, 1.242130, 1.553230, 2.071240", \
            "0.995018, 1.018350, 1.037050, 1.068510, 1.121750, 1.190800, 1.303180, 1.490450, 1.801520, 2.319760" \
          );
        }
        rise_transition (delay_7x10) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.003800, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.058021, 0.080400, 0.098572, 0.129264, 0.187476, 0.273491, 0.425384, 0.688395, 1.131930, 1.872910", \
            "0.058795, 0.080623, 0.098695, 0.129424, 0.187739, 0.273840, 0.425578, 0.688475, 1.132000, 1.872960", \
            "0.058787, 0.080644, 0.098681, 0.129421, 0.187737, 0.273761, 0.425640, 0.688776, 1.132180, 1.873050", \
            "0.058772, 0.080578, 0.098693, 0.129431, 0.187750, 0.273746, 0.425614, 0.688781, 1.132600, 1.873230", \
            "0.058899, 0.080770, 0.098796, 0.129515, 0.187813, 0.273897, 0.425631, 0.688700, 1.132360, 1.873360", \
            "0.059572, 0.081116, 0.099093, 0.129741, 0.187867, 0.273834, 0.425551, 0.688553, 1.132470, 1.873400", \
            "0.060559, 0.081956, 0.099798, 0.130270, 0.188215, 0.273975, 0.425669, 0.688638, 1.132410, 1.873200" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_9x10) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.003800, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.020408, 0.020610, 0.020741, 0.020887, 0.021009, 0.021023, 0.020846, 0.020327, 0.019247, 0.017225", \
            "0.020086, 0.020297, 0.020426, 0.020573, 0.020698, 0.020730, 0.020589, 0.020103, 0.019076, 0.017169", \
            "0.020027, 0.020236, 0.020370, 0.020517, 0.020644, 0.020676, 0.020568, 0.020123, 0.019131, 0.017305", \
            "0.020117, 0.020324, 0.020453, 0.020607, 0.020725, 0.020772, 0.020698, 0.020336, 0.019418, 0.017660", \
            "0.020424, 0.020630, 0.020766, 0.020909, 0.021022, 0.021071, 0.021050, 0.020820, 0.020066, 0.018418", \
            "0.020799, 0.021007, 0.021137, 0.021281, 0.021396, 0.021444, 0.021434, 0.021285, 0.020705, 0.019219", \
            "0.021209, 0.021413, 0.021542, 0.021686, 0.021803, 0.021847, 0.021845, 0.021741, 0.021292, 0.020001", \
            "0.022083, 0.022284, 0.022411, 0.022555, 0.022664, 0.022708, 0.022709, 0.022641, 0.022353, 0.021411", \
            "0.022997, 0.023194, 0.023320, 0.023458, 0.023566, 0.023614, 0.023613, 0.023553, 0.023341, 0.022636" \
          );
        }
        fall_power (power_9x10) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.003800, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.019914, 0.020099, 0.020241, 0.020422, 0.020570, 0.020572, 0.020357, 0.019754, 0.018523, 0.016286", \
            "0.019560, 0.019739, 0.019879, 0.020053, 0.020203, 0.020223, 0.020045, 0.019484, 0.018302, 0.016119", \
            "0.019425, 0.019596, 0.019736, 0.019909, 0.020059, 0.020093, 0.019946, 0.019436, 0.018293, 0.016156", \
            "0.019395, 0.019550, 0.019681, 0.019851, 0.020003, 0.020056, 0.019963, 0.019540, 0.018510, 0.016446", \
            "0.019546, 0.019691, 0.019810, 0.019969, 0.020117, 0.020187, 0.020165, 0.019897, 0.019074, 0.017222", \
            "0.019837, 0.019971, 0.020082, 0.020231, 0.020375, 0.020446, 0.020448, 0.020285, 0.019661, 0.018046", \
            "0.020186, 0.020307, 0.020413, 0.020559, 0.020703, 0.020774, 0.020790, 0.020679, 0.020206, 0.018822", \
            "0.020989, 0.021091, 0.021186, 0.021318, 0.021452, 0.021532, 0.021555, 0.021492, 0.021194, 0.020204", \
            "0.021891, 0.021974, 0.022057, 0.022177, 0.022303, 0.022378, 0.022410, 0.022361, 0.022153, 0.021421" \
          );
        }
      }
    }
  }
}
