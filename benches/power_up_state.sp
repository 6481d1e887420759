power_up_state: full supply from a set integrator output and summing-node charge, zero photocurrent
.include ../cells/cahlux4.spice
.include whole_circuit.inc

* SUPPLIES
VAVDD avdd_source 0 {vdd}
RAVDD avdd_source avdd 0.5
VDVDD dvdd_source 0 {vdd}
RDVDD dvdd_source dvdd 0.5

* PHOTOCURRENT
IPD pd 0 0

* STATE AT TIME ZERO
* Only the two integrator nets are set. The operating point finds the rest at full
* supply, and both nets are free from the first time step. With below set, the output
* starts that far under vth, read from a first operating point.
.param below=0 out0=0 sum0=0 stop=20u
.csparam below={below}
.csparam stop={stop}
.ic v(xdut.xmod.out)={out0} v(xdut.sum)={sum0} v(pd)={sum0}

.control
set num_threads=1
save xdut.xmod.out xdut.xmod.vth bs xdut.sum
if below > 0
  op
  let start_level = v(xdut.xmod.vth) - below
  alterparam out0 = $&start_level
  reset
end
let stop_time = stop
tran 5n $&stop_time
linearize xdut.xmod.out xdut.xmod.vth bs xdut.sum
let out = v(xdut.xmod.out)
let vth = v(xdut.xmod.vth)
let bs = v(bs)
let sum = v(xdut.sum)
set wr_singlescale
set wr_vecnames
wrdata power_up_state.dat out bs vth sum
.endc
.end
