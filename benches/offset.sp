Siaquad offsets at the DC operating point, code 32, TM off
.param code=32 tm=0 cb=1 rng=0
.include benches/harness.inc

* EN high from the start
* The harness ramps EN at 1 us, so its source is given a DC value at the supply,
* which the operating point takes in place of the ramp.
.csparam en_level={vdd}

* The amplitude loop's hold latch has no set input at DC, so gmin stepping leaves
* it held, running or in between from seed to seed. Only OTA2's tail current
* follows it, which moves x by up to about 1 mV and OTA2's input by less than
* 0.05 mV. Gmin stepping must stay on (no gminsteps=0), because source stepping
* stalls on the latch for some seeds and ngspice then falls back to a transient.

.control
alter ven dc = $&en_level
op

* OTA2's input, OTA1's balance, DDA1's output error and x against the loop's level
let ota2_input_mv = 1000 * (v(xdut.x) - v(xdut.ap))
let ota1_mv = 1000 * (v(vo1) - v(xdut.x))
let dda1_mv = 1000 * (v(xdut.ap) - (2 * v(vo1) - v(xdut.x)))
let x_mv = 1000 * (v(xdut.x) - v(xdut.vref))
print ota2_input_mv ota1_mv dda1_mv x_mv
.endc
.end
