VDDDA in its Vo2 connection: DDA loop opened at WFB

* supply, EN high through 100 ohm
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 100

* bias sinks, 10 Mohm || 1 pF
* Currents from the oscillator's operating point at tt, code 32, averaged over the
* settled cycles: IOTA includes the amplitude loop's 5.4 uA.
iiota iota 0 10.07u
riota iota 0 10Meg
ciota iota 0 1p
iidda idda 0 7.29u
ridda idda 0 10Meg
cidda idda 0 1p

* inputs at the loop's DC levels
* Levels from the same operating point, scaled with the supply. Each input is held
* through 1 kohm. With VP and Z both on x, OTA2 puts a negative conductance of about
* 110 uS on x, so x needs a source well under 9 kohm or it latches to a rail at DC.
vx x_src 0 {0.5951*vdd/1.8}
vap ap_src 0 {0.6008*vdd/1.8}
vz1 z1_src 0 {0.5950*vdd/1.8}
vvref vref_src 0 {0.6004*vdd/1.8}
rx x_src x 1k
rap ap_src ap 1k
rz1 z1_src z1 1k
rvref vref_src vref 1k

* vref keeps its decoupling MIM from the top level. DP shares pair B's tail with WFB,
* and with 1 kohm alone on DP the phase margin reads about 1.2 degrees low at tt.
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* VP = x, VN = ap, Z = x, DN = z1, DP = vref, W = Vo2, WFB through the probe
xdut vdd 0 x ap x z1 vref vo2 fb iota idda en vddda
vprobe fb vo2 dc 0 ac 1
iprobe 0 vo2 dc 0 ac 0

* Vo2 pin and wire load
cvo2 vo2 0 0.2p
cw_vo2 vo2 0 30f

.control
save v(vo2) v(fb) vprobe#branch

* voltage then current injection
ac dec 40 10 20g
set voltage = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 20g
set current = $curplot

* T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -{$voltage}.v(vo2) / {$voltage}.v(fb)
let iy = -{$current}.vprobe#branch
let ti = (1 - iy) / iy
let t = (tv * ti - 1) / (tv + ti + 2)
let gain_dda = db(t)
let phase_dda = 180 / pi * cph(t)

* phase margin at the first unity crossing
meas ac f_dda when gain_dda = 0 fall = 1
meas ac phase_at_dda find phase_dda at = f_dda
let pm_dda_deg = 180 + phase_at_dda
let unity_dda_mhz = f_dda / 1e6
print pm_dda_deg unity_dda_mhz
.endc

.end
