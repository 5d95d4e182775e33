* Leaky integrate-and-fire neuron at 1 nA, spike rate
.param vdd=3.3 v_reset=2.0 v_threshold=1.0 ibias=5u icmp=1u itimer=2u ileak=0.0591n

xdut VDD 0 MEM VRST VTH IBIAS IBCMP ITIMER ILEAK SPIKE neuron
vdd VDD 0 {vdd}
vrst VRST 0 {v_reset}
vth VTH 0 {v_threshold}
ibias VDD IBIAS {ibias}
icmp VDD IBCMP {icmp}
itimer VDD ITIMER {itimer}
ileak VDD ILEAK {ileak}
iin 0 MEM dc 1n

* Start in a reset with the timer empty. Without it the operating point can balance the latch,
* the switch and the comparator half way, where a transient without noise stays.
.ic v(xdut.q)=3 v(xdut.xt.ct)=0

* Gear's method, because the trapezoidal rule rings on the logic's edges when the step is long
.options klu method=gear

.control
set num_threads=1

* Run 1 nA. With Gear's method a step of 100 ns gives the rate of a 10 ns step within 0.1 %.
tran 100n 6m 0 100n
meas tran n2 when v(spike)=1.5 rise=2
meas tran n4 when v(spike)=1.5 rise=4
let rate_1n_khz = 2/(n4 - n2)/1e3
echo "rate_1n_khz = $&rate_1n_khz"
.endc
.end
