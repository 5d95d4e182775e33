* OTA supply rejection at 100 Hz
.param vdd=3.3 cload=3p

* Only the OTA's own VSS pin sits on the ripple source, and the rest of the bench stays on ground 0
xdut VDD VSS INP INN OUT IBIAS ota
vdd VDD 0 dc {vdd} ac 0
vss VSS 0 dc 0 ac 0
ibias VDD IBIAS 10u
vinp INP 0 dc {vdd/2} ac 0
cload OUT 0 {cload}

* Close the follower at DC only, 1 GH and 1 F resonating at 5 uHz
lfeedback OUT INN 1g
cfeedback INN 0 1

.options klu

.control
set num_threads=1

* Measure the differential gain
alter vinp acmag = 1
ac dec 10 10 1k
let differential = db(v(out)/(v(inp) - v(inn)))
meas ac differential_db find differential at=100

* Drive a ripple on VDD
alter vinp acmag = 0
alter vdd acmag = 1
ac dec 10 10 1k
let from_vdd = db(v(out)/v(vdd))
meas ac vdd_db find from_vdd at=100

* Drive a ripple on VSS
alter vdd acmag = 0
alter vss acmag = 1
ac dec 10 10 1k
let from_vss = db(v(out)/v(vss))
meas ac vss_db find from_vss at=100

let psrr_vdd_db = ac1.differential_db - ac2.vdd_db
let psrr_vss_db = ac1.differential_db - ac3.vss_db
echo "psrr_vdd_db = $&psrr_vdd_db"
echo "psrr_vss_db = $&psrr_vss_db"
.endc
.end
