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
  lu_table_template (constraint_7x8) {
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
      capacitance : 0.005235;
      rise_capacitance : 0.005243;
      fall_capacitance : 0.005227;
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
          values ("0.002388, 0.002043, 0.002073, 0.002110, 0.002400, 0.003166, 0.004941");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.009419, 0.009210, 0.009141, 0.009179, 0.009459, 0.010184, 0.011906");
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
          values ("0.016058, 0.015711, 0.015642, 0.015625, 0.015897, 0.016650, 0.018543");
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
      capacitance : 0.002868;
      rise_capacitance : 0.002873;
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
        rise_constraint (constraint_7x8) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          index_2 ("0.018600, 0.057450, 0.096300, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          values ( \
            "-0.083250, -0.070958, -0.065418, -0.059250, -0.049238, -0.043750, -0.036000, -0.037750", \
            "-0.113941, -0.101517, -0.095479, -0.088567, -0.078381, -0.072592, -0.064859, -0.066082", \
            "-0.143250, -0.130853, -0.123973, -0.115750, -0.103382, -0.097000, -0.088751, -0.089750", \
            "-0.219500, -0.205890, -0.197111, -0.185250, -0.167375, -0.157793, -0.145715, -0.146280", \
            "-0.277750, -0.263250, -0.253250, -0.239750, -0.217875, -0.206000, -0.189125, -0.188250", \
            "-0.437625, -0.422035, -0.409946, -0.393125, -0.365480, -0.349250, -0.322938, -0.315625", \
            "-0.551500, -0.535625, -0.522750, -0.505000, -0.474750, -0.457500, -0.427750, -0.419000" \
          );
        }
        fall_constraint (constraint_13x13) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.340775, 1.574100, 2.040750, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.340775, 1.574100, 2.040750, 2.507400");
          values ( \
            "-0.048250, -0.019250, 0.009750, 0.042435, 0.067620, 0.087889, 0.105000, 0.132558, 0.154779, 0.173577, 0.189875, 0.217063, 0.239750", \
            "-0.077850, -0.049223, -0.020750, 0.011594, 0.036437, 0.057128, 0.074750, 0.103331, 0.126283, 0.145619, 0.161941, 0.189658, 0.212375", \
            "-0.104000, -0.076375, -0.047750, -0.015500, 0.009750, 0.030750, 0.048750, 0.078512, 0.102400, 0.122649, 0.139943, 0.168472, 0.192000", \
            "-0.137139, -0.111716, -0.085206, -0.051803, -0.025927, -0.004427, 0.014323, 0.045250, 0.070472, 0.091739, 0.110201, 0.140510, 0.165312", \
            "-0.163727, -0.138970, -0.116165, -0.082469, -0.055604, -0.033604, -0.014604, 0.017313, 0.043231, 0.065207, 0.084566, 0.116301, 0.142124", \
            "-0.185411, -0.162110, -0.140029, -0.108810, -0.081618, -0.058989, -0.039531, -0.006947, 0.019636, 0.042336, 0.062035, 0.094832, 0.121586", \
            "-0.203678, -0.181458, -0.160458, -0.132259, -0.104677, -0.081794, -0.061958, -0.028708, -0.001458, 0.021542, 0.041542, 0.075318, 0.103042", \
            "-0.232972, -0.213405, -0.194196, -0.168906, -0.144240, -0.120718, -0.100628, -0.066452, -0.038631, -0.014700, 0.005981, 0.040952, 0.070119", \
            "-0.256098, -0.238666, -0.221471, -0.197552, -0.176446, -0.153893, -0.133344, -0.098720, -0.070304, -0.045956, -0.024579, 0.011311, 0.042001", \
            "-0.274944, -0.259598, -0.244078, -0.221679, -0.200962, -0.182273, -0.161671, -0.126630, -0.098206, -0.073291, -0.051613, -0.014804, 0.017388", \
            "-0.290728, -0.277422, -0.263649, -0.242673, -0.222759, -0.204153, -0.186547, -0.151543, -0.122579, -0.097826, -0.075701, -0.038420, -0.004639", \
            "-0.317981, -0.308046, -0.296652, -0.277840, -0.259338, -0.241436, -0.224869, -0.194046, -0.164838, -0.139745, -0.117955, -0.077773, -0.042923", \
            "-0.340254, -0.333193, -0.324353, -0.307090, -0.289635, -0.272476, -0.256299, -0.226329, -0.198759, -0.173970, -0.150919, -0.109892, -0.074971" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.005939, 0.005793, 0.005700, 0.005649, 0.005710, 0.006096, 0.007301");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.010628, 0.010518, 0.010492, 0.010442, 0.010486, 0.010835, 0.012009");
        }
      }
      internal_power () {
        when : "(CLK * !GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.001479, -0.001495, -0.001525, -0.001522, -0.001521, -0.001525, -0.001530");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.001467, 0.001515, 0.001507, 0.001507, 0.001510, 0.001511, 0.001513");
        }
      }
      internal_power () {
        when : "(CLK * GCLK)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.001400, -0.001474, -0.001489, -0.001498, -0.001512, -0.001513, -0.001520");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.001463, 0.001487, 0.001512, 0.001502, 0.001509, 0.001515, 0.001520");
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
            "0.172154, 0.203513, 0.229769, 0.279511, 0.347524, 0.459248, 0.645818, 0.956423, 1.473990", \
            "0.198073, 0.230285, 0.256631, 0.306421, 0.374398, 0.486332, 0.672923, 0.983525, 1.501040", \
            "0.220616, 0.253961, 0.280765, 0.330693, 0.398677, 0.510573, 0.697295, 1.007880, 1.525390", \
            "0.258822, 0.294497, 0.321917, 0.372464, 0.440754, 0.552485, 0.739196, 1.049830, 1.567320", \
            "0.290645, 0.328717, 0.356918, 0.407782, 0.476207, 0.588192, 0.774735, 1.085330, 1.602910", \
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
            "0.030157, 0.061876, 0.094510, 0.162066, 0.257954, 0.417185, 0.683580, 1.128150, 1.869240", \
            "0.032563, 0.063140, 0.095249, 0.162368, 0.257801, 0.417680, 0.684196, 1.128350, 1.869380", \
            "0.035066, 0.065226, 0.096757, 0.163167, 0.258119, 0.417668, 0.684272, 1.128660, 1.869340", \
            "0.039963, 0.069208, 0.099949, 0.165056, 0.259494, 0.417769, 0.684649, 1.128750, 1.869540", \
            "0.044846, 0.073433, 0.103072, 0.167044, 0.260586, 0.418551, 0.685072, 1.128490, 1.869450", \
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
            "0.090337, 0.117678, 0.140188, 0.182646, 0.240500, 0.335539, 0.494223, 0.758369, 1.198350", \
            "0.124855, 0.151942, 0.174497, 0.217112, 0.275008, 0.370105, 0.528841, 0.792974, 1.232980", \
            "0.158641, 0.185842, 0.208469, 0.251139, 0.309200, 0.404418, 0.563117, 0.827323, 1.267310", \
            "0.187688, 0.215998, 0.238815, 0.281529, 0.339628, 0.434810, 0.593728, 0.857893, 1.297860", \
            "0.212098, 0.241587, 0.264840, 0.307814, 0.365887, 0.461187, 0.619925, 0.884190, 1.324140", \
            "0.252465, 0.284292, 0.308207, 0.351595, 0.410052, 0.505282, 0.664053, 0.928230, 1.368170", \
            "0.285447, 0.319531, 0.344141, 0.387983, 0.446363, 0.541957, 0.700704, 0.964726, 1.404670", \
            "0.337951, 0.376361, 0.402631, 0.447338, 0.505848, 0.601277, 0.760578, 1.024520, 1.464230", \
            "0.379672, 0.421928, 0.449856, 0.495711, 0.554432, 0.649743, 0.808816, 1.073270, 1.512880", \
            "0.444786, 0.493568, 0.524722, 0.573388, 0.632984, 0.728232, 0.887107, 1.151280, 1.591480", \
            "0.495518, 0.549698, 0.583841, 0.635469, 0.696375, 0.791913, 0.950601, 1.214740, 1.654710" \
          );
        }
        fall_transition (delay_11x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.024344, 0.050256, 0.076618, 0.130565, 0.206775, 0.333511, 0.546076, 0.900474, 1.491200", \
            "0.024474, 0.050403, 0.076778, 0.130689, 0.206983, 0.333689, 0.546214, 0.900576, 1.491270", \
            "0.025513, 0.050860, 0.077032, 0.130779, 0.207028, 0.333878, 0.546583, 0.900830, 1.491400", \
            "0.028830, 0.052837, 0.078148, 0.131246, 0.207145, 0.333909, 0.546613, 0.901167, 1.491660", \
            "0.031936, 0.055297, 0.080053, 0.132376, 0.207697, 0.334105, 0.546734, 0.901237, 1.491820", \
            "0.037841, 0.059959, 0.083725, 0.134979, 0.209351, 0.334974, 0.546924, 0.901290, 1.491910", \
            "0.043450, 0.064691, 0.087411, 0.137256, 0.211118, 0.336156, 0.547780, 0.901625, 1.491960", \
            "0.052975, 0.073733, 0.094872, 0.142124, 0.214046, 0.338396, 0.549481, 0.902970, 1.492360", \
            "0.061633, 0.082394, 0.102272, 0.147265, 0.217327, 0.340199, 0.551055, 0.904072, 1.493340", \
            "0.076065, 0.097911, 0.116633, 0.158090, 0.224375, 0.344227, 0.553356, 0.906401, 1.495010", \
            "0.087772, 0.111459, 0.129996, 0.169012, 0.232266, 0.349093, 0.556218, 0.908295, 1.496910" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_11x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.008942, 0.009147, 0.009247, 0.009333, 0.009378, 0.009407, 0.009426, 0.009439, 0.009448", \
            "0.008522, 0.008712, 0.008800, 0.008879, 0.008944, 0.008984, 0.009010, 0.009028, 0.009038", \
            "0.008402, 0.008568, 0.008653, 0.008736, 0.008786, 0.008842, 0.008883, 0.008910, 0.008926", \
            "0.008385, 0.008532, 0.008611, 0.008694, 0.008746, 0.008771, 0.008844, 0.008881, 0.008904", \
            "0.008420, 0.008546, 0.008621, 0.008702, 0.008758, 0.008794, 0.008856, 0.008903, 0.008931", \
            "0.008561, 0.008664, 0.008729, 0.008801, 0.008860, 0.008906, 0.008976, 0.009032, 0.009064", \
            "0.008762, 0.008846, 0.008905, 0.008979, 0.009024, 0.009073, 0.009150, 0.009215, 0.009255", \
            "0.009295, 0.009339, 0.009382, 0.009446, 0.009507, 0.009539, 0.009611, 0.009694, 0.009742", \
            "0.009921, 0.009929, 0.009959, 0.010012, 0.010064, 0.010124, 0.010175, 0.010264, 0.010318", \
            "0.011362, 0.011308, 0.011319, 0.011348, 0.011387, 0.011440, 0.011540, 0.011590, 0.011652", \
            "0.012941, 0.012831, 0.012826, 0.012839, 0.012862, 0.012890, 0.012998, 0.013074, 0.013129" \
          );
        }
        fall_power (power_11x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.507400");
          index_2 ("0.001000, 0.006600, 0.012200, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.014015, 0.014261, 0.014349, 0.014426, 0.014464, 0.014490, 0.014509, 0.014530, 0.014552", \
            "0.013594, 0.013808, 0.013897, 0.013985, 0.014032, 0.014074, 0.014105, 0.014130, 0.014149", \
            "0.013489, 0.013673, 0.013766, 0.013863, 0.013928, 0.013979, 0.014018, 0.014045, 0.014074", \
            "0.013516, 0.013680, 0.013767, 0.013862, 0.013935, 0.013996, 0.014039, 0.014073, 0.014105", \
            "0.013593, 0.013730, 0.013814, 0.013912, 0.013988, 0.014051, 0.014098, 0.014144, 0.014171", \
            "0.013808, 0.013918, 0.013994, 0.014096, 0.014163, 0.014227, 0.014291, 0.014331, 0.014371", \
            "0.014091, 0.014171, 0.014247, 0.014323, 0.014407, 0.014463, 0.014529, 0.014584, 0.014618", \
            "0.014736, 0.014771, 0.014842, 0.014905, 0.014975, 0.015051, 0.015103, 0.015164, 0.015209", \
            "0.015461, 0.015459, 0.015499, 0.015561, 0.015628, 0.015696, 0.015765, 0.015816, 0.015865", \
            "0.017036, 0.016949, 0.016969, 0.017025, 0.017078, 0.017139, 0.017206, 0.017263, 0.017322", \
            "0.018696, 0.018557, 0.018555, 0.018581, 0.018636, 0.018688, 0.018750, 0.018817, 0.018874" \
          );
        }
      }
    }
  }
}
