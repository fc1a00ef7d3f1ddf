library (sg13g2_dlhq_1_ss_125C_1v08) {
  comment : "the D hold tables of sg13g2_dlhq_1 from a library written by nejit from its own ngspice runs of the kit's SPICE netlist, corner ss_125C_1v08 (1.08 V, 125 C), model sections cornerMOSlv.lib mos_ss, cornerMOShv.lib mos_ss, cornerRES.lib res_typ, cornerCAP.lib cap_typ, cornerHBT.lib hbt_typ, cornerDIO.lib dio_ss";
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
  lu_table_template (constraint_8x6) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (constraint_11x12) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  cell (sg13g2_dlhq_1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_8x6) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.107450, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.640800, 1.574100, 2.507400");
          values ( \
            "-0.139750, -0.119271, -0.111025, -0.086525, -0.054424, -0.032261", \
            "-0.174000, -0.153739, -0.145426, -0.121254, -0.088825, -0.066139", \
            "-0.204750, -0.184290, -0.175829, -0.151484, -0.119343, -0.096732", \
            "-0.269563, -0.248959, -0.239355, -0.214475, -0.183639, -0.161189", \
            "-0.316630, -0.296159, -0.285380, -0.259130, -0.228880, -0.206630", \
            "-0.388709, -0.367379, -0.355866, -0.326572, -0.296737, -0.275054", \
            "-0.445289, -0.423736, -0.410852, -0.379166, -0.349093, -0.327977", \
            "-0.535411, -0.512674, -0.498665, -0.462915, -0.431629, -0.410915" \
          );
        }
        fall_constraint (constraint_11x12) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.232350, 0.290700, 0.407400, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          values ( \
            "-0.055500, -0.024000, 0.007500, 0.027288, 0.044576, 0.073652, 0.118750, 0.153794, 0.183312, 0.231875, 0.272438, 0.307500", \
            "-0.089605, -0.057744, -0.026500, -0.006688, 0.010625, 0.039750, 0.084878, 0.119835, 0.149086, 0.197782, 0.238329, 0.273375", \
            "-0.120000, -0.087962, -0.056500, -0.036594, -0.019188, 0.010125, 0.055250, 0.090601, 0.120039, 0.168925, 0.209088, 0.244250", \
            "-0.154619, -0.122180, -0.090627, -0.070574, -0.053026, -0.023688, 0.022063, 0.057577, 0.087259, 0.136215, 0.176907, 0.211938", \
            "-0.181875, -0.149169, -0.117334, -0.097009, -0.079586, -0.050000, -0.004125, 0.031718, 0.061560, 0.110829, 0.151448, 0.186625", \
            "-0.224750, -0.191500, -0.159250, -0.138803, -0.120770, -0.090944, -0.044500, -0.008201, 0.022098, 0.071695, 0.112777, 0.148000", \
            "-0.258313, -0.224604, -0.192031, -0.171456, -0.153386, -0.122777, -0.075737, -0.039128, -0.008451, 0.041759, 0.082930, 0.118269", \
            "-0.286375, -0.252208, -0.219313, -0.198652, -0.180491, -0.149708, -0.102111, -0.064985, -0.033999, 0.016632, 0.058299, 0.093965", \
            "-0.332000, -0.297480, -0.263875, -0.242630, -0.224386, -0.192896, -0.144259, -0.106470, -0.075378, -0.023931, 0.018417, 0.054765", \
            "-0.368875, -0.333552, -0.299438, -0.277862, -0.259287, -0.227635, -0.178254, -0.139929, -0.108185, -0.056034, -0.013204, 0.023645", \
            "-0.399750, -0.364125, -0.329500, -0.307594, -0.288687, -0.256875, -0.206750, -0.167753, -0.135756, -0.082925, -0.039826, -0.002475" \
          );
        }
      }
    }
  }
}
