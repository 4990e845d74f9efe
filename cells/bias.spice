* Siaquad bias: cascoded mirror from IREF and the amplitude loop

.subckt bias VDD VSS IREF EN ENB X VDC VREFA IDAC IDDA1 IDDA2 IAGC ICMP AP RNG VDCA VPRE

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

* range select inverter
xrngp RNGB RNG VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrngn RNGB RNG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* coupling of x and ap onto the detector's DC level
* The detector takes OTA2's input, x - ap = 2 (Vo2 - vref), from two nodes that
* carry no quadrature error: a load on x sits beside R, and a load on ap only
* moves the frequency. Each return resistor doubles in the 1.00 MHz range, so the
* coupling ratio and phase are the same in both ranges.
xcx X DA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrxa DA DAM VSS sky130_fd_pr__res_high_po w=0.35 l=430
xrxb DAM VDC VSS sky130_fd_pr__res_high_po w=0.35 l=430
xsxb DAM RNGB VDC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca AP DB sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrba DB DBM VSS sky130_fd_pr__res_high_po w=0.35 l=430
xrbb DBM VDC VSS sky130_fd_pr__res_high_po w=0.35 l=430
xsbb DBM RNGB VDC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* full-wave detector
* A degenerated nfet pair splits its tail by DA - DB, and the follower pair
* takes the higher drain, which is the side with less current. Averaged,
* PK rises with the mean of |DA - DB| and does not droop between peaks, so the
* set point does not follow the frequency.
* tail 1.25 uA, long for matching against the replica's
xdtail ndt IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 40 kohm each side keeps the split near linear to about 150 mV
xdsa ndt ndsa VSS sky130_fd_pr__res_high_po w=0.35 l=43
xdsb ndt ndsb VSS sky130_fd_pr__res_high_po w=0.35 l=43
xdpa nda DA ndsa VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdpb ndb DB ndsb VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 400 kohm loads: 0.25 V at balance, and a drain pole near 10 MHz with the followers
xdla VDD nda VSS sky130_fd_pr__res_high_po w=0.35 l=430
xdlb VDD ndb VSS sky130_fd_pr__res_high_po w=0.35 l=430
xdfa VDD nda PK VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdfb VDD ndb PK VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdfs PK IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ripple filter, about 0.1 us with the error pair's gate
* A low resistance here made the followers slew on the falling half of each
* peak, and PK then drooped like a peak detector.
xrpk PK PKF VSS sky130_fd_pr__res_high_po w=0.35 l=520
xcpk PKF VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* replica at the reference VDCA - VDC
xrtail nrt IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrsa nrt nrsa VSS sky130_fd_pr__res_high_po w=0.35 l=43
xrsb nrt nrsb VSS sky130_fd_pr__res_high_po w=0.35 l=43
xrpa nra VDC nrsa VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpb nrb VDCA nrsb VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrla VDD nra VSS sky130_fd_pr__res_high_po w=0.35 l=430
xrlb VDD nrb VSS sky130_fd_pr__res_high_po w=0.35 l=430
xrfa VDD nra RP VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrfb VDD nrb RP VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrfs RP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpc RP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* start blanking
* Right after EN the bias and DAC gate lines are still charging and the outputs
* swing far from vref. BLANK stays high for about 1.7 us at tt, and the loop
* ignores the detector until then.
xdly_src ndly VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdly_cap ndly VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdly_rst ndly ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdly_p BLANK ndly VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdly_n BLANK ndly VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* first-crossing comparator, PK against RP, powered only while armed
xcmt nct IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcms ncs ARMED nct VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcma nca PK ncs VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmb CMO RP ncs VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The mirror's supply is cut while disarmed. With only the tail cut, the pull-down
* on CMO drew 7.5 uA through the mirror and the pair run backwards.
xcmen ncv ARMEDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcml nca nca ncv VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmm CMO nca ncv VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmz CMO ARMEDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* second stage: CROSSB falls when the envelope reaches the reference
xcm2p CROSSB CMO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcm2n CROSSB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold latch
* HOLD is set by EN low and by BLANK, and cleared by the first crossing after BLANK.
* SET = not BLANK and not CROSSB
xsetp1 nset1 BLANK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsetp2 SET CROSSB nset1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsetn1 SET BLANK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsetn2 SET CROSSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* RUN = not BLANK and not HOLD
xrunp1 nrun1 BLANK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrunp2 RUN HOLD nrun1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrunn1 RUN BLANK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunn2 RUN HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* HOLD = not RUN and not SET
xholdp1 nhold1 RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdp2 HOLD SET nhold1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdn1 HOLD RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdn2 HOLD SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ARMED = not BLANK and not RUN, and its inverse
xarmp1 narm1 BLANK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarmp2 ARMED RUN narm1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarmn1 ARMED BLANK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarmn2 ARMED RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarbp ARMEDB ARMED VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarbn ARMEDB ARMED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* error transconductor, cut while HOLD presets the integrator
* The 430 kohm degeneration sets its gm for the loop's phase margin. A third of it
* is shorted in the 1.00 MHz range, where C2 doubles and the envelope moves half
* as fast for the same change of gm2.
xerta nta IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xertb ntb IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xersa nera RUN nta VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xersb nerb RUN ntb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xerd1 nera nerm VSS sky130_fd_pr__res_high_po w=0.35 l=287
xerd2 nerm nerb VSS sky130_fd_pr__res_high_po w=0.35 l=143
xerdr nerm RNG nerb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xerpk nea PKF nera VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xerrp VINT RP nerb VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xerld nea nea VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xerlo VINT nea VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loop filter: integrator with a zero
xrz VINT nz VSS sky130_fd_pr__res_high_po w=0.35 l=260
xcint nz VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcf VINT VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* The 1.00 MHz range doubles both capacitors. With the higher gm there the loop
* otherwise overshot by 15 to 22% at fast, and the detector's ripple, at half
* the frequency, took THD of Vo2 to 5.7% at slow, code 0. Their bottom plates are
* held at VSS while EN is low.
xcint2 nz nci2 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xsci2 nci2 RNG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsci2_off nci2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcf2 VINT ncf2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xscf2 ncf2 RNG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xscf2_off ncf2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* HOLD presets the integrator to VPRE, the edge of full gain, so the loop acts as
* soon as the hold ends; EN low empties it.
xint_pre VINT HOLD VPRE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap_pre nz HOLD VPRE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint_off VINT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
