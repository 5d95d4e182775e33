# Floorplan of the GDS cases that make_cases.py in this folder writes
[[layout.row]]
number = 1
ring = "n-tap"
lines = ["1a", "1b"]

[[layout.row]]
number = 2
ring = "p-tap"
lines = ["2a"]

[[layout.line]]
name = "1a"
devices = ["MP1", "MP2"]
arrangement = "interleaved"
dummies = [1, 1]

[[layout.line]]
name = "2a"
devices = ["MN1", "MN2"]
arrangement = "interleaved"
dummies = [1, 1]
