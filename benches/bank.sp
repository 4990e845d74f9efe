Siaquad capacitor bank: capacitance of x and z1 at the eight bank settings, loop held at DC
.param code=32 tm=0
.include cells/siaquad.spice
.include cells/dac.spice
.include build/digital/fout_divider.spice

* supply, and EN held high so that the loop sits at its DC operating point
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 100
vtm tm_src 0 {vdd*tm}
rtm tm_src tm 100
vd0 d0_src 0 {vdd*(floor(code/1)-2*floor(code/2))}
vd1 d1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 d2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 d3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd4 d4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd5 d5_src 0 {vdd*(floor(code/32)-2*floor(code/64))}
rd0 d0_src d0 100
rd1 d1_src d1 100
rd2 d2_src d2 100
rd3 d3_src d3 100
rd4 d4_src d4 100
rd5 d5_src d5 100
vcb0 cb0_src 0 0
vcb1 cb1_src 0 0
vrng rng_src 0 0
rcb0 cb0_src cb0 100
rcb1 cb1_src cb1 100
rrng rng_src rng 100

* bench current 10 uA through 10 Mohm || 1 pF
iref 0 iref 10u
rsrc iref 0 10Meg
csrc iref 0 1p

xdut vdd 0 iref en tm d0 d1 d2 d3 d4 d5 cb0 cb1 rng vo1 vo2 fout siaquad

* pin loads
cvo1 vo1 0 0.2p
cvo2 vo2 0 0.2p
cfout fout 0 5p

* Probes. Each loop node is driven through 1 F from its own source, which leaves the
* operating point alone. The other node's source is an AC short, so each run gives one
* node's short-circuit admittance.
* That admittance still carries the OTAs' lag: OTA2 at the amplitude loop's full gain
* adds about 1.6 pF to x and OTA1 takes about 0.7 pF off z1. The steps read about 0.4
* points under the oscillator's, and C2/C1 here is not the ratio of the MIM.
vpx px 0 dc 0 ac 1
cpx px xdut.x 1
vpz pz 0 dc 0 ac 0
cpz pz vo1 1

* One bank alone for the real part of its own switches. Its top is an AC source
* at 0 V DC, which the MIM blocks from the switches. In the whole circuit RNG also
* doubles the amplitude loop's return resistors on x, whose change would read as
* the copy's switch.
vbank tbank 0 dc 0 ac 1
xbank tbank 0 vdd cb0 cb1 rng en cap_bank

* Source stepping finds the loop's DC point in about half the time that gmin
* stepping takes, and each of the sixteen AC runs redoes it.
.option gminsteps=0

.control
op
let supply = v(vdd)
set results = $curplot

* Entry s holds setting s at 2 MHz and entry s + 8 the same setting at 1 MHz.
* Settings 0 to 3 are CB = 0 to 3 with RNG low, settings 4 to 7 the same with RNG high.
let cx = vector(16) * 0
let gx = vector(16) * 0
let cz = vector(16) * 0
let gz = vector(16) * 0
let cb = vector(16) * 0
let gb = vector(16) * 0
let setting = 0
while setting < 8
  let level = supply * (setting % 2)
  alter vcb0 dc = $&level
  let level = supply * (floor(setting / 2) % 2)
  alter vcb1 dc = $&level
  let level = supply * floor(setting / 4)
  alter vrng dc = $&level

  alter vpx acmag = 1
  alter vpz acmag = 0
  ac lin 3 1meg 2meg
  set point = $curplot
  setplot $results
  let y = -{$point}.i(vpx)
  let cx[setting] = imag(y[2]) / (2 * pi * 2e6)
  let gx[setting] = real(y[2])
  let cx[setting + 8] = imag(y[0]) / (2 * pi * 1e6)
  let gx[setting + 8] = real(y[0])
  let y = -{$point}.i(vbank)
  let cb[setting] = imag(y[2]) / (2 * pi * 2e6)
  let gb[setting] = real(y[2])
  let cb[setting + 8] = imag(y[0]) / (2 * pi * 1e6)
  let gb[setting + 8] = real(y[0])
  destroy $point

  alter vpx acmag = 0
  alter vpz acmag = 1
  ac lin 3 1meg 2meg
  set point = $curplot
  setplot $results
  let y = -{$point}.i(vpz)
  let cz[setting] = imag(y[2]) / (2 * pi * 2e6)
  let gz[setting] = real(y[2])
  let cz[setting + 8] = imag(y[0]) / (2 * pi * 1e6)
  let gz[setting + 8] = real(y[0])
  destroy $point
  let setting = setting + 1
end

* node capacitances, each range at its own frequency
let c_x_pf = cx * 1e12
let c_z1_pf = cz * 1e12
let c_x_cb0_pf = c_x_pf[0]
let c_x_cb1_pf = c_x_pf[1]
let c_x_cb2_pf = c_x_pf[2]
let c_x_cb3_pf = c_x_pf[3]
let c_x_1m_cb0_pf = c_x_pf[12]
let c_x_1m_cb1_pf = c_x_pf[13]
let c_x_1m_cb2_pf = c_x_pf[14]
let c_x_1m_cb3_pf = c_x_pf[15]
let c_z1_cb0_pf = c_z1_pf[0]
let c_z1_cb1_pf = c_z1_pf[1]
let c_z1_cb2_pf = c_z1_pf[2]
let c_z1_cb3_pf = c_z1_pf[3]
let c_z1_1m_cb0_pf = c_z1_pf[12]
let c_z1_1m_cb1_pf = c_z1_pf[13]
let c_z1_1m_cb2_pf = c_z1_pf[14]
let c_z1_1m_cb3_pf = c_z1_pf[15]
print c_x_cb0_pf c_x_cb1_pf c_x_cb2_pf c_x_cb3_pf c_x_1m_cb0_pf c_x_1m_cb1_pf c_x_1m_cb2_pf c_x_1m_cb3_pf
print c_z1_cb0_pf c_z1_cb1_pf c_z1_cb2_pf c_z1_cb3_pf c_z1_1m_cb0_pf c_z1_1m_cb1_pf c_z1_1m_cb2_pf c_z1_1m_cb3_pf

* Coarse steps in frequency. The loop runs at 1/sqrt(C1 C2) for a given gm1 and R,
* so a step is the ratio of the products at neighbouring settings.
let product_2m = sqrt(cx[0,3] * cz[0,3])
let product_1m = sqrt(cx[12,15] * cz[12,15])
let step_low = (product_2m[1,3] / product_2m[0,2] - 1) * 100
let step_high = (product_1m[1,3] / product_1m[0,2] - 1) * 100
let step_low_min = vecmin(step_low)
let step_high_min = vecmin(step_high)
let step_low_max = vecmax(step_low)
let step_high_max = vecmax(step_high)
let step_min_pct = (step_low_min + step_high_min - abs(step_low_min - step_high_min)) / 2
let step_max_pct = (step_low_max + step_high_max + abs(step_low_max - step_high_max)) / 2
print step_min_pct step_max_pct
* span of the four settings, which with the fine range covers the corners' spread
let span_low = product_2m[3] / product_2m[0]
let span_high = product_1m[3] / product_1m[0]
let span = (span_low + span_high - abs(span_low - span_high)) / 2
print span

* ratio of the ranges at each CB, and its worst distance from one half
let ratio = product_2m / product_1m
let range_ratio_cb0 = ratio[0]
let range_ratio_cb1 = ratio[1]
let range_ratio_cb2 = ratio[2]
let range_ratio_cb3 = ratio[3]
let range_error_pct = vecmax(abs(ratio / 0.5 - 1)) * 100
print range_ratio_cb0 range_ratio_cb1 range_ratio_cb2 range_ratio_cb3 range_error_pct

* C2/C1 over all eight settings
let c2_c1_low = cx[0,3] / cz[0,3]
let c2_c1_high = cx[12,15] / cz[12,15]
let c2_c1_most = (vecmax(c2_c1_low) + vecmax(c2_c1_high) + abs(vecmax(c2_c1_low) - vecmax(c2_c1_high))) / 2
let c2_c1_least = (vecmin(c2_c1_low) + vecmin(c2_c1_high) - abs(vecmin(c2_c1_low) - vecmin(c2_c1_high))) / 2
let c2_c1_spread_pct = (c2_c1_most / c2_c1_least - 1) * 100
print c2_c1_spread_pct

* Switched real part as a phase, omega R_on C, of each group that a bit adds, on
* the bank alone: the coarse units at 2 MHz with RNG low, and with RNG high at 1 MHz
* the copy's fixed part and the coarse units of both sets.
let on = vector(5)
let off = vector(5)
let omega = vector(5) * 0 + 2 * pi * 1e6
let on[0] = 1
let on[1] = 2
let on[2] = 12
let on[3] = 13
let on[4] = 14
let off[0] = 0
let off[1] = 0
let off[2] = 8
let off[3] = 12
let off[4] = 12
let omega[0] = 2 * pi * 2e6
let omega[1] = 2 * pi * 2e6
let phase = vector(5) * 0
let group = 0
while group < 5
  let a = on[group]
  let b = off[group]
  let phase[group] = (gb[a] - gb[b]) / (omega[group] * (cb[a] - cb[b]))
  let group = group + 1
end
let phase_coarse_mrad = vecmax(abs(phase[0,1])) * 1000
let phase_1m_mrad = vecmax(abs(phase[2,4])) * 1000
let switch_phase_mrad = (phase_coarse_mrad + phase_1m_mrad + abs(phase_coarse_mrad - phase_1m_mrad)) / 2
print phase_coarse_mrad phase_1m_mrad switch_phase_mrad
.endc
.end
