power_up: supplies ramp from zero at zero photocurrent, time until the loop regulates
.include ../cells/cahlux.spice
.include whole_circuit.inc

* SOLVER
* The default sparse solver, unlike the other whole-circuit benches. Under KLU the slow
* corner fired no packet during the supply ramp in place of nine, and started up in
* 26.6 us in place of 53.2 us, so the two solvers do not give comparable figures here.

* SUPPLIES
* Both supplies ramp from 0 to vdd in 10 us while the clock and master current run.
VAVDD avdd_source 0 pwl(0 0 10u {vdd})
RAVDD avdd_source avdd 0.5
VDVDD dvdd_source 0 pwl(0 0 10u {vdd})
RDVDD dvdd_source dvdd 0.5

* PHOTOCURRENT
* Dark current only: the pedestal alone must lift an empty integrator to the threshold.
IPD pd 0 0

.control
set num_threads=1
save xdut.out xdut.vth bs

* EARLY END
* The run pauses every 10 us from 20 us on and reads each new decision as the post step
* does: the output 5 ns before the edge inside vth - 0.35 V to vth + 0.05 V, and bs in
* phase 2. Once 100 decisions in a row lie inside the window with two packets among
* them, the loop regulates and the rest of the record cannot move the start-up time, so
* the run ends 25 cycles later. A loop that has not regulated runs all 650 cycles.
let next = 20u
let cycle = 45
let inside_run = 0
let run_packets = 0
let regulated = 0
stop when time > 20u
tran 5n 130.21u
let t_end = time[length(time) - 1]
while t_end < 130u
  while (10n + cycle * 200n + 150n) < t_end
    let t_out = 10n + cycle * 200n - 5n
    let t_bit = 10n + cycle * 200n + 150n
    meas tran out_now find v(xdut.out) at=$&t_out
    meas tran vth_now find v(xdut.vth) at=$&t_out
    meas tran bit_now find v(bs) at=$&t_bit
    if (out_now > vth_now - 0.35) & (out_now < vth_now + 0.05)
      let inside_run = inside_run + 1
      if bit_now > 0.8
        let run_packets = run_packets + 1
      end
    else
      let inside_run = 0
      let run_packets = 0
    end
    if (inside_run >= 100) & (run_packets >= 2)
      let regulated = 1
    end
    let cycle = cycle + 1
  end
  if regulated > 0
    let next = t_end + 5u
    delete all
    stop when time > $&next
    resume
    let t_end = time[length(time) - 1]
    break
  end
  let next = next + 10u
  delete all
  stop when time > $&next
  resume
  let t_end = time[length(time) - 1]
end
if regulated = 0
  delete all
  resume
  let t_end = time[length(time) - 1]
end
let record_end = t_end * 1e6
echo "record_end_us = $&record_end"
let last = floor(t_end / 5e-9)
set last_point = $&last

* SCHEDULE
* The window at the decisions is vth - step - margin to vth + margin.
echo "period 2e-07" > power_up.schedule
echo "first_edge 1e-08" >> power_up.schedule
echo "ramp 10e-6" >> power_up.schedule
echo "step_v 0.3" >> power_up.schedule
echo "margin_v 0.05" >> power_up.schedule
echo "threshold 0.8" >> power_up.schedule
echo "sample_lead 5e-9" >> power_up.schedule

* RECORD
* The grid of linearize runs to the stop time of tran, so a record that ended early is
* cut at its last computed point in a plot of its own.
linearize xdut.out xdut.vth bs
set grid = $curplot
setplot new
let time = {$grid}.time[0,$last_point]
let out = {$grid}.v(xdut.out)[0,$last_point]
let vth = {$grid}.v(xdut.vth)[0,$last_point]
let bs = {$grid}.v(bs)[0,$last_point]
setscale time
set wr_singlescale
set wr_vecnames
wrdata power_up.dat out bs vth
.endc
.end
