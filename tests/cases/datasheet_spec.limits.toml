# Corners and rows of the specification for the datasheet tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "sds21"
about = "Differential gain at 5.2 GHz"
figure = "sparam.sds21_db"
min = 9
unit = "dB"

[[spec]]
name = "nf"
about = "Noise figure at 5.2 GHz"
figure = "noise.nf_db"
max = 5.0
unit = "dB"

[[spec]]
name = "imbalance"
about = "Amplitude imbalance, 3 sigma of 3 samples"
figure = "sparam.imbalance_db"
min = -1.0
max = 1.0
unit = "dB"
samples = 3
statistic = "3sigma"
corners = ["slow_cold"]

[[spec]]
name = "mu"
about = "Stability factor mu"
figure = "sparam.mu_min"
min = 1.0

[[spec]]
name = "iip3"
about = "Input intercept, from the model"
figure = "model.iip3_dbm"
min = -15
unit = "dBm"

[[spec]]
name = "nf_stretch"
about = "Noise figure at typical"
figure = "noise.nf_db"
max = 3.5
unit = "dB"
corners = ["typ"]
stretch = true
