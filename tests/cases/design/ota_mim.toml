# Test case: the OTA sizes of design/ota.toml with a grounded MIM at OUT of two 20 x 20 um units
#
# The sizes are those that `clue size` gave, with an [output] table added. The netlist, layout and sign-off
# tests of the MIM read this file, which does not follow later sizing.

[reference]
ibias_ua = 10

[output]
mim_units = 2
mim_w = 20
mim_l = 20
least_load_pf = 0.5

# Input pair, one unit per quarter of the common-centroid quad
[device.M1]
# gm1 = 491 uS at ss 125 C
type = "nfet"
w = 10
l = 1
fingers = 2
units = 4

[device.M2]
# matches M1
type = "nfet"
w = 10
l = 1
fingers = 2
units = 4

# Tail, its own field: units of the MB1 size
[device.M3]
# input floor 1.3 V at ss -40 C
type = "nfet"
w = 4.45
l = 2
fingers = 1
units = 8

# Folding sources, units of the MB3 size
[device.M4]
# VDSAT 0.250 V at ss 125 C
type = "pfet"
w = 10
l = 2
fingers = 2
units = 10

[device.M5]
# matches M4
type = "pfet"
w = 10
l = 2
fingers = 2
units = 10

# PMOS cascodes, units of the MB8 size
[device.M6]
# VDSAT 0.250 V at I4, ss 125 C
type = "pfet"
w = 10
l = 0.5
fingers = 1
units = 6

[device.M7]
# matches M6
type = "pfet"
w = 10
l = 0.5
fingers = 1
units = 6

# NMOS cascodes
[device.M8]
# VDSAT 0.200 V at I4, ss 125 C
type = "nfet"
w = 10
l = 1
fingers = 1
units = 6

[device.M9]
# matches M8
type = "nfet"
w = 10
l = 1
fingers = 1
units = 6

# Bottom mirror
[device.M10]
# VDSAT 0.200 V at I4, ss 125 C, grown to L = 2 um for the offset
type = "nfet"
w = 10
l = 2
fingers = 2
units = 6

[device.M11]
# matches M10
type = "nfet"
w = 10
l = 2
fingers = 2
units = 6

# Bias network: the reference, the VPB1 branch on one reference current and the cascode bias branches on less
[device.MB1]
# reference, one unit of M3
type = "nfet"
w = 4.45
l = 2
fingers = 1
units = 1

[device.MB2]
# one unit of M3
type = "nfet"
w = 4.45
l = 2
fingers = 1
units = 1

[device.MB3]
# wide-swing reference, one unit of M4
type = "pfet"
w = 10
l = 2
fingers = 2
units = 1

[device.MB4]
# sinks 2.51 uA for VPB2 at tt, a unit of M3 at L = 8 um
type = "nfet"
w = 4.45
l = 8
fingers = 1
units = 1

[device.MB5]
# diode for VPB2, least margin of M5 and M7 75 mV
type = "pfet"
w = 6.25
l = 8
fingers = 1
units = 1

[device.MB6]
# sinks 4.94 uA for VNB2 at tt, a unit of M4 at L = 4 um
type = "pfet"
w = 10
l = 4
fingers = 2
units = 1

[device.MB7]
# diode for VNB2, least margin of M11 and M9 87 mV
type = "nfet"
w = 4.55
l = 8
fingers = 1
units = 1

[device.MB8]
# 1 units of M6, near its current density
type = "pfet"
w = 10
l = 0.5
fingers = 1
units = 1

# Floorplan, as design/ota_targets.toml gives it: rows from the top down, each in its own guard ring,
# and the arrangement and end dummies of each matched line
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
