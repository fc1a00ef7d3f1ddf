library (sg13g2_lgcp_1_ss_125C_1v08) {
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
  lu_table_template (constraint_7x6) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_10x12) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_13x13) {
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
    cell_leakage_power : 1750.3976;
    leakage_power () {
      when : "!CLK&!GATE&!GCLK";
      value : 1598.2272;
    }
    leakage_power () {
      when : "!CLK&GATE&!GCLK";
      value : 1847.9247;
    }
    leakage_power () {
      when : "CLK&!GATE&!GCLK";
      value : 1640.9807;
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 1914.4579;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      clock_gate_clock_pin : true;
      max_transition : 2.5074;
      capacitance : 0.005273;
      rise_capacitance : 0.005313;
      fall_capacitance : 0.005232;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_7) {
          index_1 ("0.018600, 0.174000, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          values ("0.105500, 0.219244, 0.335720, 0.413716, 0.522648, 0.604325, 0.734380");
        }
        fall_constraint (pulse_7) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          values ("0.193332, 0.197323, 0.233360, 0.336524, 0.412763, 0.619662, 0.761605");
        }
      }
      internal_power () {
        when : "(!GATE * !int_GATE)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.002604, 0.002253, 0.002280, 0.002323, 0.002615, 0.003390, 0.005176");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.009438, 0.009221, 0.009152, 0.009203, 0.009460, 0.010195, 0.011926");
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
          values ("0.016058, 0.015710, 0.015642, 0.015624, 0.015896, 0.016649, 0.018542");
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
      capacitance : 0.002925;
      rise_capacitance : 0.002988;
      fall_capacitance : 0.002862;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_6x7) {
          index_1 ("0.018600, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          values ( \
            "0.163904, 0.131334, 0.114294, 0.108309, 0.115173, 0.153547, 0.182151", \
            "0.224186, 0.191556, 0.173873, 0.165280, 0.171099, 0.207994, 0.236495", \
            "0.303086, 0.271017, 0.251889, 0.238450, 0.241611, 0.274548, 0.300232", \
            "0.365986, 0.333478, 0.312904, 0.296120, 0.298503, 0.328684, 0.352915", \
            "0.540905, 0.507887, 0.483944, 0.460330, 0.458604, 0.485003, 0.506166", \
            "0.665780, 0.631926, 0.605984, 0.577137, 0.574165, 0.597848, 0.619084" \
          );
        }
        fall_constraint (constraint_10x12) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.640800, 0.874125, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          values ( \
            "0.077156, 0.047251, 0.022192, -0.007597, -0.032309, -0.053033, -0.070623, -0.099555, -0.122853, -0.160049, -0.188993, -0.213405", \
            "0.107985, 0.077795, 0.052877, 0.023195, -0.000887, -0.021313, -0.038739, -0.067970, -0.091831, -0.129805, -0.159882, -0.185069", \
            "0.134976, 0.104925, 0.079881, 0.050521, 0.026344, 0.005994, -0.011356, -0.041005, -0.065097, -0.104207, -0.135404, -0.161686", \
            "0.171740, 0.141410, 0.116687, 0.087425, 0.063670, 0.043165, 0.025524, -0.004308, -0.028595, -0.068641, -0.101646, -0.130045", \
            "0.202877, 0.172319, 0.147680, 0.118396, 0.094596, 0.074241, 0.056533, 0.026767, 0.001500, -0.038973, -0.073133, -0.102019", \
            "0.252021, 0.221543, 0.196822, 0.168509, 0.144651, 0.124488, 0.106790, 0.076736, 0.051468, 0.009249, -0.025787, -0.056323", \
            "0.290621, 0.259916, 0.235609, 0.207125, 0.184058, 0.163912, 0.146173, 0.115935, 0.090578, 0.048023, 0.012364, -0.019301", \
            "0.322399, 0.291672, 0.267462, 0.239117, 0.216157, 0.196245, 0.178603, 0.148285, 0.123097, 0.080298, 0.043885, 0.011546", \
            "0.372896, 0.341895, 0.317979, 0.290223, 0.267173, 0.247584, 0.230227, 0.199826, 0.174301, 0.131281, 0.094472, 0.061332", \
            "0.450250, 0.416148, 0.391919, 0.363631, 0.341621, 0.321832, 0.304415, 0.274173, 0.248353, 0.204575, 0.167101, 0.133505" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_7x6) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.640800, 1.574100, 2.507400");
          values ( \
            "-0.085750, -0.068412, -0.062750, -0.049750, -0.044607, -0.048000", \
            "-0.116832, -0.098392, -0.092110, -0.078860, -0.073669, -0.076707", \
            "-0.146000, -0.127214, -0.119250, -0.102750, -0.097048, -0.100000", \
            "-0.223250, -0.200920, -0.189250, -0.162994, -0.153533, -0.155732", \
            "-0.282000, -0.257625, -0.244250, -0.211250, -0.195625, -0.196500", \
            "-0.442125, -0.414521, -0.397750, -0.353875, -0.327375, -0.320375", \
            "-0.554750, -0.526250, -0.508250, -0.460500, -0.430375, -0.421750" \
          );
        }
        fall_constraint (constraint_13x13) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.340775, 1.574100, 2.040750, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.340775, 1.574100, 2.040750, 2.507400");
          values ( \
            "-0.049756, -0.022631, 0.005494, 0.038264, 0.063533, 0.083895, 0.101244, 0.129016, 0.151132, 0.169938, 0.186244, 0.213244, 0.235744", \
            "-0.080089, -0.053127, -0.025394, 0.006794, 0.031981, 0.052780, 0.070335, 0.098791, 0.121887, 0.141024, 0.157750, 0.185366, 0.207981", \
            "-0.106532, -0.079907, -0.052782, -0.020470, 0.004843, 0.025905, 0.043968, 0.073545, 0.097711, 0.117564, 0.135078, 0.163846, 0.187218", \
            "-0.140790, -0.114669, -0.090600, -0.057665, -0.031681, -0.010046, 0.008590, 0.039477, 0.064864, 0.086183, 0.104406, 0.134905, 0.159847", \
            "-0.167482, -0.142617, -0.119513, -0.088893, -0.062206, -0.039978, -0.020787, 0.010818, 0.036924, 0.058933, 0.078135, 0.110039, 0.135917", \
            "-0.189820, -0.165920, -0.143685, -0.115838, -0.088815, -0.066208, -0.046516, -0.014162, 0.012691, 0.035185, 0.054680, 0.087711, 0.114732", \
            "-0.208647, -0.185891, -0.164542, -0.137451, -0.112296, -0.089256, -0.069542, -0.036417, -0.009292, 0.014083, 0.033958, 0.067865, 0.095458", \
            "-0.238467, -0.218116, -0.198957, -0.173545, -0.150917, -0.129376, -0.108966, -0.074829, -0.046793, -0.022837, -0.002071, 0.032637, 0.061989", \
            "-0.261354, -0.243570, -0.226260, -0.202244, -0.180876, -0.161356, -0.142226, -0.107450, -0.078915, -0.054208, -0.033100, 0.002910, 0.033613", \
            "-0.279904, -0.264427, -0.248874, -0.226208, -0.205605, -0.187019, -0.169487, -0.135834, -0.106943, -0.082143, -0.060315, -0.023470, 0.008907", \
            "-0.295248, -0.282098, -0.268135, -0.246981, -0.227031, -0.208824, -0.191617, -0.161022, -0.131899, -0.106798, -0.084658, -0.046850, -0.013118", \
            "-0.320654, -0.311080, -0.300331, -0.281430, -0.262674, -0.245040, -0.228701, -0.199064, -0.172135, -0.147780, -0.125558, -0.085905, -0.051534", \
            "-0.341312, -0.334802, -0.326553, -0.309946, -0.292268, -0.275536, -0.259476, -0.230417, -0.203870, -0.179899, -0.157596, -0.118238, -0.083726" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.006402, 0.006213, 0.006192, 0.006117, 0.006163, 0.006514, 0.007695");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.010659, 0.010558, 0.010533, 0.010490, 0.010544, 0.010912, 0.012119");
        }
      }
      internal_power () {
        when : "(CLK * !GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.001466, -0.001491, -0.001524, -0.001519, -0.001522, -0.001531, -0.001547");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.001480, 0.001518, 0.001509, 0.001508, 0.001510, 0.001512, 0.001508");
        }
      }
      internal_power () {
        when : "(CLK * GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.001400, -0.001476, -0.001514, -0.001513, -0.001519, -0.001526, -0.001543");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.001460, 0.001484, 0.001508, 0.001507, 0.001510, 0.001511, 0.001509");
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
            "0.112774, 0.144344, 0.170642, 0.220328, 0.288181, 0.399774, 0.586267, 0.896883, 1.414460", \
            "0.143628, 0.175017, 0.201293, 0.251030, 0.318934, 0.430549, 0.617061, 0.927669, 1.445240", \
            "0.172173, 0.203525, 0.229782, 0.279511, 0.347524, 0.459248, 0.645818, 0.956423, 1.473990", \
            "0.198078, 0.230285, 0.256627, 0.306414, 0.374404, 0.486332, 0.672923, 0.983525, 1.501040", \
            "0.220568, 0.253965, 0.280764, 0.330690, 0.398695, 0.510576, 0.697295, 1.007880, 1.525390", \
            "0.258833, 0.294487, 0.321938, 0.372463, 0.440699, 0.552485, 0.739196, 1.049830, 1.567320", \
            "0.290632, 0.328724, 0.356947, 0.407760, 0.476207, 0.588192, 0.774735, 1.085330, 1.602910", \
            "0.341898, 0.384791, 0.414742, 0.466564, 0.535037, 0.647169, 0.834028, 1.144490, 1.661910", \
            "0.383102, 0.430598, 0.462545, 0.515672, 0.584405, 0.696379, 0.883301, 1.193960, 1.711170", \
            "0.449366, 0.504809, 0.540881, 0.597334, 0.667045, 0.778983, 0.965755, 1.276420, 1.793910", \
            "0.503878, 0.565799, 0.605766, 0.666044, 0.737393, 0.849658, 1.036450, 1.346880, 1.864500" \
          );
        }
        rise_transition (delay_11x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.029593, 0.061494, 0.094287, 0.161818, 0.257421, 0.416481, 0.683223, 1.127900, 1.869070", \
            "0.029789, 0.061671, 0.094425, 0.162098, 0.257711, 0.416706, 0.683366, 1.127980, 1.869110", \
            "0.030156, 0.061877, 0.094509, 0.162066, 0.257954, 0.417185, 0.683580, 1.128150, 1.869240", \
            "0.032605, 0.063091, 0.095250, 0.162368, 0.257814, 0.417680, 0.684196, 1.128350, 1.869380", \
            "0.035069, 0.065224, 0.096766, 0.163123, 0.258129, 0.417668, 0.684272, 1.128660, 1.869340", \
            "0.040010, 0.069161, 0.099946, 0.165057, 0.259553, 0.417769, 0.684649, 1.128750, 1.869540", \
            "0.044849, 0.073438, 0.103135, 0.167190, 0.260586, 0.418551, 0.685072, 1.128490, 1.869450", \
            "0.054340, 0.082342, 0.110152, 0.171408, 0.263284, 0.420188, 0.686090, 1.129170, 1.869510", \
            "0.062917, 0.091184, 0.117723, 0.176201, 0.265804, 0.421958, 0.687010, 1.130300, 1.870130", \
            "0.077554, 0.107963, 0.133241, 0.187486, 0.272889, 0.425479, 0.689246, 1.131560, 1.871190", \
            "0.089880, 0.123088, 0.148210, 0.199528, 0.280896, 0.429996, 0.691560, 1.133410, 1.872460" \
          );
        }
        cell_fall (delay_11x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.090340, 0.117684, 0.140199, 0.182642, 0.240432, 0.335022, 0.491913, 0.751372, 1.181640", \
            "0.124860, 0.151955, 0.174522, 0.217080, 0.274991, 0.369892, 0.527373, 0.787708, 1.218870", \
            "0.158624, 0.185833, 0.208460, 0.251114, 0.309168, 0.404299, 0.562178, 0.823286, 1.255310", \
            "0.187690, 0.215991, 0.238797, 0.281514, 0.339562, 0.434847, 0.593126, 0.854744, 1.287580", \
            "0.212083, 0.241585, 0.264845, 0.307802, 0.365852, 0.461118, 0.619539, 0.881784, 1.315330", \
            "0.252449, 0.284294, 0.308202, 0.351592, 0.410051, 0.505282, 0.663868, 0.926796, 1.361710", \
            "0.285388, 0.319537, 0.344201, 0.387981, 0.446325, 0.541931, 0.700656, 0.963877, 1.399950", \
            "0.337950, 0.376370, 0.402645, 0.447351, 0.505861, 0.601305, 0.760517, 1.024220, 1.461720", \
            "0.379666, 0.421923, 0.449847, 0.495716, 0.554446, 0.649840, 0.808844, 1.073170, 1.511560", \
            "0.444761, 0.493551, 0.524731, 0.573388, 0.632988, 0.728236, 0.887113, 1.151270, 1.591110", \
            "0.495636, 0.549698, 0.583859, 0.635468, 0.696379, 0.791949, 0.950694, 1.214740, 1.654610" \
          );
        }
        fall_transition (delay_11x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.024305, 0.050280, 0.076619, 0.130567, 0.206776, 0.333515, 0.546082, 0.900485, 1.491210", \
            "0.024482, 0.050425, 0.076777, 0.130682, 0.207001, 0.333688, 0.546222, 0.900556, 1.491270", \
            "0.025507, 0.050865, 0.077035, 0.130826, 0.207038, 0.333844, 0.546582, 0.900764, 1.491390", \
            "0.028813, 0.052838, 0.078173, 0.131290, 0.207175, 0.333988, 0.546560, 0.901080, 1.491630", \
            "0.031964, 0.055299, 0.080052, 0.132380, 0.207685, 0.334079, 0.546736, 0.901284, 1.491730", \
            "0.037842, 0.059961, 0.083738, 0.134970, 0.209351, 0.335002, 0.547093, 0.901312, 1.491910", \
            "0.043306, 0.064644, 0.087359, 0.137262, 0.211134, 0.336145, 0.547797, 0.901645, 1.491980", \
            "0.052917, 0.073698, 0.094859, 0.142093, 0.214059, 0.338371, 0.549413, 0.902972, 1.492370", \
            "0.061479, 0.082397, 0.102306, 0.147268, 0.217305, 0.340098, 0.551005, 0.904074, 1.493350", \
            "0.076072, 0.097874, 0.116589, 0.158089, 0.224383, 0.344259, 0.553465, 0.906401, 1.495010", \
            "0.088314, 0.111459, 0.129994, 0.169012, 0.232204, 0.349005, 0.556173, 0.908296, 1.496910" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_11x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.008923, 0.009129, 0.009229, 0.009315, 0.009344, 0.009273, 0.008946, 0.008117, 0.006438", \
            "0.008504, 0.008694, 0.008784, 0.008863, 0.008916, 0.008874, 0.008587, 0.007801, 0.006162", \
            "0.008384, 0.008551, 0.008636, 0.008720, 0.008763, 0.008754, 0.008514, 0.007777, 0.006183", \
            "0.008366, 0.008515, 0.008595, 0.008677, 0.008728, 0.008702, 0.008527, 0.007845, 0.006298", \
            "0.008402, 0.008529, 0.008605, 0.008685, 0.008742, 0.008740, 0.008584, 0.007957, 0.006463", \
            "0.008544, 0.008647, 0.008713, 0.008786, 0.008845, 0.008869, 0.008776, 0.008249, 0.006865", \
            "0.008752, 0.008837, 0.008895, 0.008966, 0.009011, 0.009047, 0.009005, 0.008577, 0.007311", \
            "0.009285, 0.009329, 0.009371, 0.009434, 0.009495, 0.009523, 0.009535, 0.009280, 0.008247", \
            "0.009913, 0.009921, 0.009950, 0.010002, 0.010053, 0.010112, 0.010134, 0.009999, 0.009181", \
            "0.011356, 0.011301, 0.011312, 0.011340, 0.011378, 0.011430, 0.011524, 0.011482, 0.011010", \
            "0.012936, 0.012826, 0.012820, 0.012832, 0.012854, 0.012882, 0.012988, 0.013028, 0.012768" \
          );
        }
        fall_power (power_11x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.013993, 0.014241, 0.014329, 0.014398, 0.014448, 0.014498, 0.014561, 0.014646, 0.014715", \
            "0.013573, 0.013783, 0.013876, 0.013965, 0.014023, 0.014107, 0.014250, 0.014437, 0.014618", \
            "0.013477, 0.013656, 0.013745, 0.013844, 0.013915, 0.014016, 0.014197, 0.014466, 0.014760", \
            "0.013495, 0.013660, 0.013748, 0.013847, 0.013919, 0.014020, 0.014220, 0.014564, 0.014954", \
            "0.013578, 0.013713, 0.013797, 0.013898, 0.013968, 0.014074, 0.014279, 0.014658, 0.015131", \
            "0.013798, 0.013901, 0.013978, 0.014077, 0.014148, 0.014235, 0.014430, 0.014846, 0.015455", \
            "0.014081, 0.014150, 0.014215, 0.014303, 0.014385, 0.014466, 0.014633, 0.015049, 0.015742", \
            "0.014722, 0.014758, 0.014818, 0.014886, 0.014962, 0.015031, 0.015154, 0.015499, 0.016255", \
            "0.015442, 0.015444, 0.015484, 0.015545, 0.015612, 0.015677, 0.015772, 0.016030, 0.016750", \
            "0.017016, 0.016937, 0.016957, 0.017005, 0.017056, 0.017121, 0.017195, 0.017342, 0.017876", \
            "0.018680, 0.018543, 0.018538, 0.018571, 0.018618, 0.018671, 0.018737, 0.018835, 0.019188" \
          );
        }
      }
    }
  }
}
