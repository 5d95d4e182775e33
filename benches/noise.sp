* OTA input-referred noise at 1 MHz, unity-gain follower
.param vdd=3.3 cload=3p

xdut VDD 0 INP OUT OUT IBIAS ota
vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
vinp INP 0 dc {vdd/2} ac 1
cload OUT 0 {cload}

* The default solver stays, because ngspice refuses a noise analysis under .options klu

.control
set num_threads=1
noise v(out) vinp lin 3 900k 1.1meg

* Copy the spectrum into an ac run of the same sweep, since meas reads no noise plot
ac lin 3 900k 1.1meg
let input_noise = noise1.inoise_spectrum
meas ac vn find input_noise at=1meg
let vn_1mhz_nv = vn*1e9
echo "vn_1mhz_nv = $&vn_1mhz_nv"
.endc
.end
