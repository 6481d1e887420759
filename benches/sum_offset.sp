sum_offset: dark charge a cycle with the decision held low, then one packet, for the summing-node offset and the dark ones-density

* SUPPLIES
VAVDD avdd_source 0 {vdd}
RAVDD avdd_source avdd 0.5
VDVDD dvdd_source 0 {vdd}
RDVDD dvdd_source dvdd 0.5

* CLOCK, REFERENCE AND MASTER CURRENT
* The first rising clock edge crosses 50% at 10 ns.
VCLK clk_source 0 pulse(0 {vdd} 9.5n 1n 1n 99n 200n)
RCLK clk_source clk 50
VVREF vref_source 0 {vref}
RVREF vref_source vref 50
IIB avdd ibias {ibias}
RIB avdd ibias 10meg
CIB avdd ibias 1p

* DECISION
* d is low for cycles 0 to 5 and high for cycle 6 alone, moving 10 ns into phase 1
* (1220 and 1420 ns) where the latch output would move.
VD dbar_source 0 pwl(0 {vdd} 1220n {vdd} 1220.5n 0 1420n 0 1420.5n {vdd})
XDN d dbar_source 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP d dbar_source dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PHOTODIODE, NO LIGHT
.param idark=2.5p
CPD pd 0 2p
IDARK pd 0 {idark}

* ROUTES BETWEEN THE BLOCKS
.include routes.inc
XCORE_ROUTES 0 pd out core_routes
XPHASE_ROUTES 0 p1 p1b p2 p2b p1e p2e phase_routes
XPLATE_ROUTES 0 ah ahb al alb plate_routes
XDECISION_ROUTES 0 outp outn decision_routes
XLOGIC_ROUTES 0 d tq3 tq2 tq1 tq0 logic_routes
XBIAS_ROUTES 0 vth vbp vbpc vbn vbnc bias_routes

* TRIM CODE
* Code 0 (0000) gives the untrimmed packet.
.param code=0
VTRIM3 trim3_source 0 {vdd*(floor(code/8) - 2*floor(code/16))}
RTRIM3 trim3_source trim3 1k
VTRIM2 trim2_source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
RTRIM2 trim2_source trim2 1k
VTRIM1 trim1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
RTRIM1 trim1_source trim1 1k
VTRIM0 trim0_source 0 {vdd*(floor(code/1) - 2*floor(code/2))}
RTRIM0 trim0_source trim0 1k

* BLOCKS
XBIAS avdd 0 ibias vbp vbpc vbn vbnc vth bias
XINT avdd dvdd 0 vref pd pd 0 out vbp vbpc vbn vbnc p1e p2e p1 p1b p2 p2b ah ahb al alb tq3 tq2 tq1 tq0 integrator
XCLK dvdd 0 clk p1 p1b p2 p2b p1e p2e clockgen
XDRV dvdd 0 p1 p2 d trim3 trim2 trim1 trim0 ah ahb al alb tq3 tq2 tq1 tq0 dacdrive
XCMP avdd 0 out vth p1 outp outn comparator
XLATCH dvdd 0 outn outp q qb bs srlatch

* KIT CAPACITANCES
* Nominal values of the kit's MIM model at this corner, without the mismatch term: Cped
* (2.3 um square in the DAC) and Cint (twenty 9.85 um units).
.csparam cped_kit={sw_cap_mim_ca*(2.3 + sw_cap_mim_dw*1e6)*(2.3 + sw_cap_mim_dw*1e6)}
.csparam cint_kit={20*sw_cap_mim_ca*(9.85 + sw_cap_mim_dw*1e6)*(9.85 + sw_cap_mim_dw*1e6)}
.csparam vref_v={vref}
.csparam idark_a={idark}

* START
* The output starts half a packet under the threshold, the middle of its range in the dark.
.ic v(out)=0.6 v(pd)=0

* ACCURACY
* At the default reltol the dark rise at slow read 0.47 mV a cycle low (0.92% against
* 1.07% at 1e-4 and at 1e-5).
.options reltol=1e-4 klu

.control
set num_threads=1
save out pd
tran 5n 1.61u

* SCHEDULE
* The dark charge is read from decision 2 to decision 6, the packet from decision 6 to 8.
echo "period 2e-07" > sum_offset.schedule
echo "first_edge 1e-08" >> sum_offset.schedule
echo "sample_lead 5e-9" >> sum_offset.schedule
echo "dark_decisions 2 6" >> sum_offset.schedule
echo "packet_decisions 6 8" >> sum_offset.schedule
echo "cint_f $&cint_kit" >> sum_offset.schedule
echo "cped_f $&cped_kit" >> sum_offset.schedule
echo "vref_v $&vref_v" >> sum_offset.schedule
echo "idark_a $&idark_a" >> sum_offset.schedule

* RECORD
linearize out pd
let out = v(out)
let pd = v(pd)
set wr_singlescale
set wr_vecnames
wrdata sum_offset.dat out pd
.endc
.end
