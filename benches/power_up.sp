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
tran 5n 130.21u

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
linearize xdut.out xdut.vth bs
let out = v(xdut.out)
let vth = v(xdut.vth)
let bs = v(bs)
set wr_singlescale
set wr_vecnames
wrdata power_up.dat out bs vth
.endc
.end
