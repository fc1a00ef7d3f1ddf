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
    cell_leakage_power : 2592.8902;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
      value : 2279.9664;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q&Q_N";
      value : 2335.7992;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q&Q_N";
      value : 2134.3033;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q&Q_N";
      value : 2163.0562;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q&Q_N";
      value : 2349.4727;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q&Q_N";
      value : 3000.7750;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q&Q_N";
      value : 2226.7164;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q&Q_N";
      value : 2724.6399;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q&!Q_N";
      value : 3152.3201;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q&!Q_N";
      value : 2864.5731;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q&!Q_N";
      value : 2872.9609;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q&!Q_N";
      value : 3010.0997;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.003548;
      rise_capacitance : 0.003579;
      fall_capacitance : 0.003518;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_4) {
          index_1 ("0.018600, 0.516360, 1.263000, 2.507400");
          values ("0.181000, 0.423000, 0.676000, 0.936000");
        }
        fall_constraint (pulse_4) {
          index_1 ("0.018600, 0.516360, 1.263000, 2.507400");
          values ("0.243000, 0.375000, 0.523000, 0.665000");
        }
      }
      internal_power () {
        when : "(!D * RESET_B * !Q * Q_N)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.006094, 0.005680, 0.005355, 0.005855, 0.005963, 0.006938, 0.008989");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.009831, 0.009506, 0.009185, 0.009636, 0.009762, 0.010632, 0.012664");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      nextstate_type : data;
      max_transition : 2.5074;
      capacitance : 0.001640;
      rise_capacitance : 0.001655;
      fall_capacitance : 0.001625;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.018600, 0.516360, 1.263000, 2.507400");
          index_2 ("0.018600, 0.516360, 1.263000, 2.507400");
          values ( \
            "0.228000, 0.121000, 0.064000, 0.001000", \
            "0.425000, 0.309000, 0.245000, 0.178000", \
            "0.634000, 0.503000, 0.424000, 0.347000", \
            "0.877000, 0.726000, 0.630000, 0.540000" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.018600, 0.516360, 1.263000, 2.507400");
          index_2 ("0.018600, 0.516360, 1.263000, 2.507400");
          values ( \
            "0.205000, 0.039000, -0.073000, -0.187000", \
            "0.420000, 0.253000, 0.138000, 0.021000", \
            "0.644000, 0.478000, 0.363000, 0.243000", \
            "0.912000, 0.728000, 0.615000, 0.498000" \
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
            "-0.018000, 0.023000, 0.057000, 0.102000", \
            "-0.141000, -0.130000, -0.107000, -0.064000", \
            "-0.216000, -0.227000, -0.239000, -0.202000", \
            "-0.266000, -0.310000, -0.367000, -0.346000" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.018600, 0.516360, 1.263000, 2.507400");
          index_2 ("0.018600, 0.516360, 1.263000, 2.507400");
          values ( \
            "-0.012000, 0.123000, 0.221000, 0.320000", \
            "-0.159000, -0.058000, 0.032000, 0.131000", \
            "-0.237000, -0.199000, -0.129000, -0.041000", \
            "-0.301000, -0.325000, -0.304000, -0.235000" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * RESET_B * !Q * Q_N)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.006449, 0.006360, 0.006389, 0.006335, 0.006574, 0.006879, 0.007522");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.008193, 0.008078, 0.008054, 0.008101, 0.008089, 0.008442, 0.009263");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      nextstate_type : clear;
      max_transition : 2.5074;
      capacitance : 0.003607;
      rise_capacitance : 0.003555;
      fall_capacitance : 0.003660;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.018600, 0.516360, 1.263000, 2.507400");
          index_2 ("0.018600, 0.516360, 1.263000, 2.507400");
          values ( \
            "0.247000, 0.136000, 0.079000, 0.016000", \
            "0.434000, 0.320000, 0.259000, 0.195000", \
            "0.644000, 0.519000, 0.448000, 0.378000", \
            "0.904000, 0.766000, 0.682000, 0.604000" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.018600, 0.516360, 1.263000, 2.507400");
          index_2 ("0.018600, 0.516360, 1.263000, 2.507400");
          values ( \
            "-0.172000, -0.089000, -0.040000, 0.013000", \
            "-0.357000, -0.268000, -0.217000, -0.164000", \
            "-0.547000, -0.449000, -0.394000, -0.339000", \
            "-0.770000, -0.667000, -0.607000, -0.549000" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_4) {
          index_1 ("0.018600, 0.516360, 1.263000, 2.507400");
          values ("0.161000, 0.448000, 0.707000, 0.973000");
        }
      }
      internal_power () {
        when : "(!CLK * !D * !Q * Q_N)";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("-0.001940, -0.001940, -0.001970, -0.001955, -0.001947, -0.001943, -0.001942");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.001971, 0.001981, 0.001964, 0.001955, 0.001948, 0.001946, 0.001946");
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
        cell_rise (delay_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.278662, 0.370090, 0.437195, 0.548320, 0.734507, 1.044930, 1.562390", \
            "0.313819, 0.406339, 0.473264, 0.584279, 0.770391, 1.080770, 1.598200", \
            "0.344458, 0.436925, 0.504062, 0.614971, 0.801043, 1.111400, 1.628780", \
            "0.401378, 0.493717, 0.559831, 0.670646, 0.856693, 1.166950, 1.684380", \
            "0.481488, 0.574472, 0.641726, 0.752364, 0.938482, 1.248650, 1.766030", \
            "0.595629, 0.688327, 0.755645, 0.866596, 1.052360, 1.362730, 1.880020", \
            "0.752662, 0.843898, 0.911217, 1.022350, 1.208140, 1.518310, 2.035610" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.029808, 0.158673, 0.254554, 0.413547, 0.680151, 1.124780, 1.865940", \
            "0.033585, 0.159053, 0.254905, 0.413736, 0.680264, 1.124830, 1.865980", \
            "0.039543, 0.160174, 0.255766, 0.414322, 0.680397, 1.125040, 1.866070", \
            "0.037934, 0.160270, 0.256897, 0.415465, 0.681570, 1.125420, 1.866440", \
            "0.039070, 0.160164, 0.256776, 0.415785, 0.681508, 1.125600, 1.866450", \
            "0.040862, 0.160077, 0.256211, 0.415330, 0.681270, 1.125580, 1.866390", \
            "0.043455, 0.160393, 0.256278, 0.415075, 0.681077, 1.125440, 1.866460" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.251099, 0.334803, 0.392049, 0.486587, 0.644724, 0.907325, 1.342120", \
            "0.287875, 0.372416, 0.429535, 0.524006, 0.682209, 0.945300, 1.381320", \
            "0.319569, 0.404269, 0.462484, 0.556627, 0.714765, 0.978091, 1.415040", \
            "0.373787, 0.459235, 0.516826, 0.611586, 0.769633, 1.033280, 1.471440", \
            "0.450606, 0.535521, 0.593094, 0.687430, 0.845692, 1.110480, 1.548640", \
            "0.555428, 0.639907, 0.697283, 0.792030, 0.950074, 1.213830, 1.653460", \
            "0.686998, 0.770774, 0.828709, 0.923447, 1.081280, 1.344950, 1.784480" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.024584, 0.128791, 0.204975, 0.331633, 0.544147, 0.898556, 1.489300", \
            "0.029536, 0.129218, 0.205178, 0.331856, 0.544294, 0.898666, 1.489370", \
            "0.031512, 0.131018, 0.206330, 0.332457, 0.544621, 0.898910, 1.489510", \
            "0.028762, 0.130361, 0.207572, 0.334095, 0.545541, 0.899288, 1.489820", \
            "0.030894, 0.129962, 0.207171, 0.333953, 0.545438, 0.899501, 1.489940", \
            "0.031759, 0.130794, 0.207582, 0.334130, 0.545632, 0.899632, 1.489920", \
            "0.033027, 0.130799, 0.207394, 0.334008, 0.545168, 0.899556, 1.489940" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.380346, 0.459764, 0.516847, 0.611270, 0.769271, 1.031660, 1.466120", \
            "0.415752, 0.496354, 0.553297, 0.647667, 0.805681, 1.068280, 1.503260", \
            "0.448376, 0.530488, 0.588453, 0.682688, 0.840705, 1.103460, 1.538890", \
            "0.505793, 0.588112, 0.645610, 0.740199, 0.898263, 1.161300, 1.597490", \
            "0.624987, 0.709866, 0.767468, 0.862162, 1.020510, 1.284230, 1.722230", \
            "0.804613, 0.889235, 0.947266, 1.041710, 1.200300, 1.464260, 1.903410", \
            "1.049550, 1.133890, 1.192240, 1.287050, 1.445470, 1.709910, 2.149840" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.029080, 0.129776, 0.205592, 0.331981, 0.544282, 0.898590, 1.489310", \
            "0.033764, 0.130652, 0.205926, 0.332169, 0.544421, 0.898672, 1.489360", \
            "0.037696, 0.132311, 0.207178, 0.332810, 0.544834, 0.898931, 1.489540", \
            "0.038438, 0.132313, 0.208518, 0.334650, 0.545655, 0.899378, 1.489930", \
            "0.029402, 0.130212, 0.207070, 0.333761, 0.545699, 0.899406, 1.489870", \
            "0.032699, 0.130227, 0.206403, 0.333039, 0.545750, 0.899646, 1.489930", \
            "0.033135, 0.130278, 0.207327, 0.334143, 0.545367, 0.899462, 1.489810" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.019910, 0.020565, 0.020568, 0.020352, 0.019750, 0.018518, 0.016282", \
            "0.019592, 0.020184, 0.020203, 0.020021, 0.019464, 0.018288, 0.016115", \
            "0.019079, 0.019595, 0.019665, 0.019540, 0.019063, 0.017985, 0.015942", \
            "0.019907, 0.020468, 0.020612, 0.020637, 0.020433, 0.019737, 0.018252", \
            "0.020081, 0.020545, 0.020667, 0.020766, 0.020715, 0.020228, 0.018949", \
            "0.021012, 0.021550, 0.021706, 0.021787, 0.021910, 0.021775, 0.020963", \
            "0.023448, 0.023710, 0.023885, 0.024058, 0.024239, 0.024348, 0.024189" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.020418, 0.021005, 0.021032, 0.020843, 0.020336, 0.019257, 0.017235", \
            "0.020124, 0.020707, 0.020749, 0.020605, 0.020124, 0.019090, 0.017212", \
            "0.019790, 0.020379, 0.020484, 0.020381, 0.019955, 0.019036, 0.017297", \
            "0.020506, 0.021171, 0.021364, 0.021365, 0.021214, 0.020617, 0.019432", \
            "0.020864, 0.021354, 0.021585, 0.021654, 0.021637, 0.021313, 0.020144", \
            "0.022054, 0.022616, 0.022835, 0.022850, 0.022924, 0.022831, 0.022112", \
            "0.024548, 0.025015, 0.025139, 0.025247, 0.025379, 0.025493, 0.025363" \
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
        cell_rise (delay_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.193667, 0.322226, 0.391473, 0.503503, 0.690223, 1.000990, 1.518520", \
            "0.230246, 0.358989, 0.428125, 0.540034, 0.726726, 1.037460, 1.555060", \
            "0.261703, 0.390828, 0.460338, 0.572001, 0.758532, 1.069230, 1.586850", \
            "0.316283, 0.445201, 0.514690, 0.626495, 0.813137, 1.123680, 1.641370", \
            "0.393153, 0.521457, 0.590792, 0.702848, 0.889184, 1.200910, 1.717530", \
            "0.497398, 0.625599, 0.695139, 0.806933, 0.993520, 1.304190, 1.821760", \
            "0.628845, 0.757093, 0.826567, 0.938161, 1.124540, 1.435270, 1.952820" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.039291, 0.171228, 0.261569, 0.417179, 0.682739, 1.127250, 1.868410", \
            "0.042919, 0.172249, 0.262031, 0.417354, 0.682824, 1.127320, 1.868450", \
            "0.047631, 0.173622, 0.263254, 0.417830, 0.683048, 1.127430, 1.868550", \
            "0.043774, 0.173644, 0.264551, 0.419176, 0.683914, 1.127880, 1.868910", \
            "0.050061, 0.173008, 0.264022, 0.418610, 0.683829, 1.127740, 1.868820", \
            "0.051442, 0.173459, 0.264664, 0.418989, 0.683321, 1.127940, 1.868730", \
            "0.050911, 0.173761, 0.264640, 0.419408, 0.683825, 1.127680, 1.868710" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.212348, 0.354367, 0.418441, 0.516282, 0.675709, 0.939946, 1.379910", \
            "0.247706, 0.389852, 0.454018, 0.551787, 0.711140, 0.975329, 1.415280", \
            "0.278334, 0.420566, 0.485056, 0.582799, 0.742047, 1.006210, 1.446110", \
            "0.335540, 0.476738, 0.540077, 0.638154, 0.797139, 1.061100, 1.501050", \
            "0.415150, 0.558036, 0.622891, 0.721101, 0.880211, 1.144220, 1.584140", \
            "0.528715, 0.671953, 0.737113, 0.835302, 0.994327, 1.258480, 1.698400", \
            "0.681889, 0.829457, 0.894384, 0.992678, 1.151750, 1.415840, 1.855770" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.049796, 0.161725, 0.228287, 0.345878, 0.552483, 0.904415, 1.494630", \
            "0.052624, 0.162841, 0.229088, 0.346171, 0.552542, 0.904478, 1.494680", \
            "0.055789, 0.164374, 0.230208, 0.347175, 0.552682, 0.904609, 1.494750", \
            "0.055140, 0.164213, 0.231415, 0.348383, 0.554059, 0.904974, 1.494980", \
            "0.059398, 0.164645, 0.231395, 0.348135, 0.554302, 0.905148, 1.495130", \
            "0.064209, 0.165590, 0.232181, 0.349430, 0.553951, 0.905121, 1.495210", \
            "0.072544, 0.167223, 0.232884, 0.349843, 0.554036, 0.905178, 1.495030" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (delay_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.309090, 0.462305, 0.534601, 0.648112, 0.835394, 1.146460, 1.664190", \
            "0.344767, 0.498288, 0.570542, 0.683937, 0.871174, 1.182200, 1.699950", \
            "0.378227, 0.532245, 0.605124, 0.718317, 0.905359, 1.216330, 1.734060", \
            "0.441158, 0.589534, 0.662902, 0.776510, 0.963312, 1.274210, 1.791720", \
            "0.566268, 0.693228, 0.762766, 0.874736, 1.061270, 1.372210, 1.890070", \
            "0.744505, 0.872998, 0.942577, 1.054100, 1.241110, 1.552160, 2.070130", \
            "0.989560, 1.118880, 1.188510, 1.300500, 1.487210, 1.798410, 2.316670" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.057984, 0.187477, 0.273488, 0.425382, 0.688395, 1.131930, 1.872910", \
            "0.060396, 0.188729, 0.274148, 0.425607, 0.688451, 1.131990, 1.872940", \
            "0.065044, 0.190443, 0.275881, 0.426364, 0.688535, 1.132130, 1.873030", \
            "0.048096, 0.190814, 0.276806, 0.428200, 0.688854, 1.132390, 1.873350", \
            "0.048260, 0.170579, 0.262293, 0.418254, 0.683267, 1.127710, 1.868830", \
            "0.054672, 0.170953, 0.261984, 0.418269, 0.683096, 1.127940, 1.868640", \
            "0.059762, 0.172541, 0.263215, 0.418406, 0.683513, 1.127770, 1.868670" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.020418, 0.021005, 0.021032, 0.020843, 0.020336, 0.019257, 0.017235", \
            "0.020124, 0.020707, 0.020749, 0.020605, 0.020124, 0.019090, 0.017212", \
            "0.019790, 0.020379, 0.020484, 0.020381, 0.019955, 0.019036, 0.017297", \
            "0.020506, 0.021171, 0.021364, 0.021365, 0.021214, 0.020617, 0.019432", \
            "0.020864, 0.021354, 0.021585, 0.021654, 0.021637, 0.021313, 0.020144", \
            "0.022054, 0.022616, 0.022835, 0.022850, 0.022924, 0.022831, 0.022112", \
            "0.024548, 0.025015, 0.025139, 0.025247, 0.025379, 0.025493, 0.025363" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          index_2 ("0.001000, 0.023400, 0.039000, 0.064800, 0.108000, 0.180000, 0.300000");
          values ( \
            "0.019910, 0.020565, 0.020568, 0.020352, 0.019750, 0.018518, 0.016282", \
            "0.019592, 0.020184, 0.020203, 0.020021, 0.019464, 0.018288, 0.016115", \
            "0.019079, 0.019595, 0.019665, 0.019540, 0.019063, 0.017985, 0.015942", \
            "0.019907, 0.020468, 0.020612, 0.020637, 0.020433, 0.019737, 0.018252", \
            "0.020081, 0.020545, 0.020667, 0.020766, 0.020715, 0.020228, 0.018949", \
            "0.021012, 0.021550, 0.021706, 0.021787, 0.021910, 0.021775, 0.020963", \
            "0.023448, 0.023710, 0.023885, 0.024058, 0.024239, 0.024348, 0.024189" \
          );
        }
      }
    }
  }
}
