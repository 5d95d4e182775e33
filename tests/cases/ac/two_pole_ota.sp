* Two-pole stand-in for the OTA, ideal elements only
* First stage: 1 mS into 1 kOhm and 3 pF, a pole at 53.05 MHz and a gain of 1
* Second stage: 1 mS into 1 MOhm, with the bench's 3 pF on OUT
.subckt ota VDD VSS INP INN OUT IBIAS
gfirst VSS mid INP INN 1m
rmid mid VSS 1k
cmid mid VSS 3p
gsecond VSS OUT mid VSS 1m
rout OUT VSS 1Meg
rbias IBIAS VSS 1Meg
.ends ota
