* OTA step response, unity-gain follower
.param vdd=3.3 cload=3p

xdut VDD 0 INP OUT OUT IBIAS ota
vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
cload OUT 0 {cload}

* 1.4 V to 2.4 V and back with 1 ns edges, 1 us a level, then a 10 mV step at VDD/2
vinp INP 0 pwl(0 1.4 1u 1.4 1.001u 2.4 2u 2.4 2.001u 1.4 3u 1.4 3.001u {vdd/2} 3.5u {vdd/2} 3.501u {vdd/2+0.01})

.options klu

.control
set num_threads=1
tran 1n 4u

* Measure slew from 20 % to 80 % of each edge
meas tran rise_from when v(out)=1.6 rise=1 from=1u to=2u
meas tran rise_to when v(out)=2.2 rise=1 from=1u to=2u
meas tran fall_from when v(out)=2.2 fall=1 from=2u to=3u
meas tran fall_to when v(out)=1.6 fall=1 from=2u to=3u
let slew_rise_v_us = 0.6/(rise_to - rise_from)/1e6
let slew_fall_v_us = 0.6/(fall_to - fall_from)/1e6

* Measure settling to 1 mV of the level's end. An output still drifting there has not settled,
* so a measure that cannot complete stands in and voids the run.
meas tran high find v(out) at=1.99u
meas tran high_before find v(out) at=1.89u
meas tran low find v(out) at=2.99u
meas tran low_before find v(out) at=2.89u
let drift = max(abs(high - high_before), abs(low - low_before))
if drift > 5e-4
  meas tran unsettled when v(out)=1e3
  let drift = unsettled
end
let rise_error = abs(v(out) - high)
let fall_error = abs(v(out) - low)
meas tran rise_settled when rise_error=1m fall=last from=1u to=1.99u
meas tran fall_settled when fall_error=1m fall=last from=2u to=2.99u
let settle_ns = max(rise_settled - 1u, fall_settled - 2u)*1e9

* Find the unity-gain frequency from the small step. The area between the normalised response and its
* final value is the loop's time constant 1/(2 pi UGB), whatever its second pole, counted from
* the middle of the input edge.
meas tran small_base find v(out) at=3.49u
meas tran small_top find v(out) at=3.99u
let small_error = 1 - (v(out) - small_base)/(small_top - small_base)
meas tran small_tau integ small_error from=3.5005u to=3.99u
let ugb_tau_mhz = 1/(2*pi*small_tau)/1e6

echo "slew_rise_v_us = $&slew_rise_v_us"
echo "slew_fall_v_us = $&slew_fall_v_us"
echo "settle_ns = $&settle_ns"
echo "ugb_tau_mhz = $&ugb_tau_mhz"
.endc
.end
