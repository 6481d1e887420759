.subckt dac avdd vss vref sum p1e p2e p1 p1b p2 p2b ah ahb al alb

* CDAC
XCdac1 plate_b plate_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.20 pF unit
XCdac2 plate_b plate_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.20 pF unit
XCdac3 plate_b plate_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.20 pF unit
XCdac4 plate_b plate_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.20 pF unit
XCdac5 plate_b plate_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.20 pF unit
XCdac6 plate_b plate_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.20 pF unit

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

* PEDESTAL SWITCHES
XMpvrefn pedestal_a p1 vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 12 fF settles within a phase
XMpvrefp pedestal_a p1b vref avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, as the plate-A PMOS
XMpgndn pedestal_a p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 2 kohm with 12 fF
XMpgndp pedestal_a p2b vss avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* WIRING
cw_plate_b plate_b vss 10f $ wire estimate
cw_plate_a plate_a vss 20f $ wire estimate

.ends dac
