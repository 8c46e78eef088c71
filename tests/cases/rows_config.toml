[[spec]]
name = "gain"
figure = "bench.gain_db"
min = 20
unit = "dB"
about = "Gain (schematic)"

[[spec]]
name = "delay"
figure = "bench.delay_ps"
min = 10
max = 30
unit = "ps"
about = "Delay (schematic)"

[[spec]]
name = "spur"
figure = "bench.spur_dbc"
max = -45
unit = "dBc"
stretch = true
about = "Spur (schematic)"
