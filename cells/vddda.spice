* VDDDA: OTA input stage (Iz = gm (VP - VN)) and differential difference stage (W = Z - DN + DP)

.subckt vddda VDD VSS VP VN Z DN DP W WFB IOTA IDDA EN

* enable inverter
XENP enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* EN low: bias diodes and pfet mirror gates to VDD
XOFFI IOTA EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFFD IDDA EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFFDM mirror_a EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFFDMC mirror_ac EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* EN low: nfet mirror gates to VSS
XOFFNP drain_p enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFFNC cascode_n enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFFND sink_ref enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFFDC dda_cascode enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* EN low: outputs to VSS, long channel to keep leakage into C1 and C2 low
XOFFZ Z enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFFW W enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA bias: diode of two units, tail of four (tail = 2 x IOTA), cascode bias of a quarter
* Wide units keep the tail in saturation at slow with 33 uA on the pin (code 63).
XOBD1 IOTA IOTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XOBD2 IOTA IOTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XOBT1 ota_tail IOTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XOBT2 ota_tail IOTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XOBT3 ota_tail IOTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XOBT4 ota_tail IOTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XOBC cascode_n IOTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* long standard diode puts the mirror devices below the cascodes at about 0.23 V
XOBN cascode_n cascode_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA input pair, own well tied to the tail, XON drives Z directly
* One nfet mirror is the only mirror in the stage. The three-mirror stage before it
* put 17 mV of offset sigma on each OTA, doubled at OTA2's input by the all-pass,
* and the pair's area sets most of what is left.
XOP drain_p VP ota_tail ota_tail sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XON Z VN ota_tail ota_tail sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* nfet mirror, wide-swing cascode so that both mirror devices see the same drain voltage
* A large gate for matching. Its pole (about 60 MHz) lags half the stage's
* current, which cancels the phase lead that the pair's output conductance gives z1
* against C1. Low threshold keeps the diode under 0.8 V at fast with 33 uA on the
* pin, where a standard device put the VP side of the pair into triode.
XNPDC drain_p cascode_n nd_p VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNPD nd_p drain_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNPO sink_n drain_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNPC Z cascode_n sink_n VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DDA bias: each pair tail is 4 x IDDA, fold reference 0.5 x, cascode bias 0.25 x
XDBD IDDA IDDA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDTA1 tail_a IDDA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDTA2 tail_a IDDA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDTA3 tail_a IDDA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDTA4 tail_a IDDA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDTB1 tail_b IDDA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDTB2 tail_b IDDA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDTB3 tail_b IDDA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDTB4 tail_b IDDA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDBR sink_ref IDDA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDBC dda_cascode IDDA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDNR sink_ref sink_ref VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=3 ad=0.348 as=0.348 pd=2.98 ps=2.98
XDNC dda_cascode dda_cascode VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DDA pairs (Z, DN) and (DP, WFB), each in its own well, folded into nfet cascodes
* DDA1's offset reaches OTA2's input one to one, so L is doubled for matching.
XDAZ fold_a Z tail_a tail_a sky130_fd_pr__pfet_01v8_lvt w=60 l=0.7 nf=6 ad=8.7 as=11.6 pd=1.74 ps=22.32
XDAN fold_b DN tail_a tail_a sky130_fd_pr__pfet_01v8_lvt w=60 l=0.7 nf=6 ad=8.7 as=11.6 pd=1.74 ps=22.32
XDBP fold_a DP tail_b tail_b sky130_fd_pr__pfet_01v8_lvt w=60 l=0.7 nf=6 ad=8.7 as=11.6 pd=1.74 ps=22.32
XDBF fold_b WFB tail_b tail_b sky130_fd_pr__pfet_01v8_lvt w=60 l=0.7 nf=6 ad=8.7 as=11.6 pd=1.74 ps=22.32

* fold sinks: about 5 x IDDA each, the tails' share plus the cascode branch
* Standard threshold at a 0.2 V overdrive keeps their mismatch under the pairs'.
XDSA fold_a sink_ref VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
XDSB fold_b sink_ref VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
XDCA mirror_ac dda_cascode fold_a VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDCB W dda_cascode fold_b VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascoded pfet mirror closes the fold, W is the dominant pole
* Low overdrive and cascodes in their own wells keep the top of the W swing above 0.8 V at slow.
XDMA mirror_a mirror_a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XDMAC mirror_ac mirror_ac mirror_a mirror_a sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XDMB mirror_b mirror_a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XDMBC W mirror_ac mirror_b mirror_b sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* W compensation, bottom plate on W
* The drawn fold, mirror and dummy junctions lower the DDA loop's second poles, which put
* DDA2's phase margin at 57.6 degrees at fast on the extracted cell.
XCC VSS W sky130_fd_pr__cap_mim_m3_1 w=8 l=12.5

.ends vddda
