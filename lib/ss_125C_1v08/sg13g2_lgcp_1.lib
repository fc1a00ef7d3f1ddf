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
  lu_table_template (constraint_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_10x15) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_22x20) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_24x20) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (delay_12x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (passive_7) {
    variable_1 : input_transition_time;
  }
  power_lut_template (power_12x9) {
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
    cell_leakage_power : 1717.6749;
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
      value : 1616.3567;
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 1808.1910;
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
          values ("0.105500, 0.219250, 0.335750, 0.413750, 0.522500, 0.604500, 0.734500");
        }
        fall_constraint (pulse_7) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          values ("0.193250, 0.197250, 0.233250, 0.336500, 0.412750, 0.619750, 0.761750");
        }
      }
      internal_power () {
        when : "!GATE";
        rise_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.002604, 0.002253, 0.002280, 0.002323, 0.002615, 0.003390, 0.005176");
        }
        fall_power (passive_7) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.329400, 0.640800, 1.263000, 2.507400");
          values ("0.009438, 0.009221, 0.009152, 0.009203, 0.009460, 0.010195, 0.011926");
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
        rise_constraint (constraint_7x7) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          values ( \
            "0.163750, 0.131250, 0.114250, 0.108000, 0.115000, 0.153250, 0.182000", \
            "0.194750, 0.162250, 0.144750, 0.137750, 0.144500, 0.182500, 0.211500", \
            "0.224000, 0.191500, 0.174000, 0.165250, 0.171250, 0.207750, 0.236250", \
            "0.303000, 0.270750, 0.251750, 0.238250, 0.241750, 0.274500, 0.300000", \
            "0.365750, 0.333500, 0.313000, 0.296000, 0.298500, 0.328750, 0.352750", \
            "0.541000, 0.508000, 0.484000, 0.460500, 0.459250, 0.485000, 0.506000", \
            "0.666000, 0.632000, 0.606250, 0.577750, 0.574500, 0.598500, 0.619250" \
          );
        }
        fall_constraint (constraint_24x20) {
          index_1 ("0.018600, 0.038025, 0.057450, 0.076875, 0.096300, 0.115725, 0.135150, 0.154575, 0.174000, 0.232350, 0.290700, 0.349050, 0.407400, 0.465750, 0.524100, 0.582450, 0.640800, 0.757462, 0.874125, 1.107450, 1.340775, 1.574100, 2.040750, 2.507400");
          index_2 ("0.018600, 0.057450, 0.096300, 0.135150, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 0.874125, 1.107450, 1.340775, 1.574100, 1.807425, 1.924088, 2.040750, 2.157412, 2.274075, 2.390738, 2.507400");
          values ( \
            "0.077250, 0.061250, 0.047250, 0.034000, 0.022250, -0.007750, -0.032250, -0.053000, -0.070500, -0.099500, -0.123000, -0.142750, -0.160000, -0.175250, -0.182250, -0.189000, -0.195500, -0.201750, -0.207750, -0.213500", \
            "0.085500, 0.069750, 0.055500, 0.042250, 0.030250, 0.000500, -0.023750, -0.044250, -0.061750, -0.091000, -0.114500, -0.134250, -0.151500, -0.167000, -0.174000, -0.180750, -0.187250, -0.193500, -0.199750, -0.205500", \
            "0.093500, 0.077500, 0.063250, 0.050250, 0.038250, 0.008750, -0.015500, -0.036250, -0.053750, -0.082750, -0.106500, -0.126500, -0.143750, -0.159250, -0.166500, -0.173250, -0.179750, -0.186000, -0.192250, -0.198000", \
            "0.100750, 0.085000, 0.070750, 0.057500, 0.045750, 0.016250, -0.008000, -0.028500, -0.046000, -0.075250, -0.099000, -0.119250, -0.136750, -0.152500, -0.159750, -0.166500, -0.173000, -0.179250, -0.185500, -0.191500", \
            "0.108000, 0.092000, 0.077750, 0.064750, 0.052750, 0.023250, -0.000750, -0.021500, -0.038750, -0.068000, -0.091750, -0.112250, -0.130000, -0.145750, -0.153250, -0.160000, -0.166750, -0.173000, -0.179250, -0.185000", \
            "0.115000, 0.099000, 0.084750, 0.071500, 0.059750, 0.030250, 0.006250, -0.014250, -0.031750, -0.061000, -0.085000, -0.105500, -0.123250, -0.139250, -0.146750, -0.153750, -0.160500, -0.167000, -0.173250, -0.179250", \
            "0.121750, 0.105750, 0.091500, 0.078500, 0.066500, 0.037250, 0.013000, -0.007500, -0.025000, -0.054250, -0.078250, -0.098750, -0.116750, -0.133000, -0.140500, -0.147500, -0.154500, -0.161000, -0.167250, -0.173500", \
            "0.128250, 0.112500, 0.098250, 0.085000, 0.073250, 0.043750, 0.019750, -0.000500, -0.018250, -0.047500, -0.071500, -0.092250, -0.110500, -0.126750, -0.134250, -0.141500, -0.148500, -0.155000, -0.161500, -0.167500", \
            "0.135000, 0.119000, 0.105000, 0.091750, 0.079750, 0.050500, 0.026500, 0.006000, -0.011750, -0.041000, -0.065000, -0.085750, -0.104000, -0.120500, -0.128250, -0.135500, -0.142500, -0.149250, -0.155750, -0.161750", \
            "0.154000, 0.138000, 0.124000, 0.110750, 0.098750, 0.069500, 0.045750, 0.025500, 0.007750, -0.021750, -0.046250, -0.067250, -0.085500, -0.102500, -0.110250, -0.118000, -0.125250, -0.132250, -0.139000, -0.145250", \
            "0.171750, 0.155750, 0.141500, 0.128500, 0.116750, 0.087500, 0.063500, 0.043250, 0.025750, -0.004250, -0.028750, -0.050000, -0.068750, -0.086000, -0.094000, -0.101750, -0.109000, -0.116250, -0.123000, -0.130000", \
            "0.188000, 0.171750, 0.157500, 0.144500, 0.132750, 0.103750, 0.079750, 0.059500, 0.041750, 0.012000, -0.012750, -0.034000, -0.053250, -0.070500, -0.078750, -0.086250, -0.094000, -0.101250, -0.108250, -0.115000", \
            "0.202750, 0.186500, 0.172250, 0.159250, 0.147500, 0.118500, 0.094750, 0.074250, 0.056500, 0.026750, 0.001500, -0.020000, -0.039000, -0.056750, -0.065000, -0.073000, -0.080500, -0.088000, -0.095000, -0.102000", \
            "0.216500, 0.200000, 0.186000, 0.172750, 0.161250, 0.132250, 0.108500, 0.088000, 0.070250, 0.040500, 0.015250, -0.006500, -0.026000, -0.043500, -0.052000, -0.060000, -0.068000, -0.075500, -0.082750, -0.089750", \
            "0.229250, 0.212750, 0.198500, 0.185500, 0.173750, 0.145000, 0.121250, 0.101000, 0.083250, 0.053250, 0.028000, 0.006000, -0.013250, -0.031500, -0.040000, -0.048000, -0.056000, -0.063500, -0.070750, -0.077750", \
            "0.241000, 0.224500, 0.210500, 0.197500, 0.185750, 0.157000, 0.133250, 0.113000, 0.095250, 0.065250, 0.040000, 0.017750, -0.001750, -0.019750, -0.028250, -0.036500, -0.044500, -0.052250, -0.059500, -0.066750", \
            "0.252000, 0.235750, 0.221500, 0.208500, 0.196750, 0.168500, 0.144750, 0.124500, 0.106750, 0.076750, 0.051500, 0.029000, 0.009250, -0.009000, -0.017500, -0.025750, -0.033750, -0.041500, -0.048750, -0.056250", \
            "0.272500, 0.256000, 0.241750, 0.229000, 0.217250, 0.188750, 0.165500, 0.145250, 0.127500, 0.097250, 0.072000, 0.049750, 0.029500, 0.011250, 0.002750, -0.005750, -0.014000, -0.021750, -0.029500, -0.036750", \
            "0.290750, 0.274250, 0.260000, 0.247250, 0.235750, 0.207250, 0.184000, 0.164000, 0.146000, 0.116000, 0.090500, 0.068250, 0.048000, 0.029500, 0.020750, 0.012250, 0.004000, -0.004000, -0.011750, -0.019250", \
            "0.322250, 0.305750, 0.291500, 0.278750, 0.267250, 0.239000, 0.216250, 0.196250, 0.178500, 0.148250, 0.123000, 0.100500, 0.080250, 0.061250, 0.052250, 0.043750, 0.035500, 0.027250, 0.019500, 0.011750", \
            "0.349250, 0.332750, 0.318500, 0.305750, 0.294250, 0.266500, 0.243500, 0.223750, 0.206000, 0.176000, 0.150250, 0.128000, 0.107500, 0.088750, 0.079500, 0.070750, 0.062250, 0.054000, 0.046000, 0.038000", \
            "0.373000, 0.356250, 0.342000, 0.329250, 0.317750, 0.290250, 0.267250, 0.247500, 0.230250, 0.200000, 0.174250, 0.151750, 0.131250, 0.112250, 0.103250, 0.094500, 0.085750, 0.077250, 0.069250, 0.061500", \
            "0.413750, 0.396750, 0.382000, 0.369250, 0.357750, 0.330250, 0.307750, 0.287750, 0.270500, 0.240500, 0.214500, 0.192000, 0.171500, 0.152250, 0.143250, 0.134250, 0.125750, 0.117000, 0.109000, 0.100750", \
            "0.450250, 0.432000, 0.416250, 0.403250, 0.391750, 0.363750, 0.341500, 0.322000, 0.304250, 0.274250, 0.248250, 0.225500, 0.204500, 0.185500, 0.176250, 0.167000, 0.158500, 0.150000, 0.141750, 0.133500" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_10x15) {
          index_1 ("0.018600, 0.057450, 0.096300, 0.135150, 0.174000, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.038025, 0.057450, 0.076875, 0.096300, 0.115725, 0.135150, 0.154575, 0.174000, 0.290700, 0.407400, 0.524100, 0.640800, 1.574100, 2.507400");
          values ( \
            "-0.085750, -0.078750, -0.073500, -0.070500, -0.068250, -0.066750, -0.065250, -0.064000, -0.062750, -0.057750, -0.054250, -0.051750, -0.049750, -0.044500, -0.048000", \
            "-0.102000, -0.094750, -0.089500, -0.086250, -0.084250, -0.082500, -0.081000, -0.079500, -0.078500, -0.073250, -0.070000, -0.067500, -0.065500, -0.060250, -0.063500", \
            "-0.116750, -0.109500, -0.104500, -0.101000, -0.098500, -0.096500, -0.094750, -0.093500, -0.092250, -0.086750, -0.083250, -0.080750, -0.078750, -0.073500, -0.076750", \
            "-0.131500, -0.124250, -0.119000, -0.115500, -0.112750, -0.110500, -0.108750, -0.107000, -0.105750, -0.099500, -0.095750, -0.093000, -0.091000, -0.085750, -0.088750", \
            "-0.146000, -0.139000, -0.134000, -0.130000, -0.127250, -0.124750, -0.122750, -0.121000, -0.119250, -0.112250, -0.107750, -0.104750, -0.102750, -0.097250, -0.100000", \
            "-0.223250, -0.215750, -0.209750, -0.205000, -0.201000, -0.197500, -0.194500, -0.191750, -0.189250, -0.178750, -0.171500, -0.166500, -0.163000, -0.153500, -0.155750", \
            "-0.282000, -0.274250, -0.267750, -0.262250, -0.257750, -0.253750, -0.250250, -0.247000, -0.244250, -0.231250, -0.222500, -0.216000, -0.211250, -0.195500, -0.196500", \
            "-0.371750, -0.363750, -0.356750, -0.350500, -0.345250, -0.340750, -0.336750, -0.333000, -0.329750, -0.314500, -0.303500, -0.295750, -0.289750, -0.266750, -0.262500", \
            "-0.442000, -0.434000, -0.426500, -0.420000, -0.414500, -0.409500, -0.405250, -0.401250, -0.397750, -0.381500, -0.369750, -0.360500, -0.353750, -0.327250, -0.320500", \
            "-0.554750, -0.546500, -0.538750, -0.532250, -0.526250, -0.521000, -0.516250, -0.512250, -0.508250, -0.490500, -0.478000, -0.468250, -0.460500, -0.430500, -0.421750" \
          );
        }
        fall_constraint (constraint_22x20) {
          index_1 ("0.018600, 0.038025, 0.057450, 0.096300, 0.115725, 0.135150, 0.154575, 0.174000, 0.232350, 0.290700, 0.349050, 0.407400, 0.465750, 0.524100, 0.582450, 0.640800, 0.874125, 1.107450, 1.340775, 1.574100, 2.040750, 2.507400");
          index_2 ("0.018600, 0.057450, 0.096300, 0.135150, 0.174000, 0.232350, 0.290700, 0.407400, 0.465750, 0.524100, 0.582450, 0.640800, 0.874125, 1.107450, 1.340775, 1.574100, 1.807425, 2.040750, 2.274075, 2.507400");
          values ( \
            "-0.049750, -0.035250, -0.022750, -0.008000, 0.005500, 0.023000, 0.038250, 0.063500, 0.074250, 0.084000, 0.093000, 0.101250, 0.129000, 0.151250, 0.170000, 0.186250, 0.200500, 0.213250, 0.225000, 0.235750", \
            "-0.058000, -0.043500, -0.031000, -0.016250, -0.002750, 0.014750, 0.029750, 0.054750, 0.065500, 0.075250, 0.084250, 0.092500, 0.120500, 0.142750, 0.161500, 0.178000, 0.192250, 0.205000, 0.216750, 0.227750", \
            "-0.065750, -0.051500, -0.038750, -0.024250, -0.010750, 0.006750, 0.021750, 0.046750, 0.057500, 0.067250, 0.076250, 0.084500, 0.112750, 0.135250, 0.154250, 0.170500, 0.185000, 0.197750, 0.209500, 0.220250", \
            "-0.080250, -0.066000, -0.053250, -0.038750, -0.025500, -0.008250, 0.006750, 0.032000, 0.042750, 0.052750, 0.061750, 0.070250, 0.098750, 0.121750, 0.141000, 0.157750, 0.172250, 0.185250, 0.197000, 0.208000", \
            "-0.087000, -0.073000, -0.060000, -0.045750, -0.032500, -0.015250, -0.000250, 0.025000, 0.035750, 0.045750, 0.055000, 0.063500, 0.092250, 0.115500, 0.135000, 0.152000, 0.166500, 0.179750, 0.191500, 0.202500", \
            "-0.093750, -0.079750, -0.067000, -0.052750, -0.039250, -0.022000, -0.007000, 0.018250, 0.029000, 0.039000, 0.048250, 0.057000, 0.086000, 0.109500, 0.129250, 0.146250, 0.161000, 0.174250, 0.186000, 0.197250", \
            "-0.100250, -0.086250, -0.073500, -0.059500, -0.046000, -0.028750, -0.013750, 0.011500, 0.022500, 0.032500, 0.041750, 0.050500, 0.079750, 0.103500, 0.123250, 0.140500, 0.155750, 0.169000, 0.181000, 0.192000", \
            "-0.106500, -0.092500, -0.080000, -0.066250, -0.052750, -0.035500, -0.020500, 0.005000, 0.015750, 0.026000, 0.035250, 0.044000, 0.073750, 0.097500, 0.117750, 0.135250, 0.150250, 0.163750, 0.175750, 0.187250", \
            "-0.124750, -0.110750, -0.098250, -0.085750, -0.072500, -0.055000, -0.039750, -0.014250, -0.003000, 0.007250, 0.016750, 0.025500, 0.056000, 0.080500, 0.101500, 0.119250, 0.135000, 0.148750, 0.161500, 0.173000", \
            "-0.140750, -0.127000, -0.114750, -0.102250, -0.090500, -0.073000, -0.057500, -0.031750, -0.020500, -0.010000, -0.000500, 0.008500, 0.039500, 0.065000, 0.086250, 0.104500, 0.120500, 0.135000, 0.147750, 0.159750", \
            "-0.154750, -0.141250, -0.129250, -0.117250, -0.105750, -0.089250, -0.073750, -0.047500, -0.036000, -0.025500, -0.015750, -0.006750, 0.024500, 0.050250, 0.072000, 0.090750, 0.107250, 0.122000, 0.135000, 0.147500", \
            "-0.167500, -0.154250, -0.142500, -0.131000, -0.119500, -0.104250, -0.088750, -0.062250, -0.050500, -0.040000, -0.030250, -0.021000, 0.010750, 0.037000, 0.059000, 0.078250, 0.095000, 0.110000, 0.123500, 0.135750", \
            "-0.179250, -0.166250, -0.154750, -0.143250, -0.132000, -0.117250, -0.102750, -0.075750, -0.064250, -0.053500, -0.043500, -0.034250, -0.002000, 0.024250, 0.046750, 0.066250, 0.083250, 0.098500, 0.112250, 0.125000", \
            "-0.189750, -0.177250, -0.166000, -0.154750, -0.143750, -0.129000, -0.115750, -0.088750, -0.077000, -0.066000, -0.056000, -0.046750, -0.014000, 0.012500, 0.035250, 0.054750, 0.072250, 0.087750, 0.101750, 0.114750", \
            "-0.199500, -0.187250, -0.176250, -0.165500, -0.154500, -0.140250, -0.127000, -0.100750, -0.089000, -0.078000, -0.067750, -0.058250, -0.025500, 0.001500, 0.024250, 0.044250, 0.061750, 0.077500, 0.091750, 0.105000", \
            "-0.208500, -0.196500, -0.186000, -0.175250, -0.164750, -0.150500, -0.137500, -0.112250, -0.100500, -0.089250, -0.079000, -0.069500, -0.036250, -0.009250, 0.014000, 0.034000, 0.051750, 0.067750, 0.082250, 0.095500", \
            "-0.238500, -0.227500, -0.218250, -0.208750, -0.199000, -0.185500, -0.173500, -0.151000, -0.140750, -0.129250, -0.118750, -0.109000, -0.074750, -0.046750, -0.023000, -0.002250, 0.016250, 0.032750, 0.047750, 0.062000", \
            "-0.261250, -0.251500, -0.243500, -0.235250, -0.226250, -0.213750, -0.202250, -0.180750, -0.171000, -0.161500, -0.152250, -0.142250, -0.107500, -0.079000, -0.054250, -0.033000, -0.014000, 0.003000, 0.018250, 0.033500", \
            "-0.280000, -0.271000, -0.264500, -0.257000, -0.249000, -0.237250, -0.226250, -0.205750, -0.196250, -0.187000, -0.178000, -0.169500, -0.136000, -0.107000, -0.082000, -0.060500, -0.041000, -0.023500, -0.007000, 0.008750", \
            "-0.295250, -0.287500, -0.282000, -0.275750, -0.268250, -0.257500, -0.247000, -0.227000, -0.217500, -0.208750, -0.200250, -0.191750, -0.161000, -0.131750, -0.106750, -0.084750, -0.065000, -0.047000, -0.029500, -0.013250", \
            "-0.320500, -0.314500, -0.311000, -0.306500, -0.300250, -0.291000, -0.281500, -0.262750, -0.253750, -0.245250, -0.236750, -0.228750, -0.199000, -0.172000, -0.147750, -0.125750, -0.105000, -0.086000, -0.068250, -0.051500", \
            "-0.341250, -0.336750, -0.335000, -0.331750, -0.326500, -0.318250, -0.309750, -0.292250, -0.283750, -0.275500, -0.267250, -0.259500, -0.230250, -0.203750, -0.179750, -0.157750, -0.137250, -0.118250, -0.100500, -0.083750" \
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
        cell_rise (delay_12x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.196300, 2.507400");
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
            "0.477593, 0.536509, 0.574536, 0.632871, 0.703345, 0.815365, 1.002020, 1.312640, 1.830320", \
            "0.503878, 0.565799, 0.605766, 0.666044, 0.737393, 0.849658, 1.036450, 1.346880, 1.864500" \
          );
        }
        rise_transition (delay_12x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.196300, 2.507400");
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
            "0.083974, 0.115814, 0.140775, 0.193479, 0.276511, 0.427571, 0.690003, 1.132690, 1.871690", \
            "0.089880, 0.123088, 0.148210, 0.199528, 0.280896, 0.429996, 0.691560, 1.133410, 1.872460" \
          );
        }
        cell_fall (delay_12x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.196300, 2.507400");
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
            "0.471509, 0.523139, 0.555805, 0.605921, 0.666138, 0.761494, 0.920206, 1.184380, 1.624320", \
            "0.495636, 0.549698, 0.583859, 0.635468, 0.696379, 0.791949, 0.950694, 1.214740, 1.654610" \
          );
        }
        fall_transition (delay_12x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.196300, 2.507400");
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
            "0.082301, 0.105032, 0.123391, 0.163489, 0.228236, 0.346586, 0.554780, 0.907410, 1.495850", \
            "0.088314, 0.111459, 0.129994, 0.169012, 0.232204, 0.349005, 0.556173, 0.908296, 1.496910" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_12x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.196300, 2.507400");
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
            "0.012138, 0.012052, 0.012055, 0.012075, 0.012104, 0.012148, 0.012247, 0.012248, 0.011898", \
            "0.012936, 0.012826, 0.012820, 0.012832, 0.012854, 0.012882, 0.012988, 0.013028, 0.012768" \
          );
        }
        fall_power (power_12x9) {
          index_1 ("0.018600, 0.096600, 0.174000, 0.251700, 0.329400, 0.485100, 0.640800, 0.951900, 1.263000, 1.885200, 2.196300, 2.507400");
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
            "0.017848, 0.017740, 0.017744, 0.017782, 0.017830, 0.017891, 0.017959, 0.018076, 0.018511", \
            "0.018680, 0.018543, 0.018538, 0.018571, 0.018618, 0.018671, 0.018737, 0.018835, 0.019188" \
          );
        }
      }
    }
  }
}
