# A small sign-off configuration for the datasheet's tests
include = "tests/cases/datasheet/limits.toml"

[[cell]]
name = "ota"
ports = "VDD VSS INP INN OUT IBIAS"
parasitics = "rc"

[[corner]]
name = "ff_3v0_125c"
process = "ff"
vdd = 3.0
temp = 125
res = "low"
cap = "low"

[[goal]]
figure = "fom_s"
value = "spec.ugb * 3 / (spec.supply_current / 1000)"

[[goal]]
figure = "fom_l"
value = "min(spec.slew_rise, spec.slew_fall) * 3 / (spec.supply_current / 1000)"
