dac_settle: one full packet from the highest output before a packet, with the plate-A kick

* SUPPLIES
VAVDD avdd_source 0 {vdd}
RAVDD avdd_source avdd 0.5
VDVDD dvdd_source 0 {vdd}
RDVDD dvdd_source dvdd 0.5

* CLOCK, REFERENCE AND MASTER CURRENT
* Phase 2 of the first cycle (110 to 210 ns) fires the packet.
VCLK clk_source 0 pulse(0 {vdd} 9.5n 1n 1n 99n 200n)
RCLK clk_source clk 50
VVREF vref_source 0 {vref}
RVREF vref_source vref 50
IIB avdd ibias {ibias}
RIB avdd ibias 10meg
CIB avdd ibias 1p

* DECISION
* d rises 10 ns into phase 1, where the latch output would move.
VD dbar_source 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
XDN d dbar_source 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP d dbar_source dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PHOTODIODE
CPD pd 0 2p
IDARK pd 0 2.5p

* BLOCKS
XBIAS avdd 0 ibias vbp vbpc vbn vbnc vth bias
XINT avdd 0 vref pd pd 0 out vbp vbpc vbn vbnc p1e p2e p1 p1b p2 p2b ah ahb al alb integrator
XCLK dvdd 0 clk p1 p1b p2 p2b p1e p2e clockgen
XDRV dvdd 0 p1 p2 d ah ahb al alb dacdrive
XCMP avdd 0 out vth p1 outp outn comparator
XLATCH dvdd 0 outn outp q qb bs srlatch

* START
* vth + 1.5 r with the low-cap corner's ramp of 0.29 V a cycle, the highest
* output that a packet can start from.
.ic v(out)=1.185 v(pd)=0

.control
set num_threads=1
save out p2e xint.xdac.plate_b
tran 0.1n 260n

let half = v(p2e)[0] / 2
meas tran t_start when v(p2e)=$&half rise=1 from=100n
meas tran t_stop when v(p2e)=$&half fall=1 from=150n
let t_final = t_stop - 1n
meas tran out_before find v(out) at=$&t_start
meas tran out_final find v(out) at=$&t_final
let step = out_before - out_final
let band = 1e-3 * abs(step)
let error = abs(v(out) - out_final)
meas tran t_settled when error=$&band cross=last from=$&t_start to=$&t_final
meas tran plate_b_min min v(xint.xdac.plate_b) from=0 to=260n

let settle = (t_settled - t_start) * 1e9
echo "step_v = $&step"
echo "settle_ns = $&settle"
echo "plate_b_min_v = $&plate_b_min"
.endc
.end
