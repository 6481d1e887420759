dac_settle: one full packet from the highest output before a packet, with the plate-A kick, then the packet, pedestal and integrating capacitance a cycle

* SUPPLIES
VAVDD avdd_source 0 {vdd}
RAVDD avdd_source avdd 0.5
VDVDD dvdd_source 0 {vdd}
RDVDD dvdd_source dvdd 0.5

* CLOCK, REFERENCE AND MASTER CURRENT
* Phase 2 of the first cycle (110 to 210 ns) fires the packet. The second run stretches
* phase 2 to 600 ns to read the settled value.
.param clock_period=200n
VCLK clk_source 0 pulse(0 {vdd} 9.5n 1n 1n 99n {clock_period})
RCLK clk_source clk 50
VVREF vref_source 0 {vref}
RVREF vref_source vref 50
IIB avdd ibias {ibias}
RIB avdd ibias 10meg
CIB avdd ibias 1p

* DECISION
* d rises 10 ns into phase 1, where the latch output would move, and falls
* again at d_off.
.param d_on=20n d_off=1
VD dbar_source 0 pwl(0 {vdd} {d_on} {vdd} {d_on+0.5n} 0 {d_off} 0 {d_off+0.5n} {vdd})
XDN d dbar_source 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP d dbar_source dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PHOTODIODE
* The third run switches on a known current at light_on.
.param light_on=1 known_current=1u
CPD pd 0 2p
IPD pd 0 pwl(0 0 {light_on} 0 {light_on+1n} {known_current})

* ROUTES BETWEEN THE BLOCKS
.include routes.inc
XCORE_ROUTES 0 pd out core_routes
XPHASE_ROUTES 0 p1 p1b p2 p2b p1e p2e phase_routes
XPLATE_ROUTES 0 ah ahb al alb plate_routes
XDECISION_ROUTES 0 outp outn decision_routes
XLOGIC_ROUTES 0 d tq3 tq2 tq1 tq0 logic_routes
XBIAS_ROUTES 0 vth vbp vbpc vbn vbnc bias_routes
IDARK pd 0 2.5p

* TRIM CODE
* Code 0 (0000) gives the untrimmed packet.
.param code=0
VTRIM3 trim3_source 0 {vdd*(floor(code/8) - 2*floor(code/16))}
RTRIM3 trim3_source trim3 1k
VTRIM2 trim2_source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
RTRIM2 trim2_source trim2 1k
VTRIM1 trim1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
RTRIM1 trim1_source trim1 1k
VTRIM0 trim0_source 0 {vdd*(floor(code/1) - 2*floor(code/2))}
RTRIM0 trim0_source trim0 1k

* BLOCKS
XBIAS avdd 0 ibias vbp vbpc vbn vbnc vth bias
XINT avdd dvdd 0 vref pd pd 0 out vbp vbpc vbn vbnc p1e p2e p1 p1b p2 p2b ah ahb al alb tq3 tq2 tq1 tq0 integrator
XCLK dvdd 0 clk p1 p1b p2 p2b p1e p2e clockgen
XDRV dvdd 0 p1 p2 d trim3 trim2 trim1 trim0 ah ahb al alb tq3 tq2 tq1 tq0 dacdrive
XCMP avdd 0 out vth p1 outp outn comparator
XLATCH dvdd 0 outn outp q qb bs srlatch

* START
* vth + 1.5 r with the low-cap corner's ramp of 0.29 V a cycle, the highest
* output that a packet can start from.
.ic v(out)=1.185 v(pd)=0

* RUNS
* With settling at 0, only the cycle steps run, as a trim search needs.
.param settling=1
.csparam settling={settling}

.control
set num_threads=1
save out p2e xint.xdac_plate_b xint.xdac_bit_a3 xint.xdac_bit_a2 xint.xdac_bit_a1 xint.xdac_bit_a0
if settling > 0
tran 0.1n 260n

* NORMAL PHASE 2
let half = v(p2e)[0] / 2
meas tran t_start when v(p2e)=$&half rise=1 from=100n
meas tran t_stop when v(p2e)=$&half fall=1 from=150n
let t_final = t_stop - 1n
meas tran out_before find v(out) at=$&t_start
meas tran out_final find v(out) at=$&t_final
meas tran plate_b_min min v(xint.xdac_plate_b) from=0 to=260n
meas tran bit_a3 find v(xint.xdac_bit_a3) at=$&t_stop
meas tran bit_a2 find v(xint.xdac_bit_a2) at=$&t_stop
meas tran bit_a1 find v(xint.xdac_bit_a1) at=$&t_stop
meas tran bit_a0 find v(xint.xdac_bit_a0) at=$&t_stop
set start = $&t_start
set final = $&t_final
set before = $&out_before
set at_end = $&out_final
set plate_b = $&plate_b_min
set bit3 = $&bit_a3
set bit2 = $&bit_a2
set bit1 = $&bit_a1
set bit0 = $&bit_a0

* LONG PHASE 2
* The settled value is read 500 ns after the normal end of phase 2, so a slow tail
* still moving at the normal end counts against the settling time. A new plot drops
* the vectors of the first, which is why they were kept as variables.
alterparam clock_period=1400n
reset
tran 0.1n 710n
meas tran out_settled find v(out) at=700n
let step = $before - out_settled
let band = 1e-3 * abs(step)
let error = abs(v(out) - out_settled)
* The last time point outside the band, so that an output still outside it when phase 2
* ends reads the whole phase in place of a failed measure.
let outside = (time ge $start) * (time le $final) * (error gt band)
let t_settled = vecmax(outside * time)
let tail = 100 * abs($at_end - out_settled) / abs(step)

let settle = (t_settled - $start) * 1e9
echo "step_v = $&step"
echo "settle_ns = $&settle"
echo "tail_pct = $&tail"
echo "plate_b_min_v = $plate_b"
echo "bit_a3_v = $bit3"
echo "bit_a2_v = $bit2"
echo "bit_a1_v = $bit1"
echo "bit_a0_v = $bit0"
end

* CYCLE STEPS
* Normal clock: a packet in cycle 1, four dark cycles with d low, then the known
* current from the decision of cycle 6 on. The output is read 5 ns before each
* rising edge, where the comparator samples it, and the cycle after the light
* comes on is skipped while the summing node moves to its new offset.
alterparam clock_period=200n
alterparam d_on=220n
alterparam d_off=420n
alterparam light_on=1205n
reset
tran 1n 1.81u
meas tran out1 find v(out) at=205n
meas tran out2 find v(out) at=405n
meas tran out6 find v(out) at=1205n
meas tran out7 find v(out) at=1405n
meas tran out9 find v(out) at=1805n
* the known_current of the photodiode source
let known = 1u
let pedestal_step = (out6 - out2) / 4
let packet_step = pedestal_step - (out2 - out1)
let light_step = (out9 - out7) / 2
let cint = known * 200n / (light_step - pedestal_step)
let full_scale = 1e6 * packet_step * cint / 200n
let pedestal = 1e6 * pedestal_step * cint / 200n
let cint_pf = 1e12 * cint
echo "packet_step_v = $&packet_step"
echo "pedestal_step_v = $&pedestal_step"
echo "light_step_v = $&light_step"
echo "cint_pf = $&cint_pf"
echo "full_scale_ua = $&full_scale"
echo "pedestal_ua = $&pedestal"
.endc
.end
