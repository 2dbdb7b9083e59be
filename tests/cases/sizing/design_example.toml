# example design table for `python3 -m sizing.table`
corner = "tt"

[[transistor]]
cell = "example_mirror"
device = "M1"
model = "nfet_01v8"
l = 2.0
id = 200e-9
ic = 0.1

[[transistor]]
cell = "example_mirror"
device = "M2"
model = "nfet_01v8"
l = 2.0
id = 400e-9
ic = 0.1

[[transistor]]
cell = "example_comparator"
device = "M3"
model = "nfet_01v8_lvt"
l = 0.5
id = 1e-6
ic = 1.0

[[transistor]]
cell = "example_comparator"
device = "M4"
model = "nfet_01v8"
l = 3.0
id = 100e-9
ic = 0.3
