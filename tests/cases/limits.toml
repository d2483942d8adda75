kind = "models"

[[corner]]
name = "tt"
vdd = 1.2

[[spec]]
name = "gain_low"
figure = "frontend.gain_min_db"
min = 12
unit = "dB"
about = "Voltage gain, lowest"

[[spec]]
name = "offset_budget"
figure = "offset.offset_mv"
max = 1.5
