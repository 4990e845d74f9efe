Siaquad oscillator at code 32, TM off
.param code=32 tm=0 cb=1 rng=0
.include benches/harness.inc

* 4 ns bounds the step, as the trim's runs do
.tran 4n 31u
.control
set wr_singlescale
set wr_vecnames
save v(vo1) v(vo2)

* headroom: the DAC reference pfet's VDS less its vdsat, and the VDDDA tails' source-drain
* voltage. The VDDDA runs as its extracted layout, whose devices can't be probed by name.
save v(vdd) v(xdut.idac) v(xdut.xap.ota_tail) v(xdut.xli.ota_tail)
save v(xdut.xap.tail_a) v(xdut.xap.tail_b) v(xdut.xli.tail_a) v(xdut.xli.tail_b)
save @m.xdut.xbias.xdac_src.msky130_fd_pr__pfet_01v8[vdsat]

run
wrdata osc.txt v(vo1) v(vo2)

* least headroom and tail voltage over the settled window, in mV
let dac_src = 1000 * (v(vdd) - v(xdut.idac) - abs(@m.xdut.xbias.xdac_src.msky130_fd_pr__pfet_01v8[vdsat]))
let ota1_tail = 1000 * (v(vdd) - v(xdut.xap.ota_tail))
let ota2_tail = 1000 * (v(vdd) - v(xdut.xli.ota_tail))
let dda1_tail_a = 1000 * (v(vdd) - v(xdut.xap.tail_a))
let dda1_tail_b = 1000 * (v(vdd) - v(xdut.xap.tail_b))
let dda2_tail_a = 1000 * (v(vdd) - v(xdut.xli.tail_a))
let dda2_tail_b = 1000 * (v(vdd) - v(xdut.xli.tail_b))
meas tran headroom_dac_src_mv min dac_src from=20u
meas tran vsd_ota1_tail_mv min ota1_tail from=20u
meas tran vsd_ota2_tail_mv min ota2_tail from=20u
meas tran vsd_dda1_tail_a_mv min dda1_tail_a from=20u
meas tran vsd_dda1_tail_b_mv min dda1_tail_b from=20u
meas tran vsd_dda2_tail_a_mv min dda2_tail_a from=20u
meas tran vsd_dda2_tail_b_mv min dda2_tail_b from=20u

* least of each pair, written out so that a failed measure leaves no figure
let vsd_dda1_tail_mv = (vsd_dda1_tail_a_mv + vsd_dda1_tail_b_mv - abs(vsd_dda1_tail_a_mv - vsd_dda1_tail_b_mv)) / 2
let vsd_dda2_tail_mv = (vsd_dda2_tail_a_mv + vsd_dda2_tail_b_mv - abs(vsd_dda2_tail_a_mv - vsd_dda2_tail_b_mv)) / 2
print vsd_dda1_tail_mv vsd_dda2_tail_mv
.endc
.end
