kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "gain"
figure = "amp.gain_pct"
min = -1
max = 1
unit = "%"
about = "gain error"
samples = 2

[[spec]]
name = "leak"
figure = "amp.leak_ua"
max = 0.1
unit = "uA"
about = "leakage"
