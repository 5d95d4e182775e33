* OTA loop gain, unity-gain loop broken at INN by Tian's probe
.param vdd=3.3 cload=3p

xdut VDD 0 INP INN OUT IBIAS ota
vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
vinp INP 0 {vdd/2}
cload OUT 0 {cload}

* Probe INN with a series voltage source and a shunt current source
vprobe INN OUT dc 0 ac 1
iprobe 0 INN dc 0 ac 0

.options klu

.control
set num_threads=1

* Inject a voltage
ac dec 50 10 10g
let voltage_ratio = -v(out)/v(inn)

* Inject a current. The probe's share returns through the loop, and the rest enters INN.
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 10 10g
let returned = i(vprobe)
let entering = 1 - i(vprobe)

* Combine both into the loop gain, after Tian: T = (Tv Ti - 1)/(Tv + Ti + 2) with Ti = returned/entering,
* multiplied through by entering, which is zero for an input with no load
let tv = ac1.voltage_ratio
let loop = (tv*returned - entering)/(tv*entering + returned + 2*entering)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

meas ac dc_gain_db find loop_db at=10
meas ac ugb_hz when loop_db=0 fall=1
meas ac phase_at_ugb find loop_deg when loop_db=0 fall=1
let ugb_mhz = ugb_hz/1e6
let pm_deg = 180 + phase_at_ugb
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
