* Single-pole stand-in for the OTA whose edges differ, ideal elements only
* 1 mS into the bench's 3 pF, sourcing 90 uA and sinking 45 uA: 30 V/us rising and 15 V/us falling
.subckt ota VDD VSS INP INN OUT IBIAS
bout VSS OUT I = min(max(1m*(v(INP) - v(INN)), -45u), 90u)
rout OUT VSS 1G
rbias IBIAS VSS 1Meg
.ends ota
