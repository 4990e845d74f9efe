Siaquad amplitude loop: reference step at codes 0, 32 and 63, and at code 32 in the 1.00 MHz range
.param code=0 tm=0 cb=1 rng=0
.include benches/harness.inc

* The amplitude reference (vdca above the detector's DC level vdc) is raised by
* about 10% once the envelope has settled. A floating current between the two
* taps moves their difference and nothing in the oscillator loop. The step comes
* at 20 us in the 2.00 MHz range and at 24 us in the 1.00 MHz range, where the
* envelope settles later, and the envelope is judged 10 to 14 us after it.
.param istep=210n tstep=20u
istep xdut.vdc xdut.vdca pwl(0 0 {tstep} 0 {tstep+0.2u} {istep})

.tran 4n 34u
.control
set wr_singlescale
set wr_vecnames
save v(vo2) v(xdut.vdc) v(xdut.vdca)
run
wrdata agc_code0.txt v(vo2) v(xdut.vdc) v(xdut.vdca)
alterparam code=32
reset
run
wrdata agc_code32.txt v(vo2) v(xdut.vdc) v(xdut.vdca)
alterparam code=63
reset
run
wrdata agc_code63.txt v(vo2) v(xdut.vdc) v(xdut.vdca)

* 1.00 MHz range
alterparam code=32
alterparam rng=1
alterparam tstep=24u
reset
tran 8n 38u
wrdata agc_1m.txt v(vo2) v(xdut.vdc) v(xdut.vdca)
.endc
.end
