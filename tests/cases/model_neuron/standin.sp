* Single-pole stand-in for the neuron's OTA, ideal elements only
* 200 uS into 0.8 pF of its own, sourcing 36 uA and sinking 28 uA: 37 V/us and 29 V/us with 171.4 fF
.subckt ota VDD VSS INP INN OUT IBIAS
bout VSS OUT I = min(max(200u*(v(INP) - v(INN)), -28u), 36u)
cown OUT VSS 0.8p
rout OUT VSS 1G
rbias IBIAS VSS 100k
.ends ota
