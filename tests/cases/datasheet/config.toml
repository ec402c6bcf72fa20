include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "lp_thd"
figure = "thd.lp_thd_dbc"
max = -40
stretch = true
