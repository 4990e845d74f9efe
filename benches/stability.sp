VDDDA loop stability at codes 0, 32 and 63: OTA1 on the all-pass filter, DDA1 and DDA2 opened at WFB

* Each code has its own copy of the oscillator, bias block and DAC included, with x split
* in two: VDDDA2's z output drives its own R and C2 (x2), so the oscillator loop is open
* and OTA1 works on the all-pass filter alone. The three probes of a copy sit in one
* circuit, so every loop gets its own voltage and current run. The copies share only
* ideal sources and are probed together.

* With x at DC the amplitude detector sees no envelope, so the hold never ends and the
* integrator stays at its preset near full gain, where the steering pair gives OTA2
* about 12 of its 14 uA. OTA2's tail therefore runs above its value in the
* settled oscillator. This moves VDDDA2's operating point only, since none of the three
* loops goes through OTA2.

.include cells/dac.spice

.subckt loops vdd en_src code=32 cb=0 rng=0

* pins through 100 ohm
ren en_src en 100
rtm tm 0 100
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

* bank at its least capacitance, where OTA1's loop is fastest
vcb0 cb0 0 {vdd*(floor(cb/1)-2*floor(cb/2))}
vcb1 cb1 0 {vdd*(floor(cb/2)-2*floor(cb/4))}
vrng rng 0 {vdd*rng}

* bench current 10 uA through 10 Mohm || 1 pF
iref 0 iref 10u
rsrc iref 0 10Meg
csrc iref 0 1p

* top level as in cells/siaquad.spice, with x split into x and x2
xrail_p vdde enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrail_n vsse en 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xrtop vdde x 0 sky130_fd_pr__res_high_po w=2 l=228.2
xrbot x vsse 0 sky130_fd_pr__res_high_po w=2 l=113.7
xc2 x 0 vdd cb0 cb1 rng en cap_bank
xclamp_x x enb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xrtop2 vdde x2 0 sky130_fd_pr__res_high_po w=2 l=228.2
xrbot2 x2 vsse 0 sky130_fd_pr__res_high_po w=2 l=113.7
xc2_2 x2 0 vdd cb0 cb1 rng en cap_bank
xclamp_x2 x2 enb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xc1 z1 0 vdd cb0 cb1 rng en cap_bank
xclamp_z z1 enb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xrref1 vdde vrefa 0 sky130_fd_pr__res_high_po w=1 l=350.5
xrref2 vrefa vref 0 sky130_fd_pr__res_high_po w=1 l=16.6
xrref3 vref vsse 0 sky130_fd_pr__res_high_po w=1 l=183.4
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcrefa vrefa 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16

xrdc1 vdde vdca 0 sky130_fd_pr__res_high_po w=0.35 l=278.6
xrdc2 vdca vdc 0 sky130_fd_pr__res_high_po w=0.35 l=44.3
xrdc3 vdc vpre 0 sky130_fd_pr__res_high_po w=0.35 l=404
xrdc4 vpre vsse 0 sky130_fd_pr__res_high_po w=0.35 l=242
xcdc vdc 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* VDDDA1, all-pass filter, probes at VN and WFB
xap vdd 0 x fb_ota1 z1 x z1 ap fb_dda1 ib1 idda1 en vddda
vprobe_ota1 fb_ota1 z1 dc 0 ac 0
iprobe_ota1 0 z1 dc 0 ac 0
vprobe_dda1 fb_dda1 ap dc 0 ac 0
iprobe_dda1 0 ap dc 0 ac 0

* VDDDA2, lossy integrator on x2, probe at WFB
xli vdd 0 x ap x2 z1 vref vo2 fb_dda2 ib2 idda2 en vddda
vprobe_dda2 fb_dda2 vo2 dc 0 ac 0
iprobe_dda2 0 vo2 dc 0 ac 0

xdac vdd 0 idac d0 d1 d2 d3 d4 d5 ib1 ib2 en dac
xbias vdd 0 iref en enb x vdc vrefa idac idda1 idda2 ib2 icmp ap rng vdca vpre bias
xcmp vdd 0 z1 vref cmpout tm icmp comparator

* pin and wire loads
cvo1 z1 0 0.2p
cvo2 vo2 0 0.2p
cw_x x 0 60f
cw_x2 x2 0 60f
cw_z z1 0 60f
cw_ap ap 0 20f
cw_vo2 vo2 0 30f
cw_vref vref 0 40f
cw_ib1 ib1 0 20f
cw_ib2 ib2 0 20f
cw_cmp cmpout 0 10f

.ends loops

vdd vdd 0 {vdd}
ven en_src 0 {vdd}

xcode0 vdd en_src loops code=0
xcode32 vdd en_src loops code=32
xcode63 vdd en_src loops code=63

.control
save v(xcode0.z1) v(xcode0.fb_ota1) v.xcode0.vprobe_ota1#branch
save v(xcode0.ap) v(xcode0.fb_dda1) v.xcode0.vprobe_dda1#branch
save v(xcode0.vo2) v(xcode0.fb_dda2) v.xcode0.vprobe_dda2#branch
save v(xcode32.z1) v(xcode32.fb_ota1) v.xcode32.vprobe_ota1#branch
save v(xcode32.ap) v(xcode32.fb_dda1) v.xcode32.vprobe_dda1#branch
save v(xcode32.vo2) v(xcode32.fb_dda2) v.xcode32.vprobe_dda2#branch
save v(xcode63.z1) v(xcode63.fb_ota1) v.xcode63.vprobe_ota1#branch
save v(xcode63.ap) v(xcode63.fb_dda1) v.xcode63.vprobe_dda1#branch
save v(xcode63.vo2) v(xcode63.fb_dda2) v.xcode63.vprobe_dda2#branch

* two runs a loop, voltage then current injection, in every copy at once
foreach loop ota1 dda1 dda2
  foreach code 0 32 63
    alter @v.xcode{$code}.vprobe_{$loop}[acmag] = 1
  end
  ac dec 40 10 20g
  set voltage_{$loop} = $curplot

  foreach code 0 32 63
    alter @v.xcode{$code}.vprobe_{$loop}[acmag] = 0
    alter @i.xcode{$code}.iprobe_{$loop}[acmag] = 1
  end
  ac dec 40 10 20g
  set current_{$loop} = $curplot

  foreach code 0 32 63
    alter @i.xcode{$code}.iprobe_{$loop}[acmag] = 0
  end
end

* loop gain T = (Tv Ti - 1) / (Tv + Ti + 2), phase margin at the first unity crossing
foreach code 0 32 63
  let tv = -{$voltage_ota1}.v(xcode{$code}.z1) / {$voltage_ota1}.v(xcode{$code}.fb_ota1)
  let iy = -{$current_ota1}.v.xcode{$code}.vprobe_ota1#branch
  let ti = (1 - iy) / iy
  let t = (tv * ti - 1) / (tv + ti + 2)
  let gain_ota1_code{$code} = db(t)
  let phase_ota1_code{$code} = 180 / pi * cph(t)

  let tv = -{$voltage_dda1}.v(xcode{$code}.ap) / {$voltage_dda1}.v(xcode{$code}.fb_dda1)
  let iy = -{$current_dda1}.v.xcode{$code}.vprobe_dda1#branch
  let ti = (1 - iy) / iy
  let t = (tv * ti - 1) / (tv + ti + 2)
  let gain_dda1_code{$code} = db(t)
  let phase_dda1_code{$code} = 180 / pi * cph(t)

  let tv = -{$voltage_dda2}.v(xcode{$code}.vo2) / {$voltage_dda2}.v(xcode{$code}.fb_dda2)
  let iy = -{$current_dda2}.v.xcode{$code}.vprobe_dda2#branch
  let ti = (1 - iy) / iy
  let t = (tv * ti - 1) / (tv + ti + 2)
  let gain_dda2_code{$code} = db(t)
  let phase_dda2_code{$code} = 180 / pi * cph(t)
end

foreach loop ota1 dda1 dda2
  foreach code 0 32 63
    meas ac f_{$loop}_code{$code} when gain_{$loop}_code{$code} = 0 fall = 1
    meas ac phase_at_{$loop}_code{$code} find phase_{$loop}_code{$code} at = f_{$loop}_code{$code}
    let pm_{$loop}_code{$code}_deg = 180 + phase_at_{$loop}_code{$code}
    let unity_{$loop}_code{$code}_mhz = f_{$loop}_code{$code} / 1e6
  end
end

* worst of the three codes, written out so that a failed measure leaves no figure
foreach loop ota1 dda1 dda2
  let pm_{$loop}_lower = (pm_{$loop}_code0_deg + pm_{$loop}_code32_deg - abs(pm_{$loop}_code0_deg - pm_{$loop}_code32_deg)) / 2
  let pm_{$loop}_deg = (pm_{$loop}_lower + pm_{$loop}_code63_deg - abs(pm_{$loop}_lower - pm_{$loop}_code63_deg)) / 2
end

print pm_ota1_deg pm_dda1_deg pm_dda2_deg
print pm_ota1_code0_deg pm_ota1_code32_deg pm_ota1_code63_deg
print pm_dda1_code0_deg pm_dda1_code32_deg pm_dda1_code63_deg
print pm_dda2_code0_deg pm_dda2_code32_deg pm_dda2_code63_deg
print unity_ota1_code0_mhz unity_ota1_code32_mhz unity_ota1_code63_mhz
print unity_dda1_code0_mhz unity_dda1_code32_mhz unity_dda1_code63_mhz
print unity_dda2_code0_mhz unity_dda2_code32_mhz unity_dda2_code63_mhz
.endc

.end
