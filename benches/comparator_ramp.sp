comparator_ramp: comparator and SR latch trip point from a slow ramp about vth

.param vth=0.75 span=3m

* With the default truncation tolerance, 1 ns steps carry the regeneration through
* wrongly at fast and a few millivolts of input decide the wrong way.
.options trtol=1

* SUPPLIES
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 0.5
vdvdd dvdd_src 0 {vdd}
rdvdd dvdd_src dvdd 0.5
vvss vss 0 0

* CLOCK
* p1 rises about 50 ns into every 200 ns cycle, where the comparator decides.
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 99n 200n)
rclk clk_src clk 50
xclock dvdd vss clk p1 p1b p2 p2b p1e p2e clockgen
cp1 p1 vss 50f
cp2 p2 vss 50f

* INPUTS
* 0.2 mV a cycle, up over 30 cycles and back down over 30, so the trip point is
* seen from both sides.
vinp inp_src 0 pwl(0 {vth-span} 6u {vth+span} 12u {vth-span})
rinp inp_src inp 2k
cinp inp vss 2p
vvth inn_src 0 {vth}
rinn inn_src inn 1k
cinn inn vss 5p

* DEVICE UNDER TEST
xcomp avdd vss inp inn p1 outp outn comparator
xlatch dvdd vss outn outp q qb bs srlatch

* ROUTES BETWEEN THE BLOCKS
.include routes.inc
XPHASE_ROUTES vss p1 p1b p2 p2b p1e p2e phase_routes
XPLATE_ROUTES vss ah ahb al alb plate_routes
XDECISION_ROUTES vss outp outn decision_routes

* LOADS
xdrive dvdd vss p1 p2 q vss vss vss vss ah ahb al alb tq3 tq2 tq1 tq0 dacdrive
cbs bs vss 10f

.control
set num_threads=1
save inp inn q
tran 1n 12u
linearize inp inn q
let inp = v(inp)
let inn = v(inn)
let q = v(q)
set wr_singlescale
set wr_vecnames
wrdata comparator_ramp.dat inp inn q
.endc
.end
