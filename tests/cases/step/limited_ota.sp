* Single-pole stand-in for the OTA with a current limit, ideal elements only
* 1 mS into the bench's 3 pF, limited to 90 uA: 30 V/us, tau 3 ns, 53.05 MHz in unity gain
.subckt ota VDD VSS INP INN OUT IBIAS
bout VSS OUT I = min(max(1m*(v(INP) - v(INN)), -90u), 90u)
rout OUT VSS 1G
rbias IBIAS VSS 1Meg
.ends ota
