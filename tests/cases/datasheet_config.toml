# Configuration of the datasheet tests, with four project rows
include = ["tests/cases/datasheet_spec.limits.toml"]

[library]
cells = ["lna", "balun", "bias", "outmatch"]
schematic = ["cells/{cell}.spice"]
layout = "build/gds/{cell}.gds"

[[cell]]
name = "outmatch"
layout = ""

[[spec]]
name = "bias_margin_vb"
about = "Move of vb for a supply step"
figure = "bias.dvb_mv"
max = 8.4
unit = "mV"

[[spec]]
name = "iip3_harmonic"
about = "IIP3 of the harmonic deck, run inside the model bench on the transistors"
figure = "model.harmonic_iip3_dbm"
min = -13.5
unit = "dBm"
stretch = true

[[spec]]
name = "model_sds21"
about = "Differential gain Sds21 of the model at 5.2 GHz"
figure = "model_gain.sds21_db"
min = 9
unit = "dB"

[[spec]]
name = "block_sum"
about = "LNA gain plus balun gain against the whole circuit's Sds21"
figure = "model_gain.block_sum_error_db"
max = 0.1
unit = "dB"
