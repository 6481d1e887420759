modulator_dc: whole circuit at five DC photocurrents, ones-density by residual charge
.include ../cells/cahlux.spice
.include whole_circuit.inc

* SOLVER
* KLU in place of the default sparse solver takes 15 to 30% off a cycle, with every
* figure of this bench within a tenth of its margin of the sparse run.
.options klu

* SUPPLIES
VAVDD avdd_source 0 {vdd}
RAVDD avdd_source avdd 0.5
VDVDD dvdd_source 0 {vdd}
RDVDD dvdd_source dvdd 0.5

* PHOTOCURRENT
* Five levels of 122 cycles each: 2 to settle, then 120 counted. The residual charge
* counts every packet, so the loop needs no longer to settle after a step.
IPD pd 0 pwl(0 5e-07 24410n 5e-07 24411n 1.5e-06 48810n 1.5e-06 48811n 2.5e-06 73210n 2.5e-06 73211n 3.5e-06 97610n 3.5e-06 97611n 4.5e-06)

* Start the integrator inside its window.
.ic v(xdut.out)=0.75 v(pd)=0

.control
set num_threads=1
save xdut.out bs
tran 5n 122.21u

* SCHEDULE
* step_v is Cdac/Cint x vref: six units over twenty at 1.0 V.
echo "period 2e-07" > modulator_dc.schedule
echo "first_edge 1e-08" >> modulator_dc.schedule
echo "settle_cycles 2" >> modulator_dc.schedule
echo "count_cycles 120" >> modulator_dc.schedule
echo "levels 5e-07 1.5e-06 2.5e-06 3.5e-06 4.5e-06" >> modulator_dc.schedule
echo "step_v 0.3" >> modulator_dc.schedule
echo "sample_lead 5e-9" >> modulator_dc.schedule
echo "threshold 0.8" >> modulator_dc.schedule

* RECORD
linearize xdut.out bs
let out = v(xdut.out)
let bs = v(bs)
set wr_singlescale
set wr_vecnames
wrdata modulator_dc.dat out bs
.endc
.end
