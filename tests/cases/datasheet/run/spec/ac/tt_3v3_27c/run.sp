* Loop gain of a two-pole stand-in, laid out as a sign-off run's ac deck
.include cells.spice
xdut IN OUT ota
vin IN 0 dc 0 ac 1
.control
ac dec 20 10 10g
let loop = v(out)/v(in)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugb_hz when loop_db=0 fall=1
meas ac phase_at_ugb find loop_deg when loop_db=0 fall=1
let ugb_mhz = ugb_hz/1e6
let pm_deg = 180 + phase_at_ugb
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
