Siaquad phase-noise estimate: oscillator loop opened at OTA2's VN input, codes 32 and 16

* The loop is opened between DDA1's output ap and OTA2's VN input. OTA2's VN is driven
* by e_dc, which copies ap through a 1e9 s low-pass so that the DC loop stays closed,
* plus e_ac and v_test. ap keeps the load it loses, a replica of VDDDA2 whose VP, Z, DN
* and DP sit on ideal copies of x, VO1 and vref and whose bias pins copy the real ones.
* The replica's own noise ends in those copies.

* The amplitude loop's output IAGC ends in e_agc, held at ib2's voltage, and i_hold
* feeds ib2 instead. The control block sets i_hold so that the loop gain is exactly 1
* where its phase is zero. The steering pair's noise is lost, but it is common mode in
* OTA2 to first order.

* For the transient the gains swap: e_ac and f_agc close both loops, and v_test kicks
* the oscillator.

.include cells/dac.spice

.subckt open_loop vdd en code=32 cb=1 rng=0

* pins through 100 ohm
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
vcb0 cb0 0 {vdd*(floor(cb/1)-2*floor(cb/2))}
vcb1 cb1 0 {vdd*(floor(cb/2)-2*floor(cb/4))}
vrng rng 0 {vdd*rng}

* bench current 10 uA through 10 Mohm || 1 pF
iref 0 iref 10u
rsrc iref 0 10Meg
csrc iref 0 1p

* top level as in cells/siaquad.spice
xrail_p vdde enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrail_n vsse en 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xrtop vdde x 0 sky130_fd_pr__res_high_po w=2 l=228.2
xrbot x vsse 0 sky130_fd_pr__res_high_po w=2 l=113.7
xc1 z1 0 vdd cb0 cb1 rng en cap_bank
xc2 x 0 vdd cb0 cb1 rng en cap_bank
xclamp_x x enb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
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

* VDDDA1, all-pass filter
xap vdd 0 x z1 z1 x z1 ap ap ib1 idda1 en vddda

* VDDDA2, lossy integrator, VN driven at the break
xli vdd 0 x vn x z1 vref vo2 vo2 ib2_pin idda2_pin en vddda
vsense_ib2 ib2 ib2_pin 0
vsense_idda2 idda2 idda2_pin 0

* break
rlow ap ap_low 1g noisy=0
clow ap_low 0 1
e_dc vn mid ap_low 0 1
e_ac mid test ap 0 0
v_test test 0 dc 0 ac 1 pulse(0 50m 100n 2n 2n 120n 1)

* replica of VDDDA2 as ap's load
e_x x_copy 0 x 0 1
e_z z1_copy 0 z1 0 1
e_vref vref_copy 0 vref 0 1
xli_replica vdd 0 x_copy ap x_copy z1_copy vref_copy w_replica w_replica iota_replica idda_replica en vddda
f_iota iota_replica 0 vsense_ib2 -1
f_idda idda_replica 0 vsense_idda2 -1
c_replica w_replica 0 0.23p

* amplitude loop held
xdac vdd 0 idac d0 d1 d2 d3 d4 d5 ib1 ib2 en dac
xbias vdd 0 iref en enb x vdc vrefa idac idda1 idda2 agc icmp ap rng vdca vpre bias
vsense_agc agc agc_return 0
e_agc agc_return 0 ib2 0 1
f_agc ib2 0 vsense_agc 0
i_hold ib2 0 dc 5u

xcmp vdd 0 z1 vref cmpout tm icmp comparator

* pin and wire loads
cvo1 z1 0 0.2p
cvo2 vo2 0 0.2p
cw_x x 0 60f
cw_z z1 0 60f
cw_ap ap 0 20f
cw_vo2 vo2 0 30f
cw_vref vref 0 40f
cw_ib1 ib1 0 20f
cw_ib2 ib2 0 20f
cw_cmp cmpout 0 10f

.ends open_loop

vdd vdd 0 {vdd}
ven en 0 {vdd}

xcode32 vdd en open_loop code=32
xcode16 vdd en open_loop code=16

* noise check: a res_high_po and an nfet at zero drain voltage, each fed 1 nA DC
xres_check res_check 0 0 sky130_fd_pr__res_high_po w=2 l=113.7
ires_check 0 res_check dc 1n ac 1
xmos_check mos_check vdd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
imos_check 0 mos_check dc 1n ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* noise check
op
let res_check_ohm = v(res_check) / 1n
let mos_check_ohm = v(mos_check) / 1n
print res_check_ohm mos_check_ohm
noise v(res_check) ires_check lin 1 1meg 1meg
let res_noise_nv_rthz = 1e9 * onoise_spectrum
print res_noise_nv_rthz
noise v(mos_check) imos_check lin 1 1meg 1meg
let mos_noise_nv_rthz = 1e9 * onoise_spectrum
print mos_noise_nv_rthz

* held amplitude loop, searched in both copies at once
* Too little i_hold leaves the gain under 1 where the phase falls through zero, and too
* much pulls that crossing below the band. A secant step is taken inside the bracket,
* else the bracket is halved.
save v(xcode32.ap) v(xcode32.vn) v(xcode16.ap) v(xcode16.vn)
setplot new
set search = $curplot
foreach code 32 16
  let low{$code} = 0
  let high{$code} = 30u
  let next{$code} = 5u
  let previous_hold{$code} = 0
  let previous_gain{$code} = 0
  let previous_valid{$code} = 0
  let gain{$code} = 1
  let f0{$code} = 0
end
let iterations = 0
repeat 12
  let gain32 = {$search}.gain32
  let gain16 = {$search}.gain16
  if abs(gain32) < 1e-3 and abs(gain16) < 1e-3
    break
  end
  let {$search}.iterations = {$search}.iterations + 1
  foreach code 32 16
    let hold = {$search}.next{$code}
    alter @i.xcode{$code}.i_hold[dc] = $&hold
  end
  ac lin 85 0.8meg 5meg
  foreach code 32 16
    let hold = {$search}.next{$code}
    let h = v(xcode{$code}.ap) / v(xcode{$code}.vn)
    let ph = cph(h)
    let gdb = db(h)
    let f = real(frequency)
    let last = length(ph) - 1
    let k = 1
    let found = 0
    while k <= last
      if ph[k-1] > 0 and ph[k] <= 0
        let found = 1
        break
      end
      let k = k + 1
    end
    if found
      let t = ph[k-1] / (ph[k-1] - ph[k])
      let g = gdb[k-1] + t * (gdb[k] - gdb[k-1])
      let {$search}.gain{$code} = g
      let {$search}.f0{$code} = f[k-1] + t * (f[k] - f[k-1])
      if g < 0
        let {$search}.low{$code} = hold
      else
        let {$search}.high{$code} = hold
      end
      let low = {$search}.low{$code}
      let high = {$search}.high{$code}
      let valid = {$search}.previous_valid{$code}
      let moved = hold - {$search}.previous_hold{$code}
      let step = (low + high) / 2
      if valid and abs(moved) > 1e-12
        let slope = (g - {$search}.previous_gain{$code}) / moved
        let secant = hold - g / slope
        if secant > low and secant < high
          let step = secant
        end
      end
      if abs(g) < 1e-3
        let step = hold
      end
      let {$search}.previous_hold{$code} = hold
      let {$search}.previous_gain{$code} = g
      let {$search}.previous_valid{$code} = 1
      let {$search}.next{$code} = step
    else
      let {$search}.high{$code} = hold
      let {$search}.gain{$code} = 1
      let {$search}.next{$code} = ({$search}.low{$code} + {$search}.high{$code}) / 2
    end
  end
  destroy $curplot
end
let search_iterations = {$search}.iterations
print search_iterations

* loop gain at the held current, 10 kHz steps
ac lin 421 0.8meg 5meg
foreach code 32 16
  let h = v(xcode{$code}.ap) / v(xcode{$code}.vn)
  let ph = cph(h)
  let magnitude = mag(h)
  let f = real(frequency)
  let last = length(ph) - 1
  let k = 1
  let found = 0
  while k <= last
    if ph[k-1] > 0 and ph[k] <= 0
      let found = 1
      break
    end
    let k = k + 1
  end
  if found
    let t = ph[k-1] / (ph[k-1] - ph[k])
    let f0 = f[k-1] + t * (f[k] - f[k-1])
    let f0_code{$code}_mhz = f0 / 1e6
    let loop_gain_code{$code}_db = db(magnitude[k-1] + t * (magnitude[k] - magnitude[k-1]))
    let phase_slope_code{$code}_rad_mhz = 1e6 * (ph[k] - ph[k-1]) / (f[k] - f[k-1])
    let gain_slope_code{$code}_per_mhz = 1e6 * (magnitude[k] - magnitude[k-1]) / (f[k] - f[k-1])
    let hold_code{$code}_ua = 1e6 * {$search}.next{$code}
    print f0_code{$code}_mhz loop_gain_code{$code}_db phase_slope_code{$code}_rad_mhz gain_slope_code{$code}_per_mhz hold_code{$code}_ua
  end
end
set final = $curplot

* noise at the break, input shorted by v_test
* A save list leaves .noise with no vectors, so it is cleared first.
delete all
foreach code 32 16
  let f0 = 1e6 * {$final}.f0_code{$code}_mhz
  set f0 = "$&f0"
  noise v(xcode{$code}.ap) v.xcode{$code}.v_test lin 1 $f0 $f0
  let noise_code{$code}_nv_rthz = 1e9 * onoise_spectrum
  print noise_code{$code}_nv_rthz
  noise v(xcode{$code}.ap) v.xcode{$code}.v_test dec 5 100 10meg
  setplot previous
  wrdata noise_code{$code}.txt inoise_spectrum onoise_spectrum
end

* closed loops for the carrier: e_ac and f_agc close them, v_test kicks
foreach code 32 16
  alter @e.xcode{$code}.e_dc[gain] = 0
  alter @e.xcode{$code}.e_ac[gain] = 1
  alter @f.xcode{$code}.f_agc[gain] = -1
  alter @i.xcode{$code}.i_hold[dc] = 0
end
save v(xcode32.ap) v(xcode16.ap)
tran 5n 20u
wrdata carrier.txt v(xcode32.ap) v(xcode16.ap)
.endc