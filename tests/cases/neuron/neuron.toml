# Leaky integrate-and-fire neuron, sizes for the netlist tests

[ota]
design = "tests/cases/neuron/ota_neuron.toml"
cell = "ota_neuron"

[ports]
v_reset = 2.0
v_threshold = 1.0
ibias_ua = 5
icmp_ua = 1
itimer_ua = 2
ileak_na = 0.06

[membrane]
units = 1
w = 22.35
l = 22.35

[timer_cap]
units = 1
w = 7
l = 7

[device.MSN]
type = "nfet"
w = 2
l = 0.5
fingers = 1
units = 1

[device.MSP]
type = "pfet"
w = 4
l = 0.5
fingers = 1
units = 1

[device.MLK]
type = "nfet"
w = 0.42
l = 4
fingers = 1
units = 1

[device.MLR]
type = "nfet"
w = 0.42
l = 4
fingers = 1
units = 1

[device.MC1]
type = "nfet"
w = 2
l = 2
fingers = 1
units = 1

[device.MC2]
type = "nfet"
w = 2
l = 2
fingers = 1
units = 1

[device.MC3]
type = "pfet"
w = 4
l = 2
fingers = 1
units = 1

[device.MC4]
type = "pfet"
w = 4
l = 2
fingers = 1
units = 2

[device.MC5]
type = "pfet"
w = 4
l = 1
fingers = 1
units = 1

[device.MC6]
type = "pfet"
w = 4
l = 1
fingers = 1
units = 1

[device.MC7]
type = "nfet"
w = 2
l = 1
fingers = 1
units = 1

[device.MC8]
type = "nfet"
w = 2
l = 1
fingers = 1
units = 1

[device.MC9]
type = "nfet"
w = 2
l = 0.5
fingers = 1
units = 1

[device.MC10]
type = "pfet"
w = 4
l = 2
fingers = 1
units = 1

[device.MC11]
type = "nfet"
w = 1
l = 0.5
fingers = 1
units = 1

[device.MT1]
type = "nfet"
w = 2
l = 2
fingers = 1
units = 1

[device.MT2]
type = "nfet"
w = 2
l = 2
fingers = 1
units = 1

[device.MT3]
type = "pfet"
w = 4
l = 2
fingers = 1
units = 1

[device.MT4]
type = "pfet"
w = 4
l = 2
fingers = 1
units = 1

[device.MT5]
type = "pfet"
w = 2
l = 0.5
fingers = 1
units = 1

[device.MT6]
type = "nfet"
w = 1
l = 0.5
fingers = 1
units = 1

[device.MT7]
type = "nfet"
w = 2
l = 2
fingers = 1
units = 1

[device.INV_N]
type = "nfet"
w = 0.42
l = 0.5
fingers = 1
units = 1

[device.INV_P]
type = "pfet"
w = 0.84
l = 0.5
fingers = 1
units = 1

[device.NOR_N]
type = "nfet"
w = 0.42
l = 0.5
fingers = 1
units = 1

[device.NOR_P]
type = "pfet"
w = 1.68
l = 0.5
fingers = 1
units = 1
