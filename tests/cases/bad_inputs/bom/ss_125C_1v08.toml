name = "ss_125C_1v08"
mos = "mos_ss"
temperature = 125
supply_fraction = 0.9
ready = true
