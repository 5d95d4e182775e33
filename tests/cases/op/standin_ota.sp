* Stand-in OTA for the op bench

.subckt ota VDD VSS INP INN OUT IBIAS
* supply load of exactly 100 uA at 3.3 V
R1 VDD VSS 33k
* bias return, INP buffer and output load
R2 IBIAS VSS 10k
R3 INP OUT 1k
R4 OUT VSS__2 100k
* diode-connected input device and a p-channel device held off
X0 INP INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=1
X1 IBIAS VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5
+ ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=1
* dummy on two pieces of the ground net
X2 VSS__2 VSS__3 VSS__3 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=1
R5 VSS VSS__2 0.5
R6 VSS VSS__3 0.5
C1 OUT VSS 10f
.ends
