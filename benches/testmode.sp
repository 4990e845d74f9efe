Siaquad test mode: 16 x FOUT with TM on against Vo1 with TM off, code 32
.param code=32 tm=0 cb=1 rng=0
.include benches/harness.inc

* The divider's flip-flops miscount in ngspice with the default truncation error
* control at a 1 ns step or more, so trtol is tightened for the whole deck.
.option trtol=1 chgtol=1e-16

.control

* TM off: Vo1 over 16 cycles from 15 us
save v(vo1) xdut.vref
tran 2n 25u
meas tran tv1off when v(vo1)=v(xdut.vref) rise=1 td=15u
meas tran tv17off when v(vo1)=v(xdut.vref) rise=17 td=15u
let f_vo1_mhz = 16/(tv17off - tv1off)/1e6
print f_vo1_mhz
set tm_off_plot = $curplot

* TM on: one FOUT period from its third rising edge
* The fourth edge comes about 59 Vo1 periods after 2 us, so the run stops 5 periods
* later, timed from the TM-off frequency. One period reads within 0.0001% of two at
* tt and slow. divider_error_pct compares FOUT with Vo1 in the same run and shows a
* miscount.
alterparam tm=1
reset
let stop_time = 2e-6 + 64/(f_vo1_mhz*1e6)
save v(fout) v(vo1) xdut.vref
tran 2n $&stop_time
meas tran tf3 when v(fout)=0.9 rise=3
meas tran tf4 when v(fout)=0.9 rise=4
meas tran tv1 when v(vo1)=v(xdut.vref) rise=1 td=$&tf3
meas tran tv17 when v(vo1)=v(xdut.vref) rise=17 td=$&tf3
let f_fout16_mhz = 16/(tf4 - tf3)/1e6
let f_vo1_tm_mhz = 16/(tv17 - tv1)/1e6
let divider_error_pct = 100*(f_fout16_mhz - f_vo1_tm_mhz)/f_vo1_tm_mhz
let fout_error_pct = 100*(f_fout16_mhz - {$tm_off_plot}.f_vo1_mhz)/{$tm_off_plot}.f_vo1_mhz
let tm_shift_pct = 100*(f_vo1_tm_mhz - {$tm_off_plot}.f_vo1_mhz)/{$tm_off_plot}.f_vo1_mhz
print f_fout16_mhz f_vo1_tm_mhz divider_error_pct fout_error_pct tm_shift_pct
.endc

.end
