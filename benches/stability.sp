VDDDA loop stability: OTA1 on the all-pass filter, DDA1 and DDA2 opened at WFB

* Each loop is broken with a Tian probe: a 0 V source in series (run 1 drives its AC) and a
* shunt current source on the driving side (run 2). The three circuits share only ideal sources,
* so the three probes can be driven together.

.param level={vdd/3}

* supplies and enable
vdd vdd 0 {vdd}
vlevel level 0 {level}
ven en_drive 0 {vdd}
renota en_drive en_ota 100
rendda1 en_drive en_dda1 100
rendda2 en_drive en_dda2 100

* ---- bench bias: stands in for the bias block and the DAC (currents sunk out of the pins) ----
* the currents that the bias block and the DAC give at tt, code 32: I_B1 15 uA, OTA2 19.4 uA
* (7.5 uA from the DAC, 9.9 uA steered, 2 uA floor), DDA1 3.5 uA, DDA2 7.3 uA
ibias_ota1_a  ota_iota   0 dc 15u
ibias_dda1_a  ota_idda   0 dc 3.5u
ibias_ota1_b  dda1_iota  0 dc 15u
ibias_dda1_b  dda1_idda  0 dc 3.5u
ibias_ota2_b  dda1_load_iota 0 dc 19.4u
ibias_dda2_b  dda1_load_idda 0 dc 7.3u
ibias_ota2_c  dda2_iota  0 dc 19.4u
ibias_dda2_c  dda2_idda  0 dc 7.3u
* ---- end of bench bias ----

* OTA1 loop: all-pass filter alone, x driven from the DC level through R and C2, broken at VN
xota vdd 0 ota_x ota_vn ota_z1 ota_x ota_z1 ota_ap ota_ap ota_iota ota_idda en_ota vddda
rota_x level ota_x 12.4k
cota_x ota_x 0 6.4p
cota_z1 ota_z1 0 6.4p
cota_pin ota_z1 0 0.2p
cota_comparator ota_z1 0 20f
cota_ap ota_ap 0 20f
xcapota_ap ota_ap 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vprobe_ota ota_vn ota_z1 dc 0 ac 1
iprobe_ota 0 ota_z1 dc 0 ac 0

* DDA1 loop: same all-pass filter, broken at WFB, ap loaded by its 0.2 pF MIM, a VDDDA2 VN input and wire
xdda1 vdd 0 dda1_x dda1_z1 dda1_z1 dda1_x dda1_z1 dda1_ap dda1_wfb dda1_iota dda1_idda en_dda1 vddda
rdda1_x level dda1_x 12.4k
cdda1_x dda1_x 0 6.4p
cdda1_z1 dda1_z1 0 6.4p
cdda1_pin dda1_z1 0 0.2p
cdda1_comparator dda1_z1 0 20f
cdda1_ap dda1_ap 0 20f
xcapdda1_ap dda1_ap 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vprobe_dda1 dda1_wfb dda1_ap dc 0 ac 1
iprobe_dda1 0 dda1_ap dc 0 ac 0

* The load VDDDA2 has its OTA output on its own R and C2, away from x, so the oscillator loop stays open.
xdda1_load vdd 0 level dda1_ap dda1_load_x level level dda1_load_vo2 dda1_load_vo2 dda1_load_iota dda1_load_idda en_dda1 vddda
rdda1_load_x level dda1_load_x 12.4k
cdda1_load_x dda1_load_x 0 6.4p
cdda1_load_vo2 dda1_load_vo2 0 0.3p

* DDA2 loop: lossy integrator with x on R and C2, ap, z1 and vref held at the DC level, broken at WFB
xdda2 vdd 0 level level dda2_x level level dda2_vo2 dda2_wfb dda2_iota dda2_idda en_dda2 vddda
rdda2_x level dda2_x 12.4k
cdda2_x dda2_x 0 6.4p
cdda2_vo2 dda2_vo2 0 0.3p
vprobe_dda2 dda2_wfb dda2_vo2 dc 0 ac 1
iprobe_dda2 0 dda2_vo2 dc 0 ac 0

.control
save v(ota_z1) v(ota_vn) vprobe_ota#branch v(dda1_ap) v(dda1_wfb) vprobe_dda1#branch v(dda2_vo2) v(dda2_wfb) vprobe_dda2#branch

* run 1: voltage injection
ac dec 40 10 20g

* run 2: current injection
alter @vprobe_ota[acmag] = 0
alter @vprobe_dda1[acmag] = 0
alter @vprobe_dda2[acmag] = 0
alter @iprobe_ota[acmag] = 1
alter @iprobe_dda1[acmag] = 1
alter @iprobe_dda2[acmag] = 1
ac dec 40 10 20g

* loop gain T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv_ota = -ac1.v(ota_z1) / ac1.v(ota_vn)
let iy_ota = -vprobe_ota#branch
let ti_ota = (1 - iy_ota) / iy_ota
let t_ota = (tv_ota * ti_ota - 1) / (tv_ota + ti_ota + 2)

let tv_dda1 = -ac1.v(dda1_ap) / ac1.v(dda1_wfb)
let iy_dda1 = -vprobe_dda1#branch
let ti_dda1 = (1 - iy_dda1) / iy_dda1
let t_dda1 = (tv_dda1 * ti_dda1 - 1) / (tv_dda1 + ti_dda1 + 2)

let tv_dda2 = -ac1.v(dda2_vo2) / ac1.v(dda2_wfb)
let iy_dda2 = -vprobe_dda2#branch
let ti_dda2 = (1 - iy_dda2) / iy_dda2
let t_dda2 = (tv_dda2 * ti_dda2 - 1) / (tv_dda2 + ti_dda2 + 2)

let gain_ota = db(t_ota)
let phase_ota = 180 / pi * cph(t_ota)
let gain_dda1 = db(t_dda1)
let phase_dda1 = 180 / pi * cph(t_dda1)
let gain_dda2 = db(t_dda2)
let phase_dda2 = 180 / pi * cph(t_dda2)

* phase margin at the first unity-gain crossing
meas ac f_ota1 when gain_ota = 0 fall = 1
meas ac phase_at_ota1 find phase_ota at = f_ota1
meas ac f_dda1 when gain_dda1 = 0 fall = 1
meas ac phase_at_dda1 find phase_dda1 at = f_dda1
meas ac f_dda2 when gain_dda2 = 0 fall = 1
meas ac phase_at_dda2 find phase_dda2 at = f_dda2

let pm_ota1_deg = 180 + phase_at_ota1
let pm_dda1_deg = 180 + phase_at_dda1
let pm_dda2_deg = 180 + phase_at_dda2
let unity_ota1_mhz = f_ota1 / 1e6
let unity_dda1_mhz = f_dda1 / 1e6
let unity_dda2_mhz = f_dda2 / 1e6
print pm_ota1_deg pm_dda1_deg pm_dda2_deg
print unity_ota1_mhz unity_dda1_mhz unity_dda2_mhz
.endc

.end
