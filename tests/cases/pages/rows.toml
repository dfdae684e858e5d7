# corners and rows of a small trim page
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ff_hot_1v62"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "trimmed_gain"
figure = "trim.gain_27c_db"
min = 6.0
max = 8.0
unit = "dB"

[[spec]]
name = "gain_typical"
figure = "trim.untrimmed_gain_db"
min = 6.5
max = 7.5
unit = "dB"
corners = ["tt"]
reason = "the design centre"

[[spec]]
name = "noise"
figure = "noise.nf_dsb_db"
max = 15.0
unit = "dB"
