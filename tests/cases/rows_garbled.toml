[[spec]]
name = "gain"
figure = "conv.gain_db"
min = 6.O
