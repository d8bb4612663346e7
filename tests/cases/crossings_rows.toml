# Row included by the crossings table tests
[[spec]]
name = "return"
figure = "sparam.s11_max_db"
max = -8
unit = "dB"
