kind = "models"
kit = "sky130"

[library]
cells = ["monrail_reference", "monrail_output"]

[[cell]]
name = "monrail_reference"
layout = "build/layout/{cell}.gds"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.65
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "threshold"
figure = "trim.vth_fall_v"
min = 1.49
max = 1.59
unit = "V"
samples = 2
at = {temp = [-40, 27]}

[[spec]]
name = "current"
figure = "current.i_vdd_ua"
max = 8
unit = "uA"

[[spec]]
name = "hysteresis"
figure = "trim.hyst_mv"
min = 20
max = 50
unit = "mV"

[[spec]]
name = "startup"
figure = "startup.vref_ok_vdd_v"
max = 1.35
unit = "V"
