* OTA input offset, unity-gain follower at VDD/2
.param vdd=3.3 cload=3p

xdut VDD 0 INP OUT OUT IBIAS ota
vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
vinp INP 0 {vdd/2}
cload OUT 0 {cload}

.options klu

.control
set num_threads=1
op

* Take the offset as OUT minus INP. A failed op leaves no v(out), and the error voids the sample.
let vos_mv = 1000*(v(out) - v(inp))
echo "vos_mv = $&vos_mv"
.endc
.end
