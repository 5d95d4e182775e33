* Linear stand-in for the OTA, ideal elements only
* 1 mS differential, 1 uS common-mode, 0.1 uS from VDD, all into 2 MOhm to VSS
.subckt ota VDD VSS INP INN OUT IBIAS
gdiff VSS OUT INP INN 1m
gcommonp VSS OUT INP VSS 0.5u
gcommonn VSS OUT INN VSS 0.5u
gsupply VSS OUT VDD VSS 0.1u
rout OUT VSS 2Meg
rbias IBIAS VSS 1Meg
.ends ota
