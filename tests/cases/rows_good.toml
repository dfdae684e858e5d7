# corners and rows of a small mixer
kind = "models"
kit = "sky130"

[models]
no_liberty = "an \"analog\" block\tonly" # no timing view

[[corner]]
name = "tt"
process = 'tt'
vdd = 1.80
temp = 27

[[corner]]
name = "cold"
vdd = 1.62
temp = -40
params = {vddio = 3.0, mode = "fast"}

[[spec]]
name = "gain"
figure = "conv.gain_db"
min = 6.0
max = 8.0
corners = ["tt"]

[[spec]]
name = "span"
figure = "codes.span_db"
min = 3_5e-1
stretch = true
out_of_reach = [
    "first attempt",   # three records
    "second, with a comma",
]

[[spec]]
name = "step"
figure = "codes.max_step_db"
max = +9
