include = ["tests/cases/rows_good.toml"]

[[corner]]
name = "hot"
vdd = 1.62
temp = 85

[[spec]]
name = "iip3"
figure = "iip3.iip3_dbm"
min = 0
