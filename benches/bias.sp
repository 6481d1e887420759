bias: threshold and OTA tail current from the bias block with its loads

* SUPPLIES AND MASTER CURRENT
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 0.5
vvss vss 0 0
iib avdd ibias {ibias}
rib avdd ibias 10meg
cib avdd ibias 1p

* DEVICE UNDER TEST
xbias avdd vss ibias vbp vbpc vbn vbnc vth bias

* OTA
* Both inputs sit on the virtual ground and the output is held mid-range.
xota avdd vss vss vss out vbp vbpc vbn vbnc ota
vout out_source 0 0.75
rout out_source out 50

* COMPARATOR
* Clocked as in the loop, so that its kickback lands on vth.
vclk clk_source 0 pulse(0 {vdd} 50n 1n 1n 99n 200n)
rclk clk_source clk 50
xcomparator avdd vss out vth clk outp outn comparator

.control
set num_threads=1
save v(vth) @m.xota.xmt.msky130_fd_pr__pfet_01v8[id]
tran 1n 4u

* The capacitors on vth settle within about 1 us, and the last two cycles are averaged.
* The tail current is read from XMT itself, which the schematic OTA keeps by name.
let tailcurrent = abs(@m.xota.xmt.msky130_fd_pr__pfet_01v8[id]) * 1e6
let vthreshold = -1
let tail = -1
meas tran vthreshold avg v(vth) from=3.6u to=4u
meas tran tail avg tailcurrent from=3.6u to=4u
echo "vth_v = $&vthreshold"
echo "tail_ua = $&tail"
.endc

.end
