power_up: supplies ramp from zero at zero photocurrent, then full supply until the stop time
.include ../cells/cahlux4.spice
.include whole_circuit.inc

* SOLVER
* The default sparse solver. Under KLU the slow corner fired no packet during the
* supply ramp in place of nine, so the ramp's own state is a draw of numerical detail.
* The start-up figure therefore does not rest on it (see the floor run).

* SUPPLIES
* Both supplies ramp from 0 to vdd in 10 us while the clock and master current run.
.param stop=20.2u
.csparam stop={stop}
VAVDD avdd_source 0 pwl(0 0 10u {vdd})
RAVDD avdd_source avdd 0.5
VDVDD dvdd_source 0 pwl(0 0 10u {vdd})
RDVDD dvdd_source dvdd 0.5

* PHOTOCURRENT
* Dark current only: the pedestal alone must lift an empty integrator to the threshold.
IPD pd 0 0

.control
set num_threads=1
save xdut.xmod.out xdut.xmod.vth bs xdut.sum
let stop_time = stop
tran 5n $&stop_time
linearize xdut.xmod.out xdut.xmod.vth bs xdut.sum
let out = v(xdut.xmod.out)
let vth = v(xdut.xmod.vth)
let bs = v(bs)
let sum = v(xdut.sum)
set wr_singlescale
set wr_vecnames
wrdata power_up.dat out bs vth sum
.endc
.end
