modulator_dc: whole circuit at five DC photocurrents, ones-density by residual charge
.include ../cells/cahlux.spice
.include whole_circuit.inc

* SUPPLIES
VAVDD avdd_source 0 {vdd}
RAVDD avdd_source avdd 0.5
VDVDD dvdd_source 0 {vdd}
RDVDD dvdd_source dvdd 0.5

* PHOTOCURRENT
* Five levels of 130 cycles each: 10 to settle, then 120 counted.
IPD pd 0 pwl(0 5e-07 26010n 5e-07 26011n 1.5e-06 52010n 1.5e-06 52011n 2.5e-06 78010n 2.5e-06 78011n 3.5e-06 104010n 3.5e-06 104011n 4.5e-06)

* Start the integrator inside its window, so that the first level settles in 10 cycles.
.ic v(xdut.out)=0.75 v(pd)=0

.control
set num_threads=1
save xdut.out bs
tran 5n 130.21u

* SCHEDULE
* step_v is Cdac/Cint x vref: six units over twenty at 1.0 V.
echo "period 2e-07" > modulator_dc.schedule
echo "first_edge 1e-08" >> modulator_dc.schedule
echo "settle_cycles 10" >> modulator_dc.schedule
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
