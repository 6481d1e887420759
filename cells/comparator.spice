* StrongARM latch comparator, NMOS input
* The input pair is nfet_01v8_lvt because the decision that matters is made at
* inp = inn = vth (0.75 V). At ss, -40 C and 1.62 V a PMOS pair would see at most
* 0.87 V of source-gate voltage against |Vt| of 0.95 to 1.12 V, while the lvt
* NMOS pair has 0.09 V of overdrive with its source at vss. Below vth the inp
* device turns off and the inn side wins, which is the right decision.

.subckt comparator avdd vss inp inn clk outp outn

* TAIL
XM0 tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 343 uA/um at full gate drive, slow

* INPUT PAIR
XM1 dn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 11.2 uA/um, gm/ID 18.6 at 0.75 V, gmid_nfet_01v8_lvt_slow
XM2 dp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XM1

* CROSS-COUPLED PAIRS
XM3 outn outp dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 outp outn dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 outn outp avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 outp outn avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET
XM7 outn clk avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 outp clk avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 dn clk avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 dp clk avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRING
cw_outn outn vss 2f $ wire estimate
cw_outp outp vss 2f $ wire estimate

.ends comparator
