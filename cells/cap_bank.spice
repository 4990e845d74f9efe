* Siaquad capacitor bank on one loop node: fixed part, coarse units and the 1.00 MHz copy

.subckt cap_bank TOP VSS VDD CB0 CB1 RNG EN

* Top plates on the signal, bottom plates on nfet switches to VSS. Every switch is
* on while EN is low, so no bottom plate floats in the EN-low operating point or is
* pulled below VSS when the clamps take TOP down.

* enable inverter
xenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fixed part, 2.00 MHz range, 5.26 pF
xcf TOP VSS sky130_fd_pr__cap_mim_m3_1 w=51.1 l=51.1

* coarse units: C_U on CB0, 2 C_U on CB1
* C_U (0.82 pF) is sized against what the loop sees on the node at setting 0: the
* fixed MIM and about 1 pF that does not switch (pins, gates, wire and the OTAs'
* lag). The fixed load does not follow the MIM corner, so the steps are largest at
* slow and least at fast. With the drawn VDDDA the bank bench reads at most 12.8%
* at slow and a span of 1.359 at fast; 19.7 um a side left the span at 1.348.
xcu1 TOP bu1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcu2a TOP bu2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcu2b TOP bu2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* 1.00 MHz copy: fixed part plus the load that does not switch, and the same units
* The fixed part (6.18 pF) puts RNG high at 0.499 to 0.502 of RNG low at code 32 at
* tt over the four settings.
xrf TOP brf sky130_fd_pr__cap_mim_m3_1 w=55.4 l=55.4
xru1 TOP bru1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xru2a TOP bru2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xru2b TOP bru2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* switch gates: select bit or not EN
* NOR2 then inverter for the plain bits
xn1p1 n1m CB0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xn1p2 nu1 enb n1m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xn1n1 nu1 CB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1n2 nu1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p gu1 nu1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n gu1 nu1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xn2p1 n2m CB1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xn2p2 nu2 enb n2m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xn2n1 nu2 CB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2n2 nu2 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p gu2 nu2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n gu2 nu2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xnrp1 nrm RNG VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnrp2 nrf enb nrm VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnrn1 nrf RNG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrn2 nrf enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xirp grf nrf VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xirn grf nrf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* AOI21 then inverter for the copy's units: (RNG and CB) or not EN
xa1p1 a1m RNG VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xa1p2 a1m CB0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xa1p3 nru1 enb a1m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xa1n1 nru1 RNG a1s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1n2 a1s CB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1n3 nru1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xia1p gru1 nru1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xia1n gru1 nru1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xa2p1 a2m RNG VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xa2p2 a2m CB1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xa2p3 nru2 enb a2m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xa2n1 nru2 RNG a2s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa2n2 a2s CB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa2n3 nru2 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xia2p gru2 nru2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xia2n gru2 nru2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switches, width in step with the capacitance they carry
* About 875 ohm um at slow, so omega R_on C is near 1.5 mrad for the units at 2 MHz
* and for the copy's fixed part (35 ohm) at 1 MHz, against 2 mrad. Off at ff, 85 C
* each leaks about 12 pA per um of width at 0.6 V.
xsu1 bu1 gu1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsu2 bu2 gu2 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrf brf grf VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
xsru1 bru1 gru1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsru2 bru2 gru2 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends cap_bank
