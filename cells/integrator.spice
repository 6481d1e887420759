.include ota.spice
.include dac.spice

.subckt integrator avdd dvdd vss vref pd inn inp out vbp vbpc vbn vbnc p1e p2e p1 p1b p2 p2b ah ahb al alb tq3 tq2 tq1 tq0

* AMPLIFIER
XOTA avdd vss inp inn out vbp vbpc vbn vbnc ota

* CHARGE PACKETS
XDAC avdd dvdd vss vref pd p1e p2e p1 p1b p2 p2b ah ahb al alb tq3 tq2 tq1 tq0 dac

* INTEGRATING CAPACITOR
* Twenty 0.20 pF units (4 pF), top plate on the summing node so that the
* bottom plate's substrate capacitance loads the OTA output instead.
XCINT1 pd out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCINT2 pd out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCINT3 pd out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCINT4 pd out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCINT5 pd out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCINT6 pd out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCINT7 pd out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCINT8 pd out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCINT9 pd out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCINT10 pd out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCINT11 pd out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCINT12 pd out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCINT13 pd out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCINT14 pd out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCINT15 pd out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCINT16 pd out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCINT17 pd out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCINT18 pd out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCINT19 pd out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCINT20 pd out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.ends integrator
