Siaquad oscillator at codes 0 and 63, TM off
.param code=0 tm=0 cb=1 rng=0
.include benches/harness.inc

.tran 2n 31u
.control
set wr_singlescale
set wr_vecnames
save v(vo1) v(vo2)
run
wrdata code0.txt v(vo1) v(vo2)
alterparam code=63
reset
run
wrdata code63.txt v(vo1) v(vo2)
.endc
.end
