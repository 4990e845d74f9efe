Siaquad test mode: 16 x FOUT with TM on against Vo1 with TM off, code 32
.param code=32 tm=1
.include benches/harness.inc

.option trtol=1 chgtol=1e-16

.control

* TM on: FOUT from its third rising edge, two periods of about 8 us
* The divider's flip-flops miscount in ngspice with the default truncation error
* control at a 1 ns step or more, so trtol is tightened for the whole deck.
* divider_error_pct compares FOUT with Vo1 in the same run and shows a miscount.
save v(fout) v(vo1) xdut.vref
tran 2n 44u
meas tran tf3 when v(fout)=0.9 rise=3
meas tran tf5 when v(fout)=0.9 rise=5
meas tran tv1 when v(vo1)=v(xdut.vref) rise=1 td=$&tf3
meas tran tv33 when v(vo1)=v(xdut.vref) rise=33 td=$&tf3
let f_fout16_mhz = 16*2/(tf5 - tf3)/1e6
let f_vo1_tm_mhz = 32/(tv33 - tv1)/1e6
let divider_error_pct = 100*(f_fout16_mhz - f_vo1_tm_mhz)/f_vo1_tm_mhz
print f_fout16_mhz f_vo1_tm_mhz divider_error_pct
set tm_on_plot = $curplot

* TM off: Vo1 over 20 cycles once the amplitude has settled
alterparam tm=0
reset
save v(vo1) xdut.vref
tran 2n 27u
meas tran tv1off when v(vo1)=v(xdut.vref) rise=1 td=15u
meas tran tv21off when v(vo1)=v(xdut.vref) rise=21 td=15u
let f_vo1_mhz = 20/(tv21off - tv1off)/1e6
let fout_error_pct = 100*({$tm_on_plot}.f_fout16_mhz - f_vo1_mhz)/f_vo1_mhz
let tm_shift_pct = 100*({$tm_on_plot}.f_vo1_tm_mhz - f_vo1_mhz)/f_vo1_mhz
print f_vo1_mhz fout_error_pct tm_shift_pct
.endc

.end
