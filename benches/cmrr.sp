* OTA common-mode rejection at 100 Hz
.param vdd=3.3 cload=3p

xdut VDD 0 INP INN OUT IBIAS ota
vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
vinp INP 0 dc {vdd/2} ac 0
cload OUT 0 {cload}

* Close the follower at DC only
* 1 GH and 1 F resonate at 5 uHz. A resistor in place of the inductor would carry the
* common-mode drive into OUT and hide part of the OTA's own common-mode gain.
lfeedback OUT INN 1g
cfeedback INN CM 1
vcm CM 0 dc 0 ac 0

.options klu

.control
set num_threads=1

* Measure the differential gain, INN held by the capacitor
alter vinp acmag = 1
ac dec 10 10 1k
let differential = db(v(out)/(v(inp) - v(inn)))
meas ac differential_db find differential at=100

* Measure the common-mode gain, both inputs driven
alter vcm acmag = 1
ac dec 10 10 1k
let common = db(v(out)/(0.5*(v(inp) + v(inn))))
meas ac common_db find common at=100

let cmrr_db = ac1.differential_db - ac2.common_db
echo "cmrr_db = $&cmrr_db"
.endc
.end
