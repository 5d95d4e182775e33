# Folded-cascode OTA of the neuron, sizes for the netlist tests
#
# The 3 pF OTA's sizes on a 5 uA reference, with one grounded MIM at OUT.

[reference]
ibias_ua = 5

# Input pair, one unit per quarter of the common-centroid quad
[device.M1]
type = "nfet"
w = 10
l = 1
fingers = 2
units = 4

[device.M2]
type = "nfet"
w = 10
l = 1
fingers = 2
units = 4

# Tail, its own field: units of the MB1 size
[device.M3]
type = "nfet"
w = 10
l = 2
fingers = 1
units = 8

# Folding sources, units of the MB3 size
[device.M4]
type = "pfet"
w = 10
l = 2
fingers = 2
units = 10

[device.M5]
type = "pfet"
w = 10
l = 2
fingers = 2
units = 10

# PMOS cascodes, units of the MB8 size
[device.M6]
type = "pfet"
w = 10
l = 0.5
fingers = 1
units = 6

[device.M7]
type = "pfet"
w = 10
l = 0.5
fingers = 1
units = 6

# NMOS cascodes
[device.M8]
type = "nfet"
w = 10
l = 1
fingers = 1
units = 6

[device.M9]
type = "nfet"
w = 10
l = 1
fingers = 1
units = 6

# Bottom mirror
[device.M10]
type = "nfet"
w = 10
l = 2
fingers = 2
units = 6

[device.M11]
type = "nfet"
w = 10
l = 2
fingers = 2
units = 6

# Bias network: the reference, the VPB1 branch on one reference current and the cascode bias branches on less
[device.MB1]
type = "nfet"
w = 10
l = 2
fingers = 1
units = 1

[device.MB2]
type = "nfet"
w = 10
l = 2
fingers = 1
units = 1

[device.MB3]
type = "pfet"
w = 10
l = 2
fingers = 2
units = 1

[device.MB4]
type = "nfet"
w = 10
l = 8
fingers = 3
units = 1

[device.MB5]
type = "pfet"
w = 10
l = 8
fingers = 2
units = 1

[device.MB6]
type = "pfet"
w = 10
l = 2
fingers = 2
units = 1

[device.MB7]
type = "nfet"
w = 10
l = 8
fingers = 1
units = 1

[device.MB8]
type = "pfet"
w = 10
l = 0.5
fingers = 1
units = 1

# Grounded cap_mim_m3_1 at OUT
[output]
mim_units = 1
mim_w = 16
mim_l = 16
least_load_pf = 0

# Floorplan of the 3 pF OTA
[[layout.row]]
number = 1
ring = "n-tap"
lines = ["1a", "1b"]

[[layout.row]]
number = 2
ring = "n-tap"
lines = ["2"]

[[layout.row]]
number = 3
ring = "p-tap"
lines = ["3"]

[[layout.row]]
number = 4
ring = "p-tap"
lines = ["4a", "4b"]

[[layout.row]]
number = 5
ring = "p-tap"
lines = ["5a", "5b"]

[[layout.line]]
name = "1a"
devices = ["M4", "M5"]
arrangement = "interleaved"
dummies = [1, 1]

[[layout.line]]
name = "2"
devices = ["M6", "M7"]
arrangement = "mirrored"
dummies = [0, 0]

[[layout.line]]
name = "3"
devices = ["M8", "M9"]
arrangement = "mirrored"
dummies = [0, 0]

[[layout.line]]
name = "4a"
devices = ["M1", "M2"]
arrangement = "interleaved"
dummies = [1, 1]

[[layout.line]]
name = "4b"
devices = ["M1", "M2"]
arrangement = "interleaved"
dummies = [1, 1]

[[layout.line]]
name = "5a"
devices = ["M10", "M11"]
arrangement = "interleaved"
dummies = [1, 1]
