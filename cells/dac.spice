.subckt dac avdd dvdd vss vref sum p1e p2e p1 p1b p2 p2b ah ahb al alb tq3 tq2 tq1 tq0

* CDAC BASE
* Three units and one 12.33 um square give 0.76 of the untrimmed packet. The square
* keeps nearly the unit's corner factors, where small squares would lose 4% of the
* range at the low-cap corner to their perimeter.
XCdac1 plate_b plate_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.20 pF unit
XCdac2 plate_b plate_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.20 pF unit
XCdac3 plate_b plate_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.20 pF unit
XCdacbase plate_b plate_a sky130_fd_pr__cap_mim_m3_1 w=12.33 l=12.33 $ 0.312 pF, base 0.912 pF

* TRIM UNITS
* Binary squares of 1.72% of the untrimmed packet, weighted by tq xor 1110, so that
* 0000 gives base + 14 steps = 1.20 pF and the codes span 0.76 to 1.02.
XCtrim0 plate_b bit_a0 sky130_fd_pr__cap_mim_m3_1 w=3.06 l=3.06 $ 20.6 fF, one step
XCtrim1 plate_b bit_a1 sky130_fd_pr__cap_mim_m3_1 w=4.39 l=4.39 $ 41.2 fF, two steps
XCtrim2 plate_b bit_a2 sky130_fd_pr__cap_mim_m3_1 w=6.27 l=6.27 $ 82.4 fF, four steps
XCtrim3 plate_b bit_a3 sky130_fd_pr__cap_mim_m3_1 w=8.93 l=8.93 $ 164.9 fF, eight steps

* PEDESTAL
* Cped shares plate B and its two switches with Cdac, so it adds no switch of its own to inject
* charge. Its plate A moves against Cdac's plate A, on p1 and p2 alone.
XCped plate_b pedestal_a sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ 49 to 72 nA over the corners, against 30 nA from a 5 mV offset

* PLATE B SWITCHES
XMbgnd plate_b p1e vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 164 ohm at tt (820 ohm um), 0.2 ns with Cdac
XMbsum sum p2e plate_b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as the ground switch, so the two injections cancel

* PLATE A SWITCHES
* The reference gate passes 1.0 V, where the NMOS is off and a standard PMOS is at its threshold
* at slow, so the PMOS is low-threshold.
XMavrefn plate_a ah vref vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 820 ohm um near 0 V, carries the start of the swing
XMavrefp plate_a ahb vref avdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.6 ns last-decade time constant with Cdac at slow
* The ground path is kept weak so that plate A falls slowly against the 164 ohm plate-B
* switch at the start of phase 1, which keeps plate B above -50 mV.
XMagndn plate_a al vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 kohm (820 ohm um), weak on purpose
XMagndp plate_a alb vss avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off near ground

* TRIM SELECT
* Bit 0 is switched in by tq0 high, bits 1 to 3 by their input low.
XMtinv0n tqb0 tq0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMtinv0p tqb0 tq0 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XMtinv1n tqb1 tq1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMtinv1p tqb1 tq1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XMtinv2n tqb2 tq2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMtinv2p tqb2 tq2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XMtinv3n tqb3 tq3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMtinv3p tqb3 tq3 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS

* TRIM GATES
* Each bit plate follows plate A through a static gate with the low-threshold PMOS
* of the reference gate, twice the reference gate's time constant, since a standard
* PMOS stalls about 0.2 V short of vref at slow. A bit switched out has its plate
* grounded, so it carries no packet and only loads plate B.
XMt0n plate_a tq0 bit_a0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the PMOS carries the top
XMt0p plate_a tqb0 bit_a0 avdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 um x 2 x 20.6 fF / 1.2 pF
XMt0g bit_a0 tqb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a switched-out plate
XMt1n plate_a tqb1 bit_a1 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ a quarter of the PMOS
XMt1p plate_a tq1 bit_a1 avdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ twice bit 0
XMt1g bit_a1 tq1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a switched-out plate
XMt2n plate_a tqb2 bit_a2 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ a quarter of the PMOS
XMt2p plate_a tq2 bit_a2 avdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.35 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ twice bit 1
XMt2g bit_a2 tq2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a switched-out plate
XMt3n plate_a tqb3 bit_a3 vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.15 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ a quarter of the PMOS
XMt3p plate_a tq3 bit_a3 avdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ twice bit 2
XMt3g bit_a3 tq3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a switched-out plate

* PEDESTAL SWITCHES
XMpvrefn pedestal_a p1 vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 12 fF settles within a phase
XMpvrefp pedestal_a p1b vref avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, as the plate-A PMOS
XMpgndn pedestal_a p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 2 kohm with 12 fF
XMpgndp pedestal_a p2b vss avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

.ends dac
