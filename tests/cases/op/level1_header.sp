* Level 1 stand-ins for the kit devices

.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
Msky130_fd_pr__nfet_g5v0d10v5 d g s b nlevel1 w={w*1e-6} l={l*1e-6}
.ends

.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
Msky130_fd_pr__pfet_g5v0d10v5 d g s b plevel1 w={w*1e-6} l={l*1e-6}
.ends

.model nlevel1 nmos level=1 vto=0.7 kp=100u
.model plevel1 pmos level=1 vto=-0.7 kp=40u
.temp 27
