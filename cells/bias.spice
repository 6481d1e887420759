.subckt bias avdd vss ibias vbp vbpc vbn vbnc vth

* MASTER
XMN0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA/um, gm/ID 10 (gmid_nfet_01v8_tt)

* PMOS SOURCE BIAS
* The units are split in two 10 um fingers so that they share one common-centroid row.
* That width bins apart from the OTA tail's 20 um fingers and sets the tail 3.5% low
* (101 uA at tt), which the settling budget of 100 uA allows.
XMN1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the master
XMP1 p1 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ bias unit, 10 uA, 0.5 uA/um as in the OTA, two fingers for the common-centroid row
XMP1C vbp vbpc p1 avdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ OTA cascode density, 0.25 uA/um

* PMOS CASCODE BIAS
* The diode drops about 0.2 V more than the OTA cascodes, which leaves the PMOS
* sources 0.17 to 0.23 V at every corner.
XMN2 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the master
XMP2 vbpc vbpc avdd avdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 4 uA/um, 16 times the cascode density

* NMOS CASCODE BIAS
* Folding nodes sit at vbnc less a cascode Vgs, 0.24 V at ff and 85 C.
XMP3 p3 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ bias unit, 10 uA
XMP3C vbnc vbpc p3 avdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ same as the reference cascode
XMN3 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA/um, gm/ID 6.9 (gmid_nfet_01v8_tt)

* NMOS SINK BIAS
XMP5 p5 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ bias unit, 10 uA
XMP5C vbn vbpc p5 avdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ same as the reference cascode
XMN5 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same density as the master

* COMPARATOR THRESHOLD
* A long low-Vt diode at high density, where threshold and mobility shifts partly
* cancel, holds vth within 0.03 V of 0.75 V without tracking the supply.
XMP4 p4 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ bias unit, 10 uA
XMP4C vth vbpc p4 avdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ same as the reference cascode
XMN4 vth vth vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=2 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ 5.3 uA/um, 0.734 V (gmid_nfet_01v8_lvt_tt)

* THRESHOLD DECOUPLING
* 7.3 pF keeps a kickback of about 2 fC from the comparator pair near 0.3 mV.
XCV1 vth vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
XCV2 vth vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
XCV3 vth vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
XCV4 vth vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF

.ends bias
