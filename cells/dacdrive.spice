.subckt trimlatch dvdd vss p1 p1_n d q
XMinn hold p1 d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
XMinp hold p1_n d dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMan hold_n hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMap hold_n hold dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XMbn q hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, three static gates of load
XMbp q hold_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XMfn hold p1_n q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, closed in phase 2
XMfp hold p1 q dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends trimlatch

.subckt dacdrive dvdd vss p1 p2 d trim3 trim2 trim1 trim0 ah ahb al alb tq3 tq2 tq1 tq0

* DATA INVERTER
XMdinvn d_n d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, d settles in phase 1
XMdinvp d_n d dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS

* AH = P2 AND D
XMahna ah_n p2 ah_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, as a 1 um inverter
XMahnb ah_stack d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, as a 1 um inverter
XMahpa ah_n p2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the 1 um inverter
XMahpb ah_n d dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the 1 um inverter

* AL = P1 OR (P2 AND NOT D)
XMalna al_n p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the 1 um inverter
XMalnb al_n p2 al_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, as a 1 um inverter
XMalnc al_stack d_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, as a 1 um inverter
XMalpa al_pull p1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, so 4 um
XMalpb al_n p2 al_pull dvdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, so 4 um
XMalpc al_n d_n al_pull dvdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, so 4 um

* PLATE-A GATE DRIVERS
* Each complement is one inverter behind its true output, and both pairs are built alike, so
* ah and al keep the full non-overlap of p1 and p2.
XMahdrvn ah ah_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/2 um, 93/112 ps into 20 fF at tt (10 um NMOS gate and wire)
XMahdrvp ah ah_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS
XMahcopyn ah_copy ah_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/2 um, 93/112 ps into 20 fF at tt
XMahcopyp ah_copy ah_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS
XMahbdrvn ahb ah_copy vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/8 um, 97/123 ps into 100 fF at tt (40 um PMOS gate, about 150 fF)
XMahbdrvp ahb ah_copy dvdd dvdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS
XMaldrvn al al_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/2 um, 51/62 ps into 5 fF at tt (minimum switch gate and wire)
XMaldrvp al al_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS
XMalcopyn al_copy al_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/2 um, 51/62 ps into 5 fF at tt
XMalcopyp al_copy al_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS
XMalbdrvn alb al_copy vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/2 um, 51/62 ps into 5 fF at tt (minimum switch gate and wire)
XMalbdrvp alb al_copy dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS

* TRIM RETIMING
* Each trim bit passes only while p1 is high, when plate B is grounded, so a write
* after a one cannot kick a floating plate B.
XMp1invn p1_n p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives eight latch gates
XMp1invp p1_n p1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XLATCH3 dvdd vss p1 p1_n trim3 tq3 trimlatch
XLATCH2 dvdd vss p1 p1_n trim2 tq2 trimlatch
XLATCH1 dvdd vss p1 p1_n trim1 tq1 trimlatch
XLATCH0 dvdd vss p1 p1_n trim0 tq0 trimlatch

.ends dacdrive
