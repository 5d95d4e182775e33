* Leaky integrate-and-fire neuron at 100 nA, spike rate, reset error and supply current
.param vdd=3.3 v_reset=2.0 v_threshold=1.0 ibias=5u icmp=1u itimer=2u ileak=0.0591n

xdut VDD 0 MEM VRST VTH IBIAS IBCMP ITIMER ILEAK SPIKE neuron
vdd VDD 0 {vdd}
vrst VRST 0 {v_reset}
vth VTH 0 {v_threshold}
ibias VDD IBIAS {ibias}
icmp VDD IBCMP {icmp}
itimer VDD ITIMER {itimer}
ileak VDD ILEAK {ileak}
iin 0 MEM dc 100n

* Start in a reset with the timer empty. Without it the operating point can balance the latch,
* the switch and the comparator half way, where a transient without noise stays.
.ic v(xdut.q)=3 v(xdut.xt.ct)=0

* Gear's method, because the trapezoidal rule rings on the logic's edges when the step is long
.options klu method=gear

.control
set num_threads=1

* Run 100 nA with the step held to 1 ns through every reset. The run starts in a reset, and the
* rate and supply are taken from the second spike on.
tran 1n 72u 0 1n
meas tran t2 when v(spike)=1.5 rise=2
meas tran t5 when v(spike)=1.5 rise=5
let rate_100n_khz = 3/(t5 - t2)/1e3
echo "rate_100n_khz = $&rate_100n_khz"
meas tran supply avg i(vdd) from=t2 to=t5
let supply_ua = -supply*1e6
echo "supply_ua = $&supply_ua"

* Read the membrane 5 ns after each reset has ended, from the second spike's on
let membrane = v(xdut.out) - v(mem)
meas tran f3 when v(spike)=1.5 fall=3
meas tran f4 when v(spike)=1.5 fall=4
meas tran f5 when v(spike)=1.5 fall=5
meas tran f6 when v(spike)=1.5 fall=6
let a3 = f3 + 5n
let a4 = f4 + 5n
let a5 = f5 + 5n
let a6 = f6 + 5n
meas tran e3 find membrane at=$&a3
meas tran e4 find membrane at=$&a4
meas tran e5 find membrane at=$&a5
meas tran e6 find membrane at=$&a6
let reset_error_mv = 1000*abs(e3 + e4 + e5 + e6)/4
echo "reset_error_mv = $&reset_error_mv"
.endc
.end
