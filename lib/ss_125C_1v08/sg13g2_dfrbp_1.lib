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
    cell_leakage_power : 2602.0280;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
      value : 2273.3136;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q&Q_N";
      value : 2308.7057;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q&Q_N";
      value : 2146.6477;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q&Q_N";
      value : 2182.0397;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q&Q_N";
      value : 2364.6359;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q&Q_N";
      value : 2999.9541;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q&Q_N";
      value : 2268.8148;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q&Q_N";
      value : 2766.7060;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q&!Q_N";
      value : 3143.7666;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q&!Q_N";
      value : 2901.8872;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q&!Q_N";
      value : 2865.3577;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q&!Q_N";
      value : 3002.5074;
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
      internal_power () {
        when : "(!D * RESET_B * Q * !Q_N)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.016568, 0.016283, 0.016249, 0.016330, 0.016661, 0.017554, 0.019642");
        }
      }
      internal_power () {
        when : "(D * RESET_B * !Q * Q_N)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.015891, 0.015572, 0.015478, 0.015511, 0.015756, 0.016534, 0.018522");
        }
      }
      internal_power () {
        when : "(D * RESET_B * Q * !Q_N)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.006087, 0.005781, 0.005675, 0.005752, 0.006063, 0.006932, 0.008975");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.009754, 0.009518, 0.009440, 0.009490, 0.009760, 0.010575, 0.012544");
        }
      }
      internal_power () {
        when : "(!D * !RESET_B * !Q * Q_N)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.006108, 0.005759, 0.005726, 0.005770, 0.006091, 0.006971, 0.009029");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.009844, 0.009606, 0.009505, 0.009579, 0.009849, 0.010672, 0.012654");
        }
      }
      internal_power () {
        when : "(D * !RESET_B * !Q * Q_N)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.006104, 0.005756, 0.005723, 0.005768, 0.006090, 0.006970, 0.009029");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.009843, 0.009602, 0.009505, 0.009577, 0.009856, 0.010672, 0.012654");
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
      internal_power () {
        when : "(!CLK * RESET_B * Q * !Q_N)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.006370, 0.006271, 0.006258, 0.006258, 0.006342, 0.006634, 0.007382");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.008176, 0.008070, 0.008024, 0.008013, 0.008100, 0.008416, 0.009199");
        }
      }
      internal_power () {
        when : "(CLK * RESET_B * !Q * Q_N)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000353, 0.000239, 0.000233, 0.000264, 0.000384, 0.000701, 0.001418");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.002284, 0.002159, 0.002157, 0.002180, 0.002297, 0.002604, 0.003307");
        }
      }
      internal_power () {
        when : "(CLK * RESET_B * Q * !Q_N)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000352, 0.000238, 0.000225, 0.000261, 0.000383, 0.000697, 0.001409");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.002283, 0.002161, 0.002151, 0.002183, 0.002295, 0.002602, 0.003304");
        }
      }
      internal_power () {
        when : "(!CLK * !RESET_B * !Q * Q_N)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.000624, -0.000645, -0.000626, -0.000628, -0.000622, -0.000617, -0.000612");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000919, 0.000920, 0.000929, 0.000923, 0.000925, 0.000928, 0.000932");
        }
      }
      internal_power () {
        when : "(CLK * !RESET_B * !Q * Q_N)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.000625, -0.000648, -0.000641, -0.000633, -0.000628, -0.000629, -0.000638");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.000912, 0.000915, 0.000916, 0.000921, 0.000918, 0.000917, 0.000912");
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
      internal_power () {
        when : "(!CLK * !D * Q * !Q_N)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
      internal_power () {
        when : "(!CLK * D * !Q * Q_N)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.005333, 0.005148, 0.005153, 0.005134, 0.005178, 0.005437, 0.006249");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.010609, 0.010404, 0.010349, 0.010279, 0.010297, 0.010616, 0.011541");
        }
      }
      internal_power () {
        when : "(!CLK * D * Q * !Q_N)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
      internal_power () {
        when : "(CLK * !D * !Q * Q_N)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.001948, -0.001999, -0.001974, -0.001958, -0.001949, -0.001950, -0.001954");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.001973, 0.001941, 0.001938, 0.001950, 0.001941, 0.001933, 0.001917");
        }
      }
      internal_power () {
        when : "(CLK * !D * Q * !Q_N)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
      internal_power () {
        when : "(CLK * D * !Q * Q_N)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.000893, -0.001028, -0.000997, -0.001003, -0.000967, -0.000778, -0.000213");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.004414, 0.004265, 0.004255, 0.004293, 0.004382, 0.004654, 0.005284");
        }
      }
      internal_power () {
        when : "(CLK * D * Q * !Q_N)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (scalar) {
          values ("0");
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
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_9x10) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.003800, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.278662, 0.288386, 0.299207, 0.322302, 0.370094, 0.437198, 0.548325, 0.734511, 1.044930, 1.562390", \
            "0.313693, 0.323434, 0.334264, 0.357362, 0.405142, 0.472256, 0.583367, 0.769548, 1.079930, 1.597380", \
            "0.347032, 0.356793, 0.367615, 0.390727, 0.438505, 0.505645, 0.616827, 0.803005, 1.113360, 1.630770", \
            "0.401517, 0.411301, 0.422130, 0.445235, 0.493056, 0.560150, 0.671335, 0.857673, 1.168050, 1.685370", \
            "0.481534, 0.491305, 0.502147, 0.525242, 0.572987, 0.640105, 0.751242, 0.937628, 1.248020, 1.765370", \
            "0.543332, 0.553141, 0.563955, 0.587041, 0.634791, 0.701875, 0.812991, 0.999352, 1.309700, 1.827100", \
            "0.595214, 0.605011, 0.615814, 0.638874, 0.686597, 0.753668, 0.864788, 1.051020, 1.361530, 1.878840", \
            "0.681613, 0.691288, 0.702034, 0.724996, 0.772616, 0.839666, 0.950802, 1.137080, 1.447530, 1.964880", \
            "0.753380, 0.762866, 0.773486, 0.796304, 0.843843, 0.910851, 1.021940, 1.208320, 1.518690, 2.036000" \
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.003800, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.029830, 0.042948, 0.057888, 0.090547, 0.158666, 0.254557, 0.413548, 0.680150, 1.124780, 1.865940", \
            "0.030116, 0.043099, 0.057984, 0.090671, 0.158816, 0.254769, 0.413742, 0.680282, 1.124850, 1.865980", \
            "0.030132, 0.043085, 0.058044, 0.090610, 0.158807, 0.254758, 0.413928, 0.680555, 1.124990, 1.866080", \
            "0.030041, 0.043092, 0.057991, 0.090675, 0.158818, 0.254770, 0.413932, 0.680547, 1.125570, 1.866230", \
            "0.030193, 0.043138, 0.057969, 0.090669, 0.158777, 0.254737, 0.413771, 0.680801, 1.125470, 1.866310", \
            "0.030229, 0.043161, 0.058062, 0.090691, 0.158810, 0.254690, 0.413873, 0.680714, 1.125480, 1.866440", \
            "0.030209, 0.043230, 0.058110, 0.090711, 0.158829, 0.254779, 0.413943, 0.680803, 1.125560, 1.866360", \
            "0.030452, 0.043385, 0.058243, 0.090750, 0.158844, 0.254742, 0.413912, 0.680646, 1.125140, 1.866440", \
            "0.030861, 0.043738, 0.058425, 0.090874, 0.158872, 0.254794, 0.413781, 0.680795, 1.125490, 1.866350" \
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.003800, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.251182, 0.261989, 0.272636, 0.293555, 0.334879, 0.392126, 0.486663, 0.644800, 0.907402, 1.342200", \
            "0.286394, 0.297220, 0.307849, 0.328791, 0.370139, 0.427373, 0.521936, 0.680167, 0.943255, 1.379280", \
            "0.320046, 0.330841, 0.341494, 0.362410, 0.403783, 0.461071, 0.555651, 0.713881, 0.977273, 1.414220", \
            "0.373786, 0.384603, 0.395229, 0.416161, 0.457540, 0.514783, 0.609388, 0.767797, 1.031430, 1.469630", \
            "0.450338, 0.461147, 0.471793, 0.492698, 0.534053, 0.591347, 0.685922, 0.844386, 1.108070, 1.547380", \
            "0.507258, 0.518067, 0.528700, 0.549640, 0.591005, 0.648297, 0.742854, 0.901259, 1.165020, 1.604560", \
            "0.553489, 0.564286, 0.574908, 0.595867, 0.637245, 0.694544, 0.789128, 0.947538, 1.211260, 1.650910", \
            "0.627538, 0.638313, 0.648961, 0.669900, 0.711237, 0.768529, 0.863179, 1.021520, 1.285260, 1.724950", \
            "0.687054, 0.697820, 0.708431, 0.729362, 0.770717, 0.828017, 0.922584, 1.080990, 1.344740, 1.784430" \
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.003800, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.024505, 0.036504, 0.048921, 0.074929, 0.128796, 0.204975, 0.331630, 0.544146, 0.898555, 1.489300", \
            "0.024666, 0.036549, 0.048953, 0.075019, 0.128910, 0.205172, 0.331889, 0.544262, 0.898648, 1.489360", \
            "0.024674, 0.036582, 0.048939, 0.075015, 0.128928, 0.205119, 0.331994, 0.544660, 0.898874, 1.489440", \
            "0.024611, 0.036529, 0.048950, 0.075007, 0.128909, 0.205175, 0.331963, 0.544740, 0.899304, 1.489950", \
            "0.024678, 0.036536, 0.048933, 0.074996, 0.128931, 0.205121, 0.331953, 0.544735, 0.899198, 1.489900", \
            "0.024685, 0.036570, 0.048944, 0.075028, 0.128902, 0.205125, 0.331960, 0.544587, 0.899374, 1.489780", \
            "0.024678, 0.036566, 0.048956, 0.074973, 0.128916, 0.205118, 0.331967, 0.544647, 0.899165, 1.489970", \
            "0.024676, 0.036569, 0.048920, 0.074979, 0.128896, 0.205135, 0.331959, 0.544749, 0.899219, 1.489770", \
            "0.024659, 0.036513, 0.048954, 0.074998, 0.128918, 0.205139, 0.331980, 0.544747, 0.899204, 1.489910" \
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
            "0.020037, 0.020231, 0.020384, 0.020584, 0.020771, 0.020828, 0.020703, 0.020253, 0.019275, 0.017461", \
            "0.019703, 0.019889, 0.020042, 0.020237, 0.020421, 0.020493, 0.020399, 0.019982, 0.019037, 0.017249", \
            "0.019586, 0.019766, 0.019914, 0.020104, 0.020289, 0.020374, 0.020306, 0.019931, 0.019014, 0.017254", \
            "0.019606, 0.019771, 0.019909, 0.020096, 0.020284, 0.020384, 0.020370, 0.020081, 0.019270, 0.017577", \
            "0.019864, 0.020018, 0.020145, 0.020321, 0.020503, 0.020621, 0.020679, 0.020542, 0.019942, 0.018459", \
            "0.020261, 0.020403, 0.020523, 0.020689, 0.020868, 0.020986, 0.021067, 0.021038, 0.020636, 0.019390", \
            "0.020716, 0.020846, 0.020959, 0.021122, 0.021301, 0.021421, 0.021517, 0.021538, 0.021286, 0.020271", \
            "0.021730, 0.021841, 0.021944, 0.022093, 0.022262, 0.022390, 0.022493, 0.022563, 0.022487, 0.021865", \
            "0.022844, 0.022935, 0.023027, 0.023164, 0.023325, 0.023448, 0.023559, 0.023644, 0.023658, 0.023295" \
          );
        }
        fall_power (power_9x10) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.003800, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.020536, 0.020749, 0.020886, 0.021055, 0.021218, 0.021282, 0.021201, 0.020829, 0.020005, 0.018403", \
            "0.020233, 0.020454, 0.020593, 0.020759, 0.020921, 0.021003, 0.020946, 0.020603, 0.019816, 0.018305", \
            "0.020195, 0.020414, 0.020553, 0.020720, 0.020880, 0.020964, 0.020933, 0.020625, 0.019858, 0.018410", \
            "0.020330, 0.020552, 0.020691, 0.020855, 0.021015, 0.021103, 0.021109, 0.020882, 0.020186, 0.018798", \
            "0.020747, 0.020964, 0.021104, 0.021268, 0.021416, 0.021511, 0.021566, 0.021470, 0.020937, 0.019660", \
            "0.021229, 0.021446, 0.021583, 0.021746, 0.021892, 0.021989, 0.022058, 0.022043, 0.021686, 0.020567", \
            "0.021744, 0.021956, 0.022094, 0.022255, 0.022407, 0.022497, 0.022572, 0.022605, 0.022375, 0.021455", \
            "0.022831, 0.023039, 0.023176, 0.023335, 0.023479, 0.023571, 0.023652, 0.023717, 0.023653, 0.023078", \
            "0.023953, 0.024160, 0.024293, 0.024452, 0.024593, 0.024687, 0.024769, 0.024837, 0.024851, 0.024516" \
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
      min_capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_9x10) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.003800, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.193740, 0.216792, 0.235764, 0.268030, 0.322301, 0.391550, 0.503581, 0.690300, 1.001060, 1.518600", \
            "0.228987, 0.251990, 0.270925, 0.303179, 0.357493, 0.426764, 0.538797, 0.725511, 1.036250, 1.553840", \
            "0.262629, 0.285617, 0.304576, 0.336807, 0.391135, 0.460423, 0.572541, 0.759218, 1.069930, 1.587530", \
            "0.316365, 0.339383, 0.358313, 0.390544, 0.444842, 0.514103, 0.626271, 0.813108, 1.123820, 1.641390", \
            "0.392905, 0.415922, 0.434872, 0.467082, 0.521392, 0.590652, 0.702764, 0.889661, 1.200330, 1.717920", \
            "0.449821, 0.472818, 0.491780, 0.524022, 0.578319, 0.647618, 0.759749, 0.946536, 1.257200, 1.774930", \
            "0.496071, 0.519032, 0.537983, 0.570235, 0.624545, 0.693851, 0.805937, 0.992851, 1.303490, 1.821180", \
            "0.570202, 0.593078, 0.611995, 0.644214, 0.698518, 0.767820, 0.879871, 1.066810, 1.377520, 1.895200", \
            "0.629810, 0.652584, 0.671443, 0.703598, 0.757852, 0.827165, 0.939320, 1.126150, 1.436870, 1.954510" \
          );
        }
        rise_transition (delay_9x10) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.003800, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.039273, 0.059241, 0.076956, 0.109073, 0.171236, 0.261566, 0.417181, 0.682740, 1.127250, 1.868410", \
            "0.039670, 0.059253, 0.077057, 0.109176, 0.171398, 0.261741, 0.417324, 0.682860, 1.127320, 1.868460", \
            "0.039501, 0.059317, 0.076998, 0.109145, 0.171369, 0.261793, 0.417460, 0.683114, 1.127470, 1.868580", \
            "0.039605, 0.059279, 0.076981, 0.109129, 0.171397, 0.261754, 0.417525, 0.683387, 1.128030, 1.868750", \
            "0.039648, 0.059313, 0.077047, 0.109200, 0.171393, 0.261804, 0.417511, 0.683363, 1.128010, 1.868840", \
            "0.039621, 0.059362, 0.077058, 0.109242, 0.171467, 0.261772, 0.417443, 0.683308, 1.127640, 1.868930", \
            "0.039628, 0.059356, 0.077054, 0.109209, 0.171488, 0.261880, 0.417503, 0.683113, 1.128000, 1.868800", \
            "0.039471, 0.059272, 0.076994, 0.109166, 0.171494, 0.261905, 0.417505, 0.683272, 1.127760, 1.868920", \
            "0.039346, 0.059136, 0.076852, 0.109088, 0.171431, 0.261888, 0.417567, 0.683255, 1.127960, 1.868750" \
          );
        }
        cell_fall (delay_9x10) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.003800, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.212354, 0.240579, 0.263136, 0.299312, 0.354365, 0.418437, 0.516279, 0.675705, 0.939942, 1.379910", \
            "0.247411, 0.275541, 0.298101, 0.334276, 0.389368, 0.453514, 0.551350, 0.710735, 0.974944, 1.414900", \
            "0.280709, 0.308893, 0.331427, 0.367612, 0.422724, 0.486898, 0.584789, 0.744229, 1.008410, 1.448330", \
            "0.335276, 0.363358, 0.385839, 0.422004, 0.477158, 0.541351, 0.639286, 0.798768, 1.063040, 1.502920", \
            "0.415245, 0.443255, 0.465728, 0.501909, 0.557106, 0.621393, 0.719383, 0.878974, 1.143180, 1.583070", \
            "0.476953, 0.505003, 0.527428, 0.563607, 0.618841, 0.683138, 0.781166, 0.940717, 1.205010, 1.644970", \
            "0.528662, 0.556759, 0.579213, 0.615421, 0.670693, 0.735009, 0.833067, 0.992722, 1.256960, 1.696920", \
            "0.614122, 0.642719, 0.665369, 0.701740, 0.757126, 0.821503, 0.919572, 1.079290, 1.343570, 1.783530", \
            "0.684542, 0.713880, 0.736884, 0.773562, 0.829148, 0.893619, 0.991791, 1.151520, 1.415800, 1.855780" \
          );
        }
        fall_transition (delay_9x10) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.003800, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.049763, 0.070936, 0.087830, 0.114938, 0.161725, 0.228287, 0.345879, 0.552482, 0.904414, 1.494630", \
            "0.050294, 0.071084, 0.087929, 0.115076, 0.161941, 0.228528, 0.346201, 0.552580, 0.904451, 1.494670", \
            "0.050362, 0.071169, 0.088013, 0.115127, 0.161967, 0.228579, 0.346243, 0.552803, 0.904625, 1.494820", \
            "0.050272, 0.071187, 0.088047, 0.115210, 0.162033, 0.228566, 0.346303, 0.553057, 0.905189, 1.495240", \
            "0.050819, 0.071553, 0.088396, 0.115498, 0.162188, 0.228721, 0.346410, 0.552901, 0.904974, 1.495200", \
            "0.051309, 0.071897, 0.088670, 0.115731, 0.162377, 0.228737, 0.346319, 0.552964, 0.905068, 1.495230", \
            "0.052000, 0.072452, 0.089137, 0.116065, 0.162559, 0.228870, 0.346437, 0.552946, 0.905213, 1.495270", \
            "0.054367, 0.074428, 0.090698, 0.117090, 0.163104, 0.229181, 0.346533, 0.553121, 0.904941, 1.495120", \
            "0.057739, 0.077023, 0.092838, 0.118641, 0.163961, 0.229636, 0.346803, 0.553156, 0.905222, 1.495200" \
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
            "0.020536, 0.020749, 0.020886, 0.021055, 0.021218, 0.021282, 0.021201, 0.020829, 0.020005, 0.018403", \
            "0.020233, 0.020454, 0.020593, 0.020759, 0.020921, 0.021003, 0.020946, 0.020603, 0.019816, 0.018305", \
            "0.020195, 0.020414, 0.020553, 0.020720, 0.020880, 0.020964, 0.020933, 0.020625, 0.019858, 0.018410", \
            "0.020330, 0.020552, 0.020691, 0.020855, 0.021015, 0.021103, 0.021109, 0.020882, 0.020186, 0.018798", \
            "0.020747, 0.020964, 0.021104, 0.021268, 0.021416, 0.021511, 0.021566, 0.021470, 0.020937, 0.019660", \
            "0.021229, 0.021446, 0.021583, 0.021746, 0.021892, 0.021989, 0.022058, 0.022043, 0.021686, 0.020567", \
            "0.021744, 0.021956, 0.022094, 0.022255, 0.022407, 0.022497, 0.022572, 0.022605, 0.022375, 0.021455", \
            "0.022831, 0.023039, 0.023176, 0.023335, 0.023479, 0.023571, 0.023652, 0.023717, 0.023653, 0.023078", \
            "0.023953, 0.024160, 0.024293, 0.024452, 0.024593, 0.024687, 0.024769, 0.024837, 0.024851, 0.024516" \
          );
        }
        fall_power (power_9x10) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.003800, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.020037, 0.020231, 0.020384, 0.020584, 0.020771, 0.020828, 0.020703, 0.020253, 0.019275, 0.017461", \
            "0.019703, 0.019889, 0.020042, 0.020237, 0.020421, 0.020493, 0.020399, 0.019982, 0.019037, 0.017249", \
            "0.019586, 0.019766, 0.019914, 0.020104, 0.020289, 0.020374, 0.020306, 0.019931, 0.019014, 0.017254", \
            "0.019606, 0.019771, 0.019909, 0.020096, 0.020284, 0.020384, 0.020370, 0.020081, 0.019270, 0.017577", \
            "0.019864, 0.020018, 0.020145, 0.020321, 0.020503, 0.020621, 0.020679, 0.020542, 0.019942, 0.018459", \
            "0.020261, 0.020403, 0.020523, 0.020689, 0.020868, 0.020986, 0.021067, 0.021038, 0.020636, 0.019390", \
            "0.020716, 0.020846, 0.020959, 0.021122, 0.021301, 0.021421, 0.021517, 0.021538, 0.021286, 0.020271", \
            "0.021730, 0.021841, 0.021944, 0.022093, 0.022262, 0.022390, 0.022493, 0.022563, 0.022487, 0.021865", \
            "0.022844, 0.022935, 0.023027, 0.023164, 0.023325, 0.023448, 0.023559, 0.023644, 0.023658, 0.023295" \
          );
        }
      }
    }
  }
}
