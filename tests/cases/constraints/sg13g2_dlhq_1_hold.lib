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
  lu_table_template (constraint_7x6) {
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
        rise_constraint (constraint_7x6) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.407400, 0.640800, 1.574100, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.640800, 1.574100, 2.507400");
          values ( \
            "-0.142425, -0.122041, -0.114175, -0.092058, -0.062537, -0.041754", \
            "-0.176712, -0.156495, -0.148663, -0.126797, -0.096765, -0.075731", \
            "-0.207500, -0.187250, -0.179000, -0.157172, -0.127575, -0.106565", \
            "-0.273148, -0.252495, -0.243036, -0.220376, -0.192327, -0.171214", \
            "-0.320807, -0.300019, -0.289572, -0.265163, -0.237845, -0.217413", \
            "-0.451135, -0.429346, -0.416978, -0.385998, -0.358881, -0.339308", \
            "-0.542467, -0.519717, -0.505966, -0.470718, -0.442299, -0.423218" \
          );
        }
        fall_constraint (constraint_11x12) {
          index_1 ("0.018600, 0.096300, 0.174000, 0.290700, 0.407400, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          index_2 ("0.018600, 0.096300, 0.174000, 0.232350, 0.290700, 0.407400, 0.640800, 0.874125, 1.107450, 1.574100, 2.040750, 2.507400");
          values ( \
            "-0.059750, -0.028125, 0.003000, 0.022925, 0.040351, 0.069201, 0.114000, 0.149271, 0.178687, 0.227375, 0.268063, 0.303250", \
            "-0.093810, -0.062040, -0.030750, -0.010969, 0.006313, 0.035375, 0.080244, 0.115309, 0.144884, 0.193342, 0.233921, 0.269000", \
            "-0.124500, -0.092185, -0.061000, -0.041075, -0.023750, 0.005500, 0.050500, 0.085803, 0.115532, 0.164343, 0.204547, 0.239750", \
            "-0.159677, -0.127029, -0.095303, -0.075417, -0.057764, -0.028250, 0.017250, 0.052592, 0.082360, 0.131432, 0.172143, 0.207313", \
            "-0.187250, -0.154357, -0.122396, -0.102246, -0.084621, -0.055000, -0.009000, 0.026525, 0.056550, 0.105606, 0.146370, 0.181875", \
            "-0.230500, -0.197250, -0.165000, -0.144505, -0.126565, -0.096607, -0.050000, -0.013799, 0.016402, 0.066305, 0.107199, 0.142500", \
            "-0.264967, -0.231087, -0.198360, -0.177783, -0.159578, -0.129109, -0.081965, -0.045427, -0.014655, 0.035666, 0.076764, 0.112462", \
            "-0.293435, -0.259424, -0.226220, -0.205534, -0.187348, -0.156482, -0.108627, -0.071527, -0.040713, 0.010027, 0.051640, 0.087536", \
            "-0.340369, -0.305597, -0.271939, -0.250542, -0.232144, -0.200848, -0.151975, -0.114213, -0.082675, -0.031251, 0.011110, 0.047472", \
            "-0.377804, -0.342827, -0.308408, -0.286975, -0.268292, -0.236675, -0.186801, -0.148523, -0.116361, -0.064409, -0.021476, 0.015547", \
            "-0.409738, -0.374058, -0.339377, -0.317409, -0.298440, -0.266502, -0.216127, -0.177287, -0.144946, -0.092056, -0.048563, -0.011377" \
          );
        }
      }
    }
  }
}
