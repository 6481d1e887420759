.subckt comparator avdd vss inp inn clk outp outn

* TAIL
XM0 tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 343 uA/um at full drive (gmid_nfet_01v8_slow), tail settles well before regeneration

* INPUT PAIR
* The pair is NMOS lvt because the decisions that matter are made with both
* inputs near vth (0.75 V). At ss, -40 C and 1.62 V a PMOS pair would have at
* most 0.87 V of source-gate drive against |Vt| of 0.95 to 1.12 V, while the lvt
* NMOS pair sees 0.09 V above its 0.66 V threshold with its source near vss.
* With inp near its 0.45 V floor its device turns off and the inn side wins,
* which is the correct decision. The width is held to 2 um because the drains
* swing rail to rail, and the kickback on the unequal source impedances of inp
* and inn acts as an offset of 0.2 to 0.3 mV at slow.
XM1 dn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 11.2 uA/um, gm/ID 18.6 at 0.75 V (gmid_nfet_01v8_lvt_slow)
XM2 dp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XM1

* CROSS-COUPLED PAIRS
XM3 outn outp dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration gm, minimum length
XM4 outp outn dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XM3
XM5 outn outp avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the winning side to avdd
XM6 outp outn avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XM5

* RESET
XM7 outn clk avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum-length switch, ample for the 95 ns phase 2
XM8 outp clk avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM7
XM9 dn clk avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM7, removes memory on the pair drains
XM10 dp clk avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM9

.ends comparator
