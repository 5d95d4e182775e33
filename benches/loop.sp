* Integrator loop gain, broken between INN and MEM by Tian's probe, switch open and then closed
.param vdd=3.3 v_reset=2.0 v_threshold=1.0 ibias=5u icmp=1u ileak=0.0591n

xdut VDD 0 VRST VTH INN MEM OUT SW SWB IBIAS ILEAK integrator
vdd VDD 0 {vdd}
vrst VRST 0 {v_reset}
vth VTH 0 {v_threshold}
ibias VDD IBIAS {ibias}
ileak VDD ILEAK {ileak}
vsw SW 0 0
vswb SWB 0 {vdd}
.csparam supply={vdd}

* Load OUT with the neuron's own comparator, its decision held
xcmp VDD 0 VTH OUT IBCMP CMP HOLD comparator
icmp VDD IBCMP {icmp}
vhold HOLD 0 0

* Hold OUT half way down the ramp while the switch is open. 10 Mohm is some 2,500 times the membrane
* capacitor's impedance at the unity gain (about 40 MHz), so it leaves the loop there alone.
rdc OUT MEM 10meg
idc 0 MEM {(v_reset - v_threshold)/2/10meg}

* Probe with a series voltage source and a shunt current source
vprobe INN MEM dc 0 ac 1
iprobe 0 INN dc 0 ac 0

.options klu

.control
set num_threads=1

* Measure with the switch open
ac dec 50 10 10g
let voltage_ratio = -v(mem)/v(inn)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 10 10g
let returned = i(vprobe)
let entering = 1 - i(vprobe)
let tv = ac1.voltage_ratio
let loop = (tv*returned - entering)/(tv*entering + returned + 2*entering)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugb_integrate_hz when loop_db=0 fall=1
meas ac phase_integrate find loop_deg when loop_db=0 fall=1
let pm_integrate_deg = 180 + phase_integrate
echo "pm_integrate_deg = $&pm_integrate_deg"

* Measure again with the switch closed
alter vsw dc = $&supply
alter vswb dc = 0
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 50 10 10g
let voltage_ratio = -v(mem)/v(inn)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 10 10g
let returned = i(vprobe)
let entering = 1 - i(vprobe)
let tv = ac3.voltage_ratio
let loop = (tv*returned - entering)/(tv*entering + returned + 2*entering)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugb_reset_hz when loop_db=0 fall=1
meas ac phase_reset find loop_deg when loop_db=0 fall=1
let pm_reset_deg = 180 + phase_reset
echo "pm_reset_deg = $&pm_reset_deg"
.endc
.end
