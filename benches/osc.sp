Siaquad oscillator at code 32, TM off
.param code=32 tm=0 cb=1 rng=0
.include benches/harness.inc

.tran 2n 31u
.control
set wr_singlescale
set wr_vecnames
save v(vo1) v(vo2)

* headroom nodes: drains of the DAC reference and of the tails, and the devices' own vdsat
save v(vdd) v(xdut.idac) v(xdut.xap.ota_tail) v(xdut.xli.ota_tail)
save v(xdut.xap.tail_a) v(xdut.xap.tail_b) v(xdut.xli.tail_a) v(xdut.xli.tail_b)
save @m.xdut.xbias.xdac_src.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xap.xobt1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xli.xobt1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xap.xdta1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xap.xdtb1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xli.xdta1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xli.xdtb1.msky130_fd_pr__pfet_01v8_lvt[vdsat]

run
wrdata osc.txt v(vo1) v(vo2)

* least headroom over the settled window, source-drain voltage less vdsat, in mV
let dac_src = 1000 * (v(vdd) - v(xdut.idac) - abs(@m.xdut.xbias.xdac_src.msky130_fd_pr__pfet_01v8[vdsat]))
let ota1_tail = 1000 * (v(vdd) - v(xdut.xap.ota_tail) - abs(@m.xdut.xap.xobt1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let ota2_tail = 1000 * (v(vdd) - v(xdut.xli.ota_tail) - abs(@m.xdut.xli.xobt1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let dda1_tail_a = 1000 * (v(vdd) - v(xdut.xap.tail_a) - abs(@m.xdut.xap.xdta1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let dda1_tail_b = 1000 * (v(vdd) - v(xdut.xap.tail_b) - abs(@m.xdut.xap.xdtb1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let dda2_tail_a = 1000 * (v(vdd) - v(xdut.xli.tail_a) - abs(@m.xdut.xli.xdta1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let dda2_tail_b = 1000 * (v(vdd) - v(xdut.xli.tail_b) - abs(@m.xdut.xli.xdtb1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
meas tran headroom_dac_src_mv min dac_src from=20u
meas tran headroom_ota1_tail_mv min ota1_tail from=20u
meas tran headroom_ota2_tail_mv min ota2_tail from=20u
meas tran headroom_dda1_tail_a_mv min dda1_tail_a from=20u
meas tran headroom_dda1_tail_b_mv min dda1_tail_b from=20u
meas tran headroom_dda2_tail_a_mv min dda2_tail_a from=20u
meas tran headroom_dda2_tail_b_mv min dda2_tail_b from=20u

* least of each pair and of all, written out so that a failed measure leaves no figure
let headroom_dda1_tail_mv = (headroom_dda1_tail_a_mv + headroom_dda1_tail_b_mv - abs(headroom_dda1_tail_a_mv - headroom_dda1_tail_b_mv)) / 2
let headroom_dda2_tail_mv = (headroom_dda2_tail_a_mv + headroom_dda2_tail_b_mv - abs(headroom_dda2_tail_a_mv - headroom_dda2_tail_b_mv)) / 2
let ota_tails = (headroom_ota1_tail_mv + headroom_ota2_tail_mv - abs(headroom_ota1_tail_mv - headroom_ota2_tail_mv)) / 2
let dda_tails = (headroom_dda1_tail_mv + headroom_dda2_tail_mv - abs(headroom_dda1_tail_mv - headroom_dda2_tail_mv)) / 2
let tails = (ota_tails + dda_tails - abs(ota_tails - dda_tails)) / 2
let headroom_least_mv = (headroom_dac_src_mv + tails - abs(headroom_dac_src_mv - tails)) / 2
print headroom_dda1_tail_mv headroom_dda2_tail_mv headroom_least_mv
.endc
.end
