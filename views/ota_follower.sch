v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {OTA as a unity-gain follower at tt} -120 -160 0 0 0.4 0.4 {}
C {ota.sym} 300 0 0 0 {name=x1}
C {devices/lab_pin.sym} 300 -60 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 300 60 0 0 {name=l1 lab=0}
C {devices/lab_pin.sym} 220 -20 0 0 {name=p2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 20 0 0 {name=p3 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 220 40 0 0 {name=p4 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 380 0 0 1 {name=p5 sig_type=std_logic lab=out}
C {devices/capa.sym} 480 30 0 0 {name=CL
m=1
value=3p
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 0 0 1 {name=p6 sig_type=std_logic lab=out}
C {devices/gnd.sym} 480 60 0 0 {name=l2 lab=0}
C {devices/vsource.sym} -100 30 0 0 {name=VDD value=3.3 savecurrent=false}
C {devices/lab_pin.sym} -100 0 0 0 {name=p7 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -100 60 0 0 {name=l3 lab=0}
C {devices/vsource.sym} 0 30 0 0 {name=VINP value=1.65 savecurrent=false}
C {devices/lab_pin.sym} 0 0 0 0 {name=p8 sig_type=std_logic lab=inp}
C {devices/gnd.sym} 0 60 0 0 {name=l4 lab=0}
C {devices/isource.sym} 100 30 0 0 {name=IREF value=10u}
C {devices/lab_pin.sym} 100 0 0 0 {name=p9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 60 0 0 {name=p10 sig_type=std_logic lab=ibias}
C {devices/code_shown.sym} -120 140 0 0 {name=s1 only_toplevel=false value="
.control
op
print v(out) v(inp)
let out_inp = v(out) - v(inp)
print out_inp
.endc
"}
