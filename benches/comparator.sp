Siaquad comparator: hysteresis, delay and power-down

.param amp=0.06 tri=0 tmoff=8u

* supply and the bias block's 5 uA sink
* The sink's reference hangs on its own supply, so i(VDD) is the comparator's current alone.
VDD vdd 0 {vdd}
VBIAS vb 0 {vdd}
IBIAS vb nref 5u
XMR nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* test mode, high until tmoff
VTM tms 0 pwl(0 {vdd} {tmoff} {vdd} {tmoff+2n} 0)
RTM tms tm 100

* Vo1 stand-in: a 2 MHz sine or a slow triangle around vref
VINN inn 0 0.6
VSINE inp x dc 0 sin(0 {amp} 2e6)
VTRI x 0 pwl(0 0.6 5u {0.6+tri} 15u {0.6-tri} 25u {0.6+tri} 35u {0.6-tri})

XDUT vdd 0 inp inn out tm ibias comparator

* six flip-flop clock pins and wiring
CLOAD out 0 15f

.save v(inp) v(out) v(vdd) i(VDD)

.control
set wr_singlescale

* 60 mV sine, power-down at 8 us
tran 0.5n 11u
let half = v(vdd)[0]/2
meas tran d60r trig v(inp) val=0.6 td=3.1u rise=1 targ v(out) val=$&half td=3.1u rise=1
meas tran d60r8 trig v(inp) val=0.6 td=3.1u rise=8 targ v(out) val=$&half td=3.1u rise=8
meas tran d60f trig v(inp) val=0.6 td=3.1u fall=1 targ v(out) val=$&half td=3.1u fall=1
meas tran ion avg i(VDD) from=3u to=8u
meas tran ioff avg i(VDD) from=9u to=11u
let outoff = vecmax(abs(v(out)) * (time gt 8.1u))
let delay_ns = d60r*1e9
let delay_fall_ns = d60f*1e9
let delay_spread_ns = abs(d60r8 - d60r)*1e9
let idd_on_ua = -ion*1e6
let idd_off_ua = -ioff*1e6
let out_off_mv = outoff*1e3
print delay_ns delay_fall_ns delay_spread_ns idd_on_ua idd_off_ua out_off_mv

* 130 mV sine
alterparam amp=0.13
reset
tran 0.5n 8u
let half = v(vdd)[0]/2
meas tran d130r trig v(inp) val=0.6 td=3.1u rise=1 targ v(out) val=$&half td=3.1u rise=1
meas tran d130f trig v(inp) val=0.6 td=3.1u fall=1 targ v(out) val=$&half td=3.1u fall=1
let delay130_ns = d130r*1e9
let delay130_fall_ns = d130f*1e9
print delay130_ns delay130_fall_ns

* slow triangle of +-40 mV for the trip points
alterparam amp=0
alterparam tri=0.04
alterparam tmoff=100u
reset
tran 5n 36u
let half = v(vdd)[0]/2
meas tran vup find v(inp) when v(out)=$&half td=15u rise=1
meas tran vdown find v(inp) when v(out)=$&half td=5u fall=1
let hyst_mv = (vup - vdown)/2*1e3
let offset_mv = ((vup + vdown)/2 - 0.6)*1e3
print hyst_mv offset_mv
.endc

.end
