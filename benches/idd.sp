Siaquad supply current at code 32, TM off
.param code=32 tm=0 cb=1 rng=0
.include benches/harness.inc

* mean over whole cycles of the settled oscillator
.tran 4n 20u
.control
save i(vdd)
run
meas tran idd avg i(vdd) from=15u to=20u
let idd_ua = -idd * 1e6
print idd_ua
.endc
.end
