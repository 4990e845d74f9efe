* Siaquad top level: loop passives, vref, blocks
* Decks include this file, cells/dac.spice and the divider netlist built by make.

.subckt siaquad VDD VSS IREF EN TM D0 D1 D2 D3 D4 D5 CB0 CB1 RNG VO1 VO2 FOUT

* net names: x (integrator node), VO1 (z1), ap (all-pass output), VO2

* switched rails for the resistive dividers
xrail_p vdde ENB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrail_n vsse EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* R = 37.2k || 18.6k = 12.4 kohm, loop DC level at VDD/3
* 325 ohm/sq body plus one 160 ohm head at w = 2 um
xrtop vdde x VSS sky130_fd_pr__res_high_po w=2 l=228.2
xrbot x vsse VSS sky130_fd_pr__res_high_po w=2 l=113.7

* C1 and C2, one bank each, switched together from CB[1:0] and RNG
xc1 VO1 VSS VDD CB0 CB1 RNG EN cap_bank
xc2 x VSS VDD CB0 CB1 RNG EN cap_bank

* EN low holds the loop at VSS, so the EN edge starts the oscillator
xclamp_x x ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_z VO1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vref = VDD/3, and vrefa about 54 mV above it for the amplitude loop's steering pair
xrref1 vdde vrefa VSS sky130_fd_pr__res_high_po w=1 l=350.5
xrref2 vrefa vref VSS sky130_fd_pr__res_high_po w=1 l=16.6
xrref3 vref vsse VSS sky130_fd_pr__res_high_po w=1 l=183.4
xcref vref VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcrefa vrefa VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* amplitude detector levels: vdc at 2 VDD/3 for the detector pair, the amplitude
* reference vdca 0.046 VDD above it, and vpre at VDD/4, where the integrator waits at
* the edge of full gain
* The reference puts Vo2 near 70 mV at tt, so that Vo1 keeps 55 mV at code 0 in the
* 1.00 MHz range, where Vo1/Vo2 falls to 0.78.
xrdc1 vdde vdca VSS sky130_fd_pr__res_high_po w=0.35 l=278.6
xrdc2 vdca vdc VSS sky130_fd_pr__res_high_po w=0.35 l=44.3
xrdc3 vdc vpre VSS sky130_fd_pr__res_high_po w=0.35 l=404
xrdc4 vpre vsse VSS sky130_fd_pr__res_high_po w=0.35 l=242
xcdc vdc VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* VDDDA1: all-pass filter, ap = 2 z1 - x
xap VDD VSS x VO1 VO1 x VO1 ap ap ib1 idda1 EN vddda
* VDDDA2: lossy integrator, VO2 = x - z1 + vref
xli VDD VSS x ap x VO1 vref VO2 VO2 ib2 idda2 EN vddda

* trim DAC: I_B1 to VDDDA1, 0.375 I_B1 to VDDDA2
xdac VDD VSS idac D0 D1 D2 D3 D4 D5 ib1 ib2 EN dac

* bias and amplitude loop on x - ap; IAGC adds to VDDDA2's tail
xbias VDD VSS IREF EN ENB x vdc vrefa idac idda1 idda2 ib2 icmp ap RNG vdca vpre bias

* test mode
xcmp VDD VSS VO1 vref cmpout TM icmp comparator
xdiv VDD VSS cmpout TM FOUT fout_divider

* estimated wire loads
cw_x x VSS 60f
cw_z VO1 VSS 60f
cw_ap ap VSS 20f
cw_vo2 VO2 VSS 30f
cw_vref vref VSS 40f
cw_ib1 ib1 VSS 20f
cw_ib2 ib2 VSS 20f
cw_cmp cmpout VSS 10f

.ends siaquad
