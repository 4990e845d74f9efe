* Siaquad bias: cascoded mirror from IREF and the amplitude loop

.subckt bias VDD VSS IREF EN ENB X VDC VREFA IDAC IDDA1 IDDA2 IAGC ICMP

* enable inverter
xinvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference diode
* unit nfet is w=1 l=2 at 2.5 uA (0.2 V overdrive); long channel for matching and output resistance.
* The diode is not cascoded because VCN is made from its own mirror, and a cascode here
* would give the reference a second, dead operating point.
xref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* EN low shorts the reference gate, so every mirror below is off
xref_off IREF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate: quarter-strength diode puts VCN at Vth + 2 Vov
xvcn VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvcn_off VCN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet reference, fed 2.5 uA
xpfeed VBP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.44 l=2 ad=0.418 as=0.418 pd=3.46 ps=3.46
xpref VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpref_off VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sourced currents (pfet unit w=2 l=2 at 2.5 uA)
xvcn_src VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* DAC reference, 7.2 uA by width, 7.5 uA at tt
xdac_src IDAC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5.76 l=2 ad=1.67 as=1.67 pd=12.1 ps=12.1

* sunk currents, each a mirror device under a cascode. A mirror device sits at
* a lower drain voltage than the diode, so the copies come out 10 to 15% under
* their width ratio; the figures are the currents at tt.
* DDA1 3.5 uA
xdda1 nd1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
xdda1_c IDDA1 VCN nd1 VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
* DDA2 7.3 uA
xdda2 nd2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xdda2_c IDDA2 VCN nd2 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98
* comparator 5 uA, cut inside the comparator while TM is low
xcmp nc IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp_c ICMP VCN nc VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplitude loop start delay
* Right after EN the bias and DAC gate lines are still charging and Vo2 swings far
* from vref. We hold the detector and the integrator in reset (full gain) for
* about 3 us so the loop never integrates that start transient.
xdly_src ndly VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdly_cap ndly VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdly_rst ndly ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdly_p HOLD ndly VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdly_n HOLD ndly VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* amplitude detector
* The loop holds the envelope of x, AC-coupled onto VDC. Coupling keeps the DC
* offsets of OTA1 and DDA2 out of the detector (under mismatch they moved the
* amplitude from 1.5 to 97 mV when VO2 was detected at DC), and x takes the
* coupling load in parallel with R, where it only moves the frequency. VDC must be
* its own divider tap: returned to vref, the coupled current put 5% of x on vref
* and so on VO2, which cost 4 degrees of quadrature.
xac X xac sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrac xac VDC VSS sky130_fd_pr__res_high_po w=0.35 l=430

* The detector and the replica bleed the same 0.4 uA, so the detector's offset
* from the replica is set by the envelope alone. The hold capacitor droops
* 0.2 V/us, fast enough to follow a falling envelope, and the RC after it takes
* out the ripple. Followers and bleeds are large for matching.
xdet VDD xac PK VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdet_bleed PK IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold PK VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xpk_off PK HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpk PK PKF VSS sky130_fd_pr__res_high_po w=0.35 l=260
xcpk PKF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrep VDD VREFA RP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep_bleed RP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_cap RP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* error transconductor, about 0.33 uA tail
* Its gm was cut with the steering tail raised to 14 uA, which had brought the
* envelope overshoot at code 63 to 17% at fast.
xerr_tail nerr VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xerr_pk nea PKF nerr nerr sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xerr_rp VINT RP nerr nerr sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xerr_ld nea nea VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xerr_lo VINT nea VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop filter: integrator with a zero
xrz VINT nz VSS sky130_fd_pr__res_high_po w=0.35 l=260
xcint nz VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xcf VINT VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* EN low and the start delay empty the integrator, so the loop restarts at full gain
xint_off VINT HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap_off nz HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering pair: 14 uA tail, all of it to OTA2 while VINT is low
xagc_tail nagc VBP VDD VDD sky130_fd_pr__pfet_01v8 w=11.2 l=2 ad=3.25 as=3.25 pd=23.38 ps=23.38
* low-threshold pair keeps the tail off the rail at slow
xagc_a nsa VINT nagc nagc sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xagc_b VSS VREFA nagc nagc sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xagc_d nsa nsa VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xagc_o nso nsa VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xagc_c IAGC VCN nso VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58


* fixed 2 uA floor under the steered current
* Without it the loop overshoots below the oscillation condition at code 0 and
* the oscillator dies for about 8 us before it restarts.
xfloor nfl IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfloor_c IAGC VCN nfl VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
