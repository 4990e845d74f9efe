* DAC DC transfer over all 64 codes
.include cells/dac.spice

* Supplies. The DAC has its own source, so idd leaves out IREFD and the outputs.
vdac vdd_dac 0 {vdd}
vbench vdd_bench 0 {vdd}

* Reference, 7.5 uA (what the bias block gives at tt) with 10 Mohm || 1 pF
iref vdd_bench irefd dc 7.5u
rref vdd_bench irefd 10meg
cref vdd_bench irefd 1p

* Outputs at the pfet diode level of the receiving blocks (1.28 and 1.30 V at tt, code 32)
vout1 iout1 0 1.28
vout2 iout2 0 1.3

* Logic through 100 ohm with 2 ns edges
ven en_src 0 dc {vdd} pulse(0 {vdd} 0 2n 2n 1 2)
ren en_src en 100
vd0 d0_src 0 dc 0 pulse(0 {vdd} 0 2n 2n 1 2)
rd0 d0_src d0 100
vd1 d1_src 0 dc 0 pulse(0 {vdd} 0 2n 2n 1 2)
rd1 d1_src d1 100
vd2 d2_src 0 dc 0 pulse(0 {vdd} 0 2n 2n 1 2)
rd2 d2_src d2 100
vd3 d3_src 0 dc 0 pulse(0 {vdd} 0 2n 2n 1 2)
rd3 d3_src d3 100
vd4 d4_src 0 dc 0 pulse(0 {vdd} 0 2n 2n 1 2)
rd4 d4_src d4 100
vd5 d5_src 0 dc 0 pulse(0 {vdd} 0 2n 2n 1 2)
rd5 d5_src d5 100

xdut vdd_dac 0 irefd d0 d1 d2 d3 d4 d5 iout1 iout2 en dac

.control
op
set results = $curplot
let high = v(vdd_dac)
let i1 = vector(64) * 0
let i2 = vector(64) * 0
let idd = vector(64) * 0

* Step the code by count. Each op makes its own plot, which is read back and dropped.
let code = 0
while code < 64
  let level = high * (floor(code / 1) % 2)
  alter vd0 dc = $&level
  let level = high * (floor(code / 2) % 2)
  alter vd1 dc = $&level
  let level = high * (floor(code / 4) % 2)
  alter vd2 dc = $&level
  let level = high * (floor(code / 8) % 2)
  alter vd3 dc = $&level
  let level = high * (floor(code / 16) % 2)
  alter vd4 dc = $&level
  let level = high * (floor(code / 32) % 2)
  alter vd5 dc = $&level
  op
  set point = $curplot
  setplot $results
  let i1[code] = -{$point}.vout1#branch
  let i2[code] = -{$point}.vout2#branch
  let idd[code] = -{$point}.vdac#branch
  destroy $point
  let code = code + 1
end
wrdata dac_i1.txt i1*1e6 vs vector(64)

* Linearity on IOUT1
let lsb = (i1[63] - i1[0]) / 63
let steps = i1[1,63] - i1[0,62]
let dnl = steps / lsb - 1
let dnl_lsb = vecmin(dnl)
print dnl_lsb
let dnl_lsb = vecmax(dnl)
print dnl_lsb
let falling = steps le 0
let nonmonotonic_steps = mean(falling) * length(falling)
print nonmonotonic_steps

* Levels, ratio and supply
let i_code0_ua = i1[0] * 1e6
let i_code32_ua = i1[32] * 1e6
let i_code63_ua = i1[63] * 1e6
* IOUT2 is 0.375 of IOUT1 by its device widths
let ratio_error_pct = abs(i2[32] / (0.375 * i1[32]) - 1) * 100
let idd_dac_ua = idd[32] * 1e6
print i_code0_ua i_code32_ua i_code63_ua ratio_error_pct idd_dac_ua
.endc
.end
