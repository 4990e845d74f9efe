* Siaquad test-mode comparator, hysteresis from the first stage's cross-coupled load

.subckt comparator VDD VSS INP INN OUT TM IBIAS

* Every switch and gate is drawn at L = 0.25 because at 0.15 um they leak
* 0.13 uA with TM low at ff, 85 C.

* mode inverter
XMTN TMB TM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP TMB TM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bias diode, 5 uA sunk out of IBIAS
* Every mirror leg has its own series switch so that the switch drop cancels, and
* with TM low no leg conducts even though the bias block may still pull IBIAS down.
XMSD SD TMB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD IBIAS IBIAS SD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 1:1 copy, 5 uA
XMST ST TMB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT TAIL IBIAS ST VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* A small gate keeps the load on z1 under 2 fF, and powering down moves it by under 1 fF.
XM1 A INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 B INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* diode and cross-coupled loads
* The cross-coupled to diode width ratio of 1.16 sets the hysteresis, +-10 mV at tt.
XM3 A A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 B B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1.16 l=1 ad=0.3364 as=0.3364 pd=2.9 ps=2.9
XM6 B A VSS VSS sky130_fd_pr__nfet_01v8 w=1.16 l=1 ad=0.3364 as=0.3364 pd=2.9 ps=2.9

* power-down clamps
XM7 A TMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 B TMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage, mirrors of the diode loads, full swing at S2
XM9 C A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 S2 B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11 C C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 S2 C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13 S2 TM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer, low while TM is low
XM14 S3 S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM15 S3 S2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM16 S4 S3 N1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM17 N1 TM VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM18 S4 S3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM19 S4 TM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM20 OUT S4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM21 OUT S4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends comparator
