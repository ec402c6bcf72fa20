[[spec]]
name = "lp_cutoff"
figure = "ac.lp_f3db_mhz"
min = 8.0
max = 14.5
unit = "MHz"

[[spec]]
name = "model_cutoff"
figure = "model.lp_f3db_error_pct"
min = -3
max = 3
unit = "%"

[[spec]]
name = "lp_offset"
figure = "mc.lp_offset_mv"
min = -20
max = 20
unit = "mV"
