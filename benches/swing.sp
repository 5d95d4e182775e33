* OTA output swing, inverting unity gain
.param vdd=3.3 cload=3p

xdut VDD 0 INP INN OUT IBIAS ota
vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
vinp INP 0 {vdd/2}
rin VIN INN 10meg
rfb INN OUT 10meg
cload OUT 0 {cload}

* VIN ramps from 0 V to VDD in 4 ms; a 1 ms ramp put the upper limit 10 mV above a dc sweep's,
* as OUT leaves the rail
vin VIN 0 pwl(0 0 10u 0 4.01m {vdd})

.options klu

.control
set num_threads=1

* Sweep by a slow ramp: a dc sweep of the extracted netlist falls back to gmin stepping at
* nearly every point under signoff's simulator settings and takes 13 to 25 minutes a corner
tran 5u 4.01m 10u 2u

* Resample onto even steps of VIN and write VIN, OUT and VDD for benches/swing.py
linearize v(vin) v(out) v(vdd)
let vin_sweep = v(vin)
setscale vin_sweep
set wr_singlescale
set wr_vecnames
wrdata swing_sweep.txt v(out) v(vdd)
.endc
.end
