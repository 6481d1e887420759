dacdrive: plate-A control edges into the DAC, clocked by the clock generator

* SUPPLIES
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 0.5
vdvdd dvdd_source 0 {vdd}
rdvdd dvdd_source dvdd 0.5
vvss vss 0 0
.csparam vddc={vdd}

* CLOCK
* clk rises at 10 ns of every 200 ns cycle.
vclk clk_source 0 pulse(0 {vdd} 9.5n 1n 1n 99n 200n)
rclk clk_source clk 50
xclock dvdd vss clk p1 p1b p2 p2b p1e p2e clockgen

* DECISION
* d takes 0 1 0 1 1 0 0 in cycles 0 to 6, moving 10 ns into phase 1 through a
* minimum inverter as from the latch.
vd dbar_source 0 pwl(0 {vdd} 220n {vdd} 221n 0 420n 0 421n {vdd} 620n {vdd} 621n 0 1020n 0 1021n {vdd})
xdn d dbar_source vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp d dbar_source dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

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

* DEVICE UNDER TEST
xdrive dvdd vss p1 p2 d trim3 trim2 trim1 trim0 ah ahb al alb tq3 tq2 tq1 tq0 dacdrive

* DAC
* The summing node stands on the virtual ground.
vvref vref_source 0 {vref}
rvref vref_source vref 50
rsum sum vss 10
xdac avdd dvdd vss vref sum p1e p2e p1 p1b p2 p2b ah ahb al alb tq3 tq2 tq1 tq0 dac

* ROUTES BETWEEN THE BLOCKS
.include routes.inc
XPHASE_ROUTES vss p1 p1b p2 p2b p1e p2e phase_routes
XPLATE_ROUTES vss ah ahb al alb plate_routes

.control
set num_threads=1
save v(ah) v(ahb) v(al) v(alb)
tran 20p 1400n 0 0.1n
let low = 0.1 * vddc
let high = 0.9 * vddc
let worst = 0
let failures = 0

* EDGES
* From mid phase 2 of cycle 0, each output makes at least three full edges each
* way: ah and ahb in cycles 1, 3 and 4, al and alb in every cycle.
foreach node ah ahb al alb
  foreach count 1 2 3
    let rise = -1
    let fall = -1
    meas tran rise trig v($node) val=$&low rise=$count td=150n targ v($node) val=$&high rise=$count td=150n
    meas tran fall trig v($node) val=$&high fall=$count td=150n targ v($node) val=$&low fall=$count td=150n
    if rise <= 0 or fall <= 0
      echo "$node edge $count: not measured"
      let failures = failures + 1
    else
      let rise_ns = rise * 1e9
      let fall_ns = fall * 1e9
      echo "$node edge $count: rise $&rise_ns ns, fall $&fall_ns ns"
      if rise > worst
        let worst = rise
      end
      if fall > worst
        let worst = fall
      end
    end
  end
end
if failures > 0
  let worst = 1e-6
end
let edge = worst * 1e9
echo "edge_ns = $&edge"
.endc

.end
