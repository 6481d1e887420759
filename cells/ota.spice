.subckt ota avdd vss inp inn out vbp vbpc vbn vbnc
* vbn is not used here because the folding sinks form their own mirror.

* TAIL AND INPUT PAIR
* The pair sits in its own n-well tied to the tail to avoid body effect, since at
* slow the tail must fit a 1.23 V source-gate drop under 1.62 V.
XMT tail vbp avdd avdd sky130_fd_pr__pfet_01v8 w=200 l=1 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 $ ten bias units, 100 uA, gm/ID 13 (gmid_pfet_01v8_tt)
XM1 folda inp tail tail sky130_fd_pr__pfet_01v8 w=120 l=0.6 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9 $ 0.42 uA/um, gm/ID 15.6 (gmid_pfet_01v8_tt, l 0.5)
XM2 foldb inn tail tail sky130_fd_pr__pfet_01v8 w=120 l=0.6 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9 $ 0.42 uA/um, gm/ID 15.6 (gmid_pfet_01v8_tt, l 0.5)

* FOLDING SINKS
* Wide-swing mirror from the folda side, so the output can slew down with the whole tail.
XMSA folda mirror vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 $ 80 uA, gm/ID 19.6 (gmid_nfet_01v8_tt), saturated at 0.23 V
XMSB foldb mirror vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 $ 80 uA, gm/ID 19.6 (gmid_nfet_01v8_tt), saturated at 0.23 V
XMCA mirror vbnc folda vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32 $ 30 uA, gm/ID 21 (gmid_nfet_01v8_tt), 0.18 V left at the low output end
XMCB out vbnc foldb vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32 $ 30 uA, gm/ID 21 (gmid_nfet_01v8_tt), 0.18 V left at the low output end

* CASCODED PMOS SOURCES
XMPA sourcea vbp avdd avdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ three bias units, 30 uA
XMPB sourceb vbp avdd avdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ three bias units, 30 uA
XMQA mirror vbpc sourcea avdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32 $ 0.25 uA/um, gm/ID 15 (gmid_pfet_01v8_tt)
XMQB out vbpc sourceb avdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32 $ 0.25 uA/um, gm/ID 15 (gmid_pfet_01v8_tt)

.ends ota
