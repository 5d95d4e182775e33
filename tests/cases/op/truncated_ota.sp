* OTA netlist cut short inside a device line

.subckt ota VDD VSS INP INN OUT IBIAS
X0 OUT INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
X1 OUT IBIAS sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
.ends
