cahlux comparator and SR latch, 1 mV overdrive about vth

.param vth=0.75 od=1m big=0.3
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
* inp stands for the OTA output (closed-loop output resistance and its load),
* inn for vth behind the bias block's decoupling. Each 1 mV cycle follows a
* large overdrive of the other sign, and the inputs move at mid phase 2. The
* last cycle flips q back so that every crossing searched for exists.
vinp inp_src 0 pwl(
+ 0 {vth-big}
+ 199n {vth-big} 200n {vth+od} 399n {vth+od} 400n {vth+big}
+ 599n {vth+big} 600n {vth-od} 799n {vth-od} 800n {vth-big}
+ 999n {vth-big} 1000n {vth+od} 1199n {vth+od} 1200n {vth+big}
+ 1399n {vth+big} 1400n {vth-od} 1599n {vth-od} 1600n {vth-big}
+ 1799n {vth-big} 1800n {vth+od} 1999n {vth+od} 2000n {vth+big}
+ 2199n {vth+big} 2200n {vth-od} 2399n {vth-od} 2400n {vth+big})
rinp inp_src inp 2k
cinp inp vss 2p
vvth inn_src 0 {vth}
rinn inn_src inn 1k
cinn inn vss 5p

* DEVICE UNDER TEST
xcomp avdd vss inp inn p1 outp outn comparator
xlatch dvdd vss outn outp q qb bs srlatch

* ROUTES BETWEEN THE BLOCKS
.include routes.inc
XPHASE_ROUTES vss p1 p1b p2 p2b p1e p2e phase_routes
XPLATE_ROUTES vss ah ahb al alb plate_routes
XDECISION_ROUTES vss outp outn decision_routes

* TRIM CODE
* Code 0 (0000) gives the untrimmed packet.
.param code=0
vtrim3 trim3_source vss {vdd*(floor(code/8) - 2*floor(code/16))}
rtrim3 trim3_source trim3 1k
vtrim2 trim2_source vss {vdd*(floor(code/4) - 2*floor(code/8))}
rtrim2 trim2_source trim2 1k
vtrim1 trim1_source vss {vdd*(floor(code/2) - 2*floor(code/4))}
rtrim1 trim1_source trim1 1k
vtrim0 trim0_source vss {vdd*(floor(code/1) - 2*floor(code/2))}
rtrim0 trim0_source trim0 1k

* LOADS
* dacdrive takes q as d. The capacitors on p1 and p2 stand for the DAC switch
* gates (estimate), and bs drives 10 fF and an inverter like the decimator input.
xdrive dvdd vss p1 p2 q trim3 trim2 trim1 trim0 ah ahb al alb tq3 tq2 tq1 tq0 dacdrive
cbs bs vss 10f
xmbn bsb bs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbp bsb bs dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
set num_threads=1
save v(p1) v(q) i(vavdd)
tran 20p 2600n 0 0.1n
let half = vddc/2
let worst = 0
let failures = 0

* RESOLVE TIME
* Cycles 1, 5 and 9 carry +1 mV (q rises), cycles 3, 7 and 11 carry -1 mV
* (q falls). The decision counts only if q stays put to the end of phase 1.
let cycle = 1
while cycle < 12
  let start = cycle*200e-9
  let finish = start + 148e-9
  let edge = -1
  let cross = -1
  let back = -1
  meas tran edge when v(p1)=$&half rise=1 td=$&start
  if (cycle % 4) eq 1
    meas tran cross when v(q)=$&half rise=1 td=$&start
    meas tran back when v(q)=$&half fall=1 td=$&start
  else
    meas tran cross when v(q)=$&half fall=1 td=$&start
    meas tran back when v(q)=$&half rise=1 td=$&start
  end
  let delay = cross - edge
  if edge < start or cross < edge or cross > finish or (back > start and back < finish)
    echo "cycle $&cycle: no valid decision"
    let failures = failures + 1
  else
    echo "cycle $&cycle: $&delay s"
    if delay > worst
      let worst = delay
    end
  end
  let cycle = cycle + 2
end
if failures > 0
  let worst = 1e-6
end
let resolve = worst*1e9
echo "resolve_ns = $&resolve"

* SUPPLY CURRENT
meas tran iavg avg i(vavdd) from=200n to=2600n
let current = -iavg*1e6
echo "comparator_avdd_ua = $&current"
.endc

.end
