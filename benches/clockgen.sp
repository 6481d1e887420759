clockgen: non-overlap gaps of the phases into the DAC, DAC driver and comparator clock

.param vth=0.75
.csparam vddc={vdd}

* SUPPLIES
vdvdd dvdd_source 0 {vdd}
rdvdd dvdd_source dvdd 0.5
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 0.5

* CLOCK
vclk clk_source 0 pulse(0 {vdd} 50n 1n 1n 99n 200n)
rclk clk_source clk 50

* DEVICE UNDER TEST
xclockgen dvdd 0 clk p1 p1b p2 p2b p1e p2e clockgen

* ROUTES BETWEEN THE BLOCKS
.include routes.inc
XPHASE_ROUTES 0 p1 p1b p2 p2b p1e p2e phase_routes

* DAC
* The summing node is held at the virtual ground, and d alternates every cycle so that
* dacdrive switches plate A in every other phase 2.
vvref vref_source 0 {vref}
rvref vref_source vref 50
vsum sum_source 0 0
rsum sum_source sum 1
vdata data_source 0 pulse(0 {vdd} 262n 0.5n 0.5n 199.5n 400n)
rdata data_source d 500
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
xdacdrive dvdd 0 p1 p2 d trim3 trim2 trim1 trim0 ah ahb al alb tq3 tq2 tq1 tq0 dacdrive
xdac avdd dvdd 0 vref sum p1e p2e p1 p1b p2 p2b ah ahb al alb tq3 tq2 tq1 tq0 dac

* COMPARATOR CLOCK
vinp inp_source 0 {vth+1m}
rinp inp_source inp 2k
vinn inn_source 0 {vth}
rinn inn_source inn 1k
xcomparator avdd 0 inp inn p1 outp outn comparator

.control
set num_threads=1
save v(p1) v(p2) v(p1e) v(p2e)
tran 20p 850n 0 0.2n
let half = vddc/2

* GAPS
* Cycles 1 to 3: at each rising clock edge p2e and p2 fall before p1e and p1 rise, and at
* each falling edge the other way round. Every edge must fall in its own half cycle, and a
* missing one fails both rows.
let gaps = vector(12)
let failures = 0
let cycle = 1
while cycle < 4
  let rise = 50e-9 + cycle*200e-9
  let fall = rise + 100e-9
  let t_p2e_fall = 0
  let t_p2_fall = 0
  let t_p1e_rise = 0
  let t_p1_rise = 0
  let t_p1e_fall = 0
  let t_p1_fall = 0
  let t_p2e_rise = 0
  let t_p2_rise = 0
  meas tran t_p2e_fall when v(p2e)=$&half fall=1 td=$&rise
  meas tran t_p2_fall when v(p2)=$&half fall=1 td=$&rise
  meas tran t_p1e_rise when v(p1e)=$&half rise=1 td=$&rise
  meas tran t_p1_rise when v(p1)=$&half rise=1 td=$&rise
  meas tran t_p1e_fall when v(p1e)=$&half fall=1 td=$&fall
  meas tran t_p1_fall when v(p1)=$&half fall=1 td=$&fall
  meas tran t_p2e_rise when v(p2e)=$&half rise=1 td=$&fall
  meas tran t_p2_rise when v(p2)=$&half rise=1 td=$&fall
  if t_p2e_fall < rise or t_p2_fall < rise or t_p1e_rise < rise or t_p1_rise < rise
    let failures = failures + 1
  end
  if t_p2e_fall > fall or t_p2_fall > fall or t_p1e_rise > fall or t_p1_rise > fall
    let failures = failures + 1
  end
  if t_p1e_fall < fall or t_p1_fall < fall or t_p2e_rise < fall or t_p2_rise < fall
    let failures = failures + 1
  end
  if t_p1e_fall > fall + 100e-9 or t_p1_fall > fall + 100e-9 or t_p2e_rise > fall + 100e-9 or t_p2_rise > fall + 100e-9
    let failures = failures + 1
  end
  let index = 4*(cycle - 1)
  let gaps[index] = t_p1_rise - t_p2_fall
  let gaps[index + 1] = t_p1e_rise - t_p2e_fall
  let gaps[index + 2] = t_p2_rise - t_p1_fall
  let gaps[index + 3] = t_p2e_rise - t_p1e_fall
  let cycle = cycle + 1
end
let gap_min = vecmin(gaps)*1e9
let gap_max = vecmax(gaps)*1e9
if failures > 0
  echo "missing phase edges: $&failures"
  let gap_min = 0
  let gap_max = 1e3
end
echo "gap_min_ns = $&gap_min"
echo "gap_max_ns = $&gap_max"
.endc

.end
