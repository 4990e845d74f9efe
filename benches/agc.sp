Siaquad amplitude loop: reference step at codes 0, 32 and 63
.param code=0 tm=0 cb=1 rng=0
.include benches/harness.inc

* The amplitude reference (vrefa above the detector's DC level vdc) is raised by
* about 10% at 20 us. A floating current between the two taps moves their
* difference and nothing in the oscillator loop.
* The step can't come earlier, because at slow, code 63, the envelope still falls
* by about 0.3 mV/us at 20 us. Every corner is within 3% of its envelope change
* 10 us after the step, so the run ends at 34 us.
.param istep=40n
istep xdut.vdc xdut.vrefa pwl(0 0 20u 0 20.2u {istep})

.tran 2n 34u
.control
set wr_singlescale
set wr_vecnames
save v(vo2) v(xdut.vdc) v(xdut.vrefa)
run
wrdata agc_code0.txt v(vo2) v(xdut.vdc) v(xdut.vrefa)
alterparam code=32
reset
run
wrdata agc_code32.txt v(vo2) v(xdut.vdc) v(xdut.vrefa)
alterparam code=63
reset
run
wrdata agc_code63.txt v(vo2) v(xdut.vdc) v(xdut.vrefa)
.endc
.end
