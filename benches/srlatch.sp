cahlux SR latch, bitstream edges behind the comparator

.param vth=0.75 od=5m
.csparam vddc={vdd}

* SUPPLIES
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 0.5
vdvdd dvdd_src 0 {vdd}
rdvdd dvdd_src dvdd 0.5
vvss vss 0 0

* CLOCK
* clk is high from 50 ns to 150 ns of every 200 ns cycle, and p1 follows it.
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 99n 200n)
rclk clk_src clk 50
xclock dvdd vss clk p1 p1b p2 p2b p1e p2e clockgen
cp1 p1 vss 50f
cp2 p2 vss 50f

* INPUTS
* The overdrive changes sign at mid phase 2 of every cycle, so q and bs
* toggle at every decision. Cycle 0 sets q low.
vinp inp_src 0 pwl(
+ 0 {vth-od}
+ 199n {vth-od} 200n {vth+od} 399n {vth+od} 400n {vth-od}
+ 599n {vth-od} 600n {vth+od} 799n {vth+od} 800n {vth-od}
+ 999n {vth-od} 1000n {vth+od} 1199n {vth+od} 1200n {vth-od})
rinp inp_src inp 2k
cinp inp vss 2p
vvth inn_src 0 {vth}
rinn inn_src inn 1k
cinn inn vss 5p

* COMPARATOR AND LATCH
xcomp avdd vss inp inn p1 outp outn comparator
xlatch dvdd vss outn outp q qb bs srlatch

* ROUTES BETWEEN THE BLOCKS
.include routes.inc
XPHASE_ROUTES vss p1 p1b p2 p2b p1e p2e phase_routes
XPLATE_ROUTES vss ah ahb al alb plate_routes
XDECISION_ROUTES vss outp outn decision_routes

* LOADS
* q drives dacdrive with trim code 0, and bs drives 10 fF and the decimator's
* input inverter.
vtrim trim_src vss 0
rtrim trim_src trim 1k
xdrive dvdd vss p1 p2 q trim trim trim trim ah ahb al alb tq3 tq2 tq1 tq0 dacdrive
cbs bs vss 10f
xmbn bsb bs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbp bsb bs dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
set num_threads=1
save v(p1) v(bs)
tran 20p 1400n 0 0.1n
let half = vddc/2
let low = 0.1*vddc
let high = 0.9*vddc
let worst_edge = 0
let worst_delay = 0
let failures = 0

* EDGES AND DELAY
* Odd cycles carry +od (bs rises), even cycles -od (bs falls). An edge counts
* only if it starts after p1 rises and ends before p1 falls.
let cycle = 1
while cycle < 7
  let start = cycle*200e-9
  let finish = start + 148e-9
  let edge = -1
  let begin = -1
  let end = -1
  let cross = -1
  meas tran edge when v(p1)=$&half rise=1 td=$&start
  if (cycle % 2) eq 1
    meas tran begin when v(bs)=$&low rise=1 td=$&start
    meas tran cross when v(bs)=$&half rise=1 td=$&start
    meas tran end when v(bs)=$&high rise=1 td=$&start
  else
    meas tran begin when v(bs)=$&high fall=1 td=$&start
    meas tran cross when v(bs)=$&half fall=1 td=$&start
    meas tran end when v(bs)=$&low fall=1 td=$&start
  end
  if edge < start or begin < edge or cross < begin or end < cross or end > finish
    echo "cycle $&cycle: no valid edge"
    let failures = failures + 1
  else
    let width = end - begin
    let delay = cross - edge
    echo "cycle $&cycle: edge $&width s, delay $&delay s"
    if width > worst_edge
      let worst_edge = width
    end
    if delay > worst_delay
      let worst_delay = delay
    end
  end
  let cycle = cycle + 1
end
if failures > 0
  let worst_edge = 1e-6
  let worst_delay = 1e-6
end
let edge_ns = worst_edge*1e9
let delay_ns = worst_delay*1e9
echo "bs_edge_ns = $&edge_ns"
echo "bs_delay_ns = $&delay_ns"
.endc

.end
