pd_bias: photodiode node at the end of each integrating phase, dark ones-density by residual charge, and the analog supply current
.include ../cells/cahlux4.spice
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
* Dark for 30 cycles, then 5 uA for 30 cycles: 5 to settle, 25 counted each.
IPD pd 0 pwl(0 0 6010n 0 6011n 5u)

.ic v(xdut.xmod.out)=0.75 v(xdut.sum)=0 v(pd)=0

.control
set num_threads=1
save pd xdut.xmod.out bs vavdd#branch
tran 5n 12.21u

* SUPPLY CURRENT
* Averaged over the counted cycles from the full-resolution record.
meas tran idark avg vavdd#branch from=1010n to=6010n
meas tran ilight avg vavdd#branch from=7010n to=12010n
let supply_dark = -idark
let supply_light = -ilight
echo "iavdd $&supply_dark $&supply_light" > pd_bias.supply

* SCHEDULE
* step_v is Cdac/Cint x vref, as in modulator_dc.
echo "period 2e-07" > pd_bias.schedule
echo "first_edge 1e-08" >> pd_bias.schedule
echo "settle_cycles 5" >> pd_bias.schedule
echo "count_cycles 25" >> pd_bias.schedule
echo "levels 0 5e-6" >> pd_bias.schedule
echo "step_v 0.3" >> pd_bias.schedule
echo "sample_lead 5e-9" >> pd_bias.schedule
echo "threshold 0.8" >> pd_bias.schedule

* RECORD
linearize pd xdut.xmod.out bs
let pd = v(pd)
let out = v(xdut.xmod.out)
let bs = v(bs)
set wr_singlescale
set wr_vecnames
wrdata pd_bias.dat pd out bs
.endc
.end
