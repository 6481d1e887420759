.subckt clockgen dvdd vss clk p1 p1b p2 p2b p1e p2e

* INPUT BUFFER
XMclkinn clk_inv clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/2 um, 51/62 ps into 5 fF at tt
XMclkinp clk_inv clk dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for equal edges
XMclkbufn clk_buf clk_inv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/2 um, 51/62 ps into 5 fF at tt
XMclkbufp clk_buf clk_inv dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for equal edges

* NON-OVERLAP NOR PAIR
* Each NOR waits for the other phase's late output, so an early phase rises only after the
* other late phase has fallen.
XMstart1na start1 clk_inv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the 1 um inverter
XMstart1nb start1 p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the 1 um inverter
XMstart1pa start1_stack clk_inv dvdd dvdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, so 4 um
XMstart1pb start1 p2 start1_stack dvdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, so 4 um
XMstart2na start2 clk_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the 1 um inverter
XMstart2nb start2 p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the 1 um inverter
XMstart2pa start2_stack clk_buf dvdd dvdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, so 4 um
XMstart2pb start2 p1 start2_stack dvdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, so 4 um

* PHASE 1 EARLY DRIVER
* Two loaded stages keep p1e about 0.4 ns (fast) behind the fall of p2.
XMpause11n p1e_delay1 start1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, 126 to 291 ps into 20 fF fast to slow
XMpause11p p1e_delay1 start1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XMpause11cn vss p1e_delay1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ gate load, about 13 fF when high
XMpause11cp dvdd p1e_delay1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ gate load, about 13 fF when low
XMpause12n p1e_delay2 p1e_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, 126 to 291 ps into 20 fF fast to slow
XMpause12p p1e_delay2 p1e_delay1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XMpause12cn vss p1e_delay2 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ gate load, about 13 fF when high
XMpause12cp dvdd p1e_delay2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ gate load, about 13 fF when low
XMearly1an early1_n p1e_delay2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/2 um, 93/112 ps into 20 fF at tt
XMearly1ap early1_n p1e_delay2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS
XMearly1bn p1e early1_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/4 um, 148/191 ps into 100 fF at tt, edges under 0.3 ns
XMearly1bp p1e early1_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS

* PHASE 1 LEAD DELAY
* p1 follows p1e at both edges, 1.9 ns at fast and 3.7 ns at slow.
XMlead11n p1_delay1 p1e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, about 0.25 to 0.6 ns into 50 fF fast to slow (20 and 100 fF rows)
XMlead11p p1_delay1 p1e dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XMlead11cn vss p1_delay1 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=2 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ gate load, about 44 fF when high
XMlead11cp dvdd p1_delay1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ gate load, about 44 fF when low
XMlead12n p1_delay2 p1_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, about 0.25 to 0.6 ns into 50 fF fast to slow (20 and 100 fF rows)
XMlead12p p1_delay2 p1_delay1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XMlead12cn vss p1_delay2 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=2 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ gate load, about 44 fF when high
XMlead12cp dvdd p1_delay2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ gate load, about 44 fF when low
XMlead13n p1_delay3 p1_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, about 0.25 to 0.6 ns into 50 fF fast to slow (20 and 100 fF rows)
XMlead13p p1_delay3 p1_delay2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XMlead13cn vss p1_delay3 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=2 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ gate load, about 44 fF when high
XMlead13cp dvdd p1_delay3 dvdd dvdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ gate load, about 44 fF when low
XMlead14n p1_delay4 p1_delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, about 0.25 to 0.6 ns into 50 fF fast to slow (20 and 100 fF rows)
XMlead14p p1_delay4 p1_delay3 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XMlead14cn vss p1_delay4 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=2 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ gate load, about 44 fF when high
XMlead14cp dvdd p1_delay4 dvdd dvdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ gate load, about 44 fF when low

* PHASE 1 DRIVERS
XMlate1an p1_n p1_delay4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/2 um, 93/112 ps into 20 fF at tt
XMlate1ap p1_n p1_delay4 dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS
XMlate1bn p1 p1_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/4 um, 148/191 ps into 100 fF at tt (about 70 fF on p1)
XMlate1bp p1 p1_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS
XMlate1cn p1b p1_delay4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/2 um, 93/112 ps into 20 fF at tt, one gate ahead of the true phase
XMlate1cp p1b p1_delay4 dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS

* PHASE 2 EARLY DRIVER
XMpause21n p2e_delay1 start2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, 126 to 291 ps into 20 fF fast to slow
XMpause21p p2e_delay1 start2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XMpause21cn vss p2e_delay1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ gate load, about 13 fF when high
XMpause21cp dvdd p2e_delay1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ gate load, about 13 fF when low
XMpause22n p2e_delay2 p2e_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, 126 to 291 ps into 20 fF fast to slow
XMpause22p p2e_delay2 p2e_delay1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XMpause22cn vss p2e_delay2 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ gate load, about 13 fF when high
XMpause22cp dvdd p2e_delay2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ gate load, about 13 fF when low
XMearly2an early2_n p2e_delay2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/2 um, 93/112 ps into 20 fF at tt
XMearly2ap early2_n p2e_delay2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS
XMearly2bn p2e early2_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/4 um, 148/191 ps into 100 fF at tt, edges under 0.3 ns
XMearly2bp p2e early2_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS

* PHASE 2 LEAD DELAY
XMlead21n p2_delay1 p2e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, about 0.25 to 0.6 ns into 50 fF fast to slow (20 and 100 fF rows)
XMlead21p p2_delay1 p2e dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XMlead21cn vss p2_delay1 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=2 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ gate load, about 44 fF when high
XMlead21cp dvdd p2_delay1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ gate load, about 44 fF when low
XMlead22n p2_delay2 p2_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, about 0.25 to 0.6 ns into 50 fF fast to slow (20 and 100 fF rows)
XMlead22p p2_delay2 p2_delay1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XMlead22cn vss p2_delay2 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=2 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ gate load, about 44 fF when high
XMlead22cp dvdd p2_delay2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ gate load, about 44 fF when low
XMlead23n p2_delay3 p2_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, about 0.25 to 0.6 ns into 50 fF fast to slow (20 and 100 fF rows)
XMlead23p p2_delay3 p2_delay2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XMlead23cn vss p2_delay3 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=2 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ gate load, about 44 fF when high
XMlead23cp dvdd p2_delay3 dvdd dvdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ gate load, about 44 fF when low
XMlead24n p2_delay4 p2_delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, about 0.25 to 0.6 ns into 50 fF fast to slow (20 and 100 fF rows)
XMlead24p p2_delay4 p2_delay3 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XMlead24cn vss p2_delay4 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=2 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ gate load, about 44 fF when high
XMlead24cp dvdd p2_delay4 dvdd dvdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ gate load, about 44 fF when low

* PHASE 2 DRIVERS
XMlate2an p2_n p2_delay4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/2 um, 93/112 ps into 20 fF at tt
XMlate2ap p2_n p2_delay4 dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS
XMlate2bn p2 p2_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/4 um, 148/191 ps into 100 fF at tt (about 70 fF on p1)
XMlate2bp p2 p2_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS
XMlate2cn p2b p2_delay4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/2 um, 93/112 ps into 20 fF at tt, one gate ahead of the true phase
XMlate2cp p2b p2_delay4 dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS

.ends clockgen
