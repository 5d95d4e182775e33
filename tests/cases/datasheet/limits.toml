# A small specification for the datasheet's tests

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_3v3_27c"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_3v0_125c"
process = "ss"
vdd = 3.0
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "ugb"
figure = "ac.ugb_mhz"
min = 20
unit = "MHz"
about = "unity-gain frequency of the loop gain, 3 pF load"

[[spec]]
name = "phase_margin"
figure = "ac.pm_deg"
min = 60
unit = "deg"
about = "phase margin of the loop gain at the unity-gain frequency"

[[spec]]
name = "slew_rise"
figure = "step.slew_rise_v_us"
min = 20
unit = "V/us"
about = "rising edge of a 1.4 V to 2.4 V step in unity gain, 20 % to 80 %"

[[spec]]
name = "slew_fall"
figure = "step.slew_fall_v_us"
min = 20
unit = "V/us"
about = "falling edge of a 2.4 V to 1.4 V step in unity gain, 80 % to 20 %"

[[spec]]
name = "supply_current"
figure = "op.supply_ua"
max = 350
unit = "uA"
about = "total supply current with the 10 uA bias reference, input at VDD/2"

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 3
unit = "mV"
samples = 30
statistic = "sigma"
about = "input offset in unity gain at VDD/2, 30 mismatch samples with fixed seeds"

[[spec]]
name = "saturation_margin"
figure = "op.sat_margin_mv"
min = 50
unit = "mV"
about = "least |VDS| - |VDSAT| of every device but the dummies"

[[spec]]
name = "swing_high"
figure = "swing.vout_high_v"
min = 2.8
unit = "V"
stretch = true
about = "highest output within 1 % of the mid-supply slope"
