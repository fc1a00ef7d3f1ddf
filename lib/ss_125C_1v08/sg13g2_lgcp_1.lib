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
  lu_table_template (constraint_4x4) {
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
  lu_table_template (pulse_4) {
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
    cell_leakage_power : 1717.6641;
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
      value : 1616.3135;
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 1808.1909;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      clock_gate_clock_pin : true;
      max_transition : 2.5074;
      capacitance : 0.005259;
      rise_capacitance : 0.005300;
      fall_capacitance : 0.005217;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_4) {
          index_1 ("0.018600, 0.516360, 1.263000, 2.507400");
          values ("0.107000, 0.378000, 0.555000, 0.738000");
        }
        fall_constraint (pulse_4) {
          index_1 ("0.018600, 0.516360, 1.263000, 2.507400");
          values ("0.193000, 0.374000, 0.561000, 0.761000");
        }
      }
      internal_power () {
        when : "!GATE";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.002600, 0.002058, 0.002160, 0.002313, 0.002525, 0.003349, 0.005170");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.009434, 0.009246, 0.008974, 0.009185, 0.009407, 0.010144, 0.011902");
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_enable_pin : true;
      max_transition : 2.5074;
      capacitance : 0.002928;
      rise_capacitance : 0.002991;
      fall_capacitance : 0.002865;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.018600, 0.516360, 1.263000, 2.507400");
          index_2 ("0.018600, 0.516360, 1.263000, 2.507400");
          values ( \
            "0.164000, 0.109000, 0.137000, 0.177000", \
            "0.333000, 0.267000, 0.288000, 0.323000", \
            "0.494000, 0.410000, 0.428000, 0.458000", \
            "0.668000, 0.573000, 0.587000, 0.616000" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.018600, 0.516360, 1.263000, 2.507400");
          index_2 ("0.018600, 0.516360, 1.263000, 2.507400");
          values ( \
            "0.077000, -0.058000, -0.144000, -0.220000", \
            "0.229000, 0.096000, 0.004000, -0.087000", \
            "0.343000, 0.213000, 0.121000, 0.022000", \
            "0.451000, 0.322000, 0.229000, 0.129000" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.018600, 0.516360, 1.263000, 2.507400");
          index_2 ("0.018600, 0.516360, 1.263000, 2.507400");
          values ( \
            "-0.086000, -0.050000, -0.043000, -0.046000", \
            "-0.253000, -0.192000, -0.176000, -0.176000", \
            "-0.397000, -0.320000, -0.292000, -0.282000", \
            "-0.556000, -0.469000, -0.436000, -0.421000" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.018600, 0.516360, 1.263000, 2.507400");
          index_2 ("0.018600, 0.516360, 1.263000, 2.507400");
          values ( \
            "-0.049000, 0.083000, 0.166000, 0.238000", \
            "-0.190000, -0.069000, 0.028000, 0.116000", \
            "-0.280000, -0.178000, -0.083000, 0.016000", \
            "-0.347000, -0.274000, -0.187000, -0.084000" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.006408, 0.006202, 0.006141, 0.005828, 0.006045, 0.006460, 0.007750");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.010652, 0.010570, 0.010597, 0.010189, 0.010479, 0.010879, 0.012216");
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
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        cell_rise (delay_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.112713, 0.220269, 0.288122, 0.399714, 0.586207, 0.896822, 1.414400", \
            "0.143705, 0.251182, 0.318944, 0.430538, 0.617032, 0.927655, 1.445230", \
            "0.171196, 0.278652, 0.346403, 0.457957, 0.644455, 0.955060, 1.472650", \
            "0.215679, 0.328517, 0.396329, 0.507887, 0.694080, 1.004670, 1.522160", \
            "0.285929, 0.406550, 0.475518, 0.587214, 0.773826, 1.084210, 1.601590", \
            "0.380065, 0.515889, 0.584895, 0.696666, 0.883371, 1.194560, 1.711580", \
            "0.502082, 0.666942, 0.739949, 0.852390, 1.038330, 1.348740, 1.866210" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.029583, 0.161812, 0.257424, 0.416485, 0.683225, 1.127900, 1.869070", \
            "0.034591, 0.162148, 0.257606, 0.416645, 0.683347, 1.127970, 1.869120", \
            "0.034731, 0.163668, 0.258527, 0.416884, 0.683699, 1.128100, 1.869220", \
            "0.044927, 0.165515, 0.259926, 0.418256, 0.684187, 1.128520, 1.869430", \
            "0.057893, 0.171720, 0.262883, 0.419794, 0.684565, 1.128680, 1.869360", \
            "0.075126, 0.180536, 0.269634, 0.423112, 0.686826, 1.130070, 1.870160", \
            "0.103772, 0.206884, 0.287841, 0.433096, 0.691801, 1.133040, 1.872380" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.090298, 0.182594, 0.240397, 0.334977, 0.491871, 0.751337, 1.181600", \
            "0.125165, 0.217062, 0.274912, 0.369723, 0.527193, 0.787510, 1.218650", \
            "0.156355, 0.249617, 0.307431, 0.402304, 0.560392, 0.821226, 1.253210", \
            "0.206291, 0.305688, 0.363683, 0.459540, 0.617373, 0.879959, 1.313420", \
            "0.280987, 0.387557, 0.445938, 0.541672, 0.700057, 0.963179, 1.399120", \
            "0.377294, 0.496390, 0.556752, 0.651693, 0.810354, 1.074510, 1.512250", \
            "0.494226, 0.636170, 0.698615, 0.794483, 0.952682, 1.216520, 1.656290" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.024373, 0.130557, 0.206774, 0.333515, 0.546083, 0.900484, 1.491210", \
            "0.027950, 0.130929, 0.206938, 0.333677, 0.546215, 0.900561, 1.491260", \
            "0.030700, 0.132317, 0.208128, 0.334074, 0.546637, 0.900760, 1.491350", \
            "0.042825, 0.134564, 0.210043, 0.336312, 0.547778, 0.901338, 1.491770", \
            "0.055462, 0.142612, 0.214178, 0.338680, 0.548752, 0.901837, 1.491980", \
            "0.072831, 0.153882, 0.223478, 0.344090, 0.551526, 0.903914, 1.493210", \
            "0.094904, 0.176371, 0.239256, 0.353303, 0.557970, 0.908489, 1.496710" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.008919, 0.009311, 0.009339, 0.009268, 0.008942, 0.008111, 0.006434", \
            "0.008360, 0.008774, 0.008822, 0.008781, 0.008496, 0.007711, 0.006074", \
            "0.008154, 0.008502, 0.008579, 0.008577, 0.008335, 0.007600, 0.006007", \
            "0.008298, 0.008073, 0.008348, 0.008407, 0.008250, 0.007618, 0.006125", \
            "0.008563, 0.008710, 0.008708, 0.008916, 0.008911, 0.008471, 0.007201", \
            "0.009891, 0.009661, 0.009980, 0.010105, 0.010103, 0.009977, 0.009152", \
            "0.013100, 0.012631, 0.012984, 0.013049, 0.013131, 0.013154, 0.012889" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.013970, 0.014394, 0.014438, 0.014490, 0.014543, 0.014636, 0.014708", \
            "0.013531, 0.013805, 0.013897, 0.013960, 0.014117, 0.014300, 0.014469", \
            "0.013082, 0.013564, 0.013649, 0.013750, 0.013899, 0.014188, 0.014482", \
            "0.013731, 0.013889, 0.013979, 0.014243, 0.014393, 0.014824, 0.015281", \
            "0.013925, 0.014244, 0.014288, 0.014505, 0.014660, 0.015073, 0.015671", \
            "0.015475, 0.015611, 0.015685, 0.015730, 0.015818, 0.016090, 0.016802", \
            "0.018727, 0.018662, 0.018722, 0.018723, 0.018789, 0.018888, 0.019240" \
          );
        }
      }
    }
  }
}
