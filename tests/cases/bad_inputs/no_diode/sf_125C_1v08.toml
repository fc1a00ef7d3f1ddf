name = "sf_125C_1v08"
mos = "mos_sf"
temperature = 125
supply_fraction = 0.9
ready = true
