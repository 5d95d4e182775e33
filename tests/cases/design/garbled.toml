# A design file cut off in the middle of a table
[reference]
ibias_ua = 10

[device.M1
type = "nfet"
