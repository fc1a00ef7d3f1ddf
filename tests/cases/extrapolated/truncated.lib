library (sg13g2_lgcp_1_ss_150C_1v08) {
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
  lu_table_template (constraint_7x6) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_11x12) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_12x12) {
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
    cell_leakage_power : 5530.7264;
    leakage_power () {
      when : "!CLK&!GATE&!GCLK";
      value : 4916.5488;
    }
    leakage_power () {
      when : "!CLK&GATE&!GCLK";
      value : 6040.0021;
    }
    leakage_power () {
      when : "CLK&!GATE&!GCLK";
      value : 5041.2587;
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 6125.0958;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      clock_gate_clock_pin : true;
      max_transition : 2.5074;
      capacitance : 0.005197;
      rise_capacitance : 0.005152;
      fall_capacitance : 0.005242;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_6) {
          index_1 ("0.018600, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          values ("0.106250, 0.213420, 0.320868, 0.391651, 0.569671, 0.695550");
        }
        fall_constraint (pulse_7) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          values ("0.191482, 0.195646, 0.229623, 0.325715, 0.397085, 0.590817, 0.722312");
        }
      }
      internal_power () {
        when : "(!GATE * !int_GATE)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.002383, 0.002125, 0.002073, 0.002215, 0.002660, 0.003727, 0.006149");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.009446, 0.009243, 0.009198, 0.009314, 0.009719, 0.010747, 0.013116");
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
          values ("0.016147, 0.015862, 0.015738, 0.015835, 0.016251, 0.017358, 0.020025");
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
      capacitance : 0.002936;
      rise_capacitance : 0.002944;
      fall_capacitance : 0.002928;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_6x7) {
          index_1 ("0.018600, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          values ( \
            "0.164162, 0.132477, 0.117340, 0.115066, 0.124069, 0.164081, 0.190919", \
            "0.221915, 0.190438, 0.174960, 0.169882, 0.177876, 0.215888, 0.242299", \
            "0.297138, 0.265805, 0.248590, 0.239454, 0.245204, 0.278837, 0.302677", \
            "0.355861, 0.324172, 0.305720, 0.293518, 0.298338, 0.329300, 0.351532", \
            "0.519586, 0.486966, 0.465115, 0.446786, 0.447918, 0.475993, 0.495336", \
            "0.638048, 0.604446, 0.581011, 0.557621, 0.557572, 0.584186, 0.603571" \
          );
        }
        fall_constraint (constraint_11x12) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          values ( \
            "0.075252, 0.046770, 0.023084, -0.004198, -0.026618, -0.045009, -0.060829, -0.087109, -0.108421, -0.142850, -0.170540, -0.193794", \
            "0.104659, 0.075818, 0.052443, 0.025125, 0.003190, -0.015131, -0.030640, -0.056964, -0.078943, -0.114335, -0.143168, -0.166953", \
            "0.129957, 0.101319, 0.077809, 0.050887, 0.029184, 0.010617, -0.004950, -0.031515, -0.053580, -0.089946, -0.120190, -0.145326", \
            "0.163922, 0.135060, 0.111918, 0.085002, 0.063349, 0.045299, 0.029268, 0.002283, -0.020202, -0.057684, -0.089074, -0.116098", \
            "0.191546, 0.162790, 0.139642, 0.113081, 0.091621, 0.073111, 0.057425, 0.029984, 0.007043, -0.031338, -0.063676, -0.091651", \
            "0.215041, 0.186132, 0.162787, 0.136626, 0.115133, 0.096834, 0.080840, 0.053955, 0.030435, -0.008717, -0.041729, -0.070505", \
            "0.235079, 0.206238, 0.182962, 0.157102, 0.135831, 0.117497, 0.101581, 0.074433, 0.050816, 0.011369, -0.022237, -0.051843", \
            "0.268628, 0.239415, 0.216808, 0.190714, 0.169907, 0.151530, 0.135546, 0.108297, 0.084962, 0.044558, 0.010036, -0.020486", \
            "0.295846, 0.266822, 0.244007, 0.218257, 0.197417, 0.179466, 0.163511, 0.136270, 0.112823, 0.072092, 0.036975, 0.005633", \
            "0.340112, 0.310355, 0.287676, 0.262225, 0.241466, 0.223645, 0.207838, 0.180054, 0.156683, 0.115597, 0.079507, 0.047275", \
            "0.409000, 0.375774, 0.352509, 0.326433, 0.306144, 0.288164, 0.272124, 0.244399, 0.220385, 0.178278, 0.141415, 0.108067" \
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
            "-0.087250, -0.070127, -0.065000, -0.055500, -0.055183, -0.061500", \
            "-0.116833, -0.099046, -0.093248, -0.082963, -0.082502, -0.088743", \
            "-0.145000, -0.126736, -0.119250, -0.105500, -0.104428, -0.110250", \
            "-0.217875, -0.196493, -0.185750, -0.162250, -0.155982, -0.161464", \
            "-0.272750, -0.249250, -0.236750, -0.207250, -0.195375, -0.198500", \
            "-0.422375, -0.395715, -0.380000, -0.341000, -0.320125, -0.316750", \
            "-0.529500, -0.502375, -0.485750, -0.443750, -0.420375, -0.416000" \
          );
        }
        fall_constraint (constraint_12x12) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.640800, 0.874125, 1.107450, 1.340775, 1.574100, 2.040750, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          values ( \
            "-0.048590, -0.022840, 0.004911, 0.035731, 0.059052, 0.078096, 0.093911, 0.119280, 0.139458, 0.170969, 0.195190, 0.215911", \
            "-0.077756, -0.051769, -0.024498, 0.005658, 0.029314, 0.048337, 0.064430, 0.090738, 0.111676, 0.144159, 0.168792, 0.189926", \
            "-0.102407, -0.076907, -0.050407, -0.020094, 0.003718, 0.023281, 0.039843, 0.067016, 0.088909, 0.123079, 0.148899, 0.170843", \
            "-0.133587, -0.108580, -0.085722, -0.054229, -0.030177, -0.009804, 0.007318, 0.035722, 0.059126, 0.095047, 0.122858, 0.146485", \
            "-0.157495, -0.133703, -0.111655, -0.082550, -0.057572, -0.036889, -0.019207, 0.010162, 0.034030, 0.071768, 0.100562, 0.125743", \
            "-0.192662, -0.171142, -0.151007, -0.126169, -0.102331, -0.080789, -0.062257, -0.031600, -0.006442, 0.032873, 0.063704, 0.091003", \
            "-0.217906, -0.198520, -0.180206, -0.157004, -0.136765, -0.115918, -0.097000, -0.065547, -0.039537, 0.001520, 0.033743, 0.062774", \
            "-0.236878, -0.219956, -0.203386, -0.181403, -0.162027, -0.144188, -0.126056, -0.093891, -0.067632, -0.025332, 0.008781, 0.039022", \
            "-0.252474, -0.237600, -0.222648, -0.201793, -0.183144, -0.166094, -0.150030, -0.118599, -0.091925, -0.049098, -0.012916, 0.018160", \
            "-0.265594, -0.252270, -0.238765, -0.219440, -0.201092, -0.184599, -0.169105, -0.140084, -0.113509, -0.070037, -0.032136, -0.000752", \
