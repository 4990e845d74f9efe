Siaquad oscillator at code 32, TM off
.param code=32 tm=0
.include benches/harness.inc

.tran 2n 31u
.control
set wr_singlescale
set wr_vecnames
save v(vo1) v(vo2)
run
wrdata osc.txt v(vo1) v(vo2)
.endc
.end
