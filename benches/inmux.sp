cahlux input multiplexer: on-resistance, clamps, leakage, summing-node load and select timing

* A switch counts as open below vt and closed above it on its gate, under the lowest NMOS
* threshold of the three corners.
.param iph=5u off=10m vt=0.45
.csparam vddc={vdd}
.csparam iphc={iph}
.csparam offc={off}
.csparam vtc={vt}

* SUPPLIES
vdvdd dvdd_source 0 {vdd}
rdvdd dvdd_source dvdd 0.5

* CLOCK
* Rising edges cross half supply at 10 ns and every 200 ns after.
vclk clk_source 0 pulse(0 {vdd} 9.5n 1n 1n 99n 200n)
rclk clk_source clk 50

* CHANNEL SELECT
* The code moves 2 ns after a rising edge, as the sequencer drives it: 00 to 01 at 412 ns,
* 01 to 10 at 612 ns and back to 00 at 812 ns, and the switches follow inside the same
* phase 1.
vch0 ch0_source 0 pwl(0 0 411.8n 0 412.2n {vdd} 611.8n {vdd} 612.2n 0)
rch0 ch0_source ch0 100
vch1 ch1_source 0 pwl(0 0 611.8n 0 612.2n {vdd} 811.8n {vdd} 812.2n 0)
rch1 ch1_source ch1 100

* MULTIPLEXER ON PHOTODIODES
* The summing node is an ideal virtual ground, and every photodiode carries 5 uA.
xdut dvdd 0 clk ch1 ch0 pd0 pd1 pd2 pd3 sum inmux
vsum sum 0 0
cpd0 pd0 0 2p
idark0 pd0 0 2.5p
iph0 pd0 0 {iph}
cpd1 pd1 0 2p
idark1 pd1 0 2.5p
iph1 pd1 0 {iph}
cpd2 pd2 0 2p
idark2 pd2 0 2.5p
iph2 pd2 0 {iph}
cpd3 pd3 0 2p
idark3 pd3 0 2.5p
iph3 pd3 0 {iph}

* MULTIPLEXER ON SOURCES
* A second copy sees its summing node 10 mV below the idle inputs until 170 ns, a ramp
* to 10 mV above them by 200 ns, and 10 mV above after that. Its selected input follows
* the summing node, so only leakage and the ramp's charge flow in vmeasure.
xleak dvdd 0 clk ch1 ch0 follow idle1 idle2 idle3 probe inmux
vmeasure probe 0 pwl(0 {-off} 170n {-off} 200n {off})
vfollow follow 0 pwl(0 {-off} 170n {-off} 200n {off})
vidle1 idle1 0 0
vidle2 idle2 0 0
vidle3 idle3 0 0

.control
set num_threads=1
save v(pd0) v(pd1) v(pd2) v(pd3) i(vmeasure) i(vsum)
+ v(xdut.series0) v(xdut.series1) v(xdut.series2) v(xdut.series3)
+ v(xdut.clamp0) v(xdut.clamp1) v(xdut.clamp2) v(xdut.clamp3)
tran 20p 960n 0 0.2n
let half = vddc/2
let failures = 0

* ON-RESISTANCE AND CLAMPS
* Cycles 1 to 4 select pd0, pd1, pd2 and pd0. Each is judged from 60 to 140 ns after its
* edge, when the switches have settled, to the end of the cycle.
let chosen = vector(5)*0
let chosen[2] = 1
let chosen[3] = 2
let worst_ron = 0
let worst_clamp = 0
let cycle = 1
while cycle < 5
  let start = 10e-9 + cycle*200e-9 + 60e-9
  let stop = start + 80e-9
  let channel = 0
  while channel < 4
    let high = 1
    let low = -1
    meas tran high max v(pd$&channel) from=$&start to=$&stop
    meas tran low min v(pd$&channel) from=$&start to=$&stop
    let worst = abs(high)
    if abs(low) > worst
      let worst = abs(low)
    end
    if channel eq chosen[cycle]
      let ron = worst/iphc
      if ron > worst_ron
        let worst_ron = ron
      end
    else
      if worst > worst_clamp
        let worst_clamp = worst
      end
    end
    let channel = channel + 1
  end
  let cycle = cycle + 1
end
let ron_ohm = worst_ron
let clamp_mv = worst_clamp*1e3
echo "ron_ohm = $&ron_ohm"
echo "clamp_mv = $&clamp_mv"

* LEAKAGE AND SUMMING-NODE LOAD
let below = 0
let above = 0
let ramp = 0
meas tran below avg i(vmeasure) from=70n to=105n
meas tran above avg i(vmeasure) from=260n to=300n
meas tran ramp avg i(vmeasure) from=175n to=195n
let leak_na = abs(below)*1e9
if abs(above) > abs(below)
  let leak_na = abs(above)*1e9
end
let junction_ff = abs(ramp)*30e-9/(2*offc)*1e15
echo "leak_na = $&leak_na"
echo "junction_ff = $&junction_ff"

* SELECT TIMING
* Changes at the edges of cycles 2, 3 and 4: from channel 0 to 1, 1 to 2 and 2 to 0.
* Every edge must fall between 7 and 100 ns after the clock edge, and the channels that
* take no part must not move.
let leaving = vector(3)
let arriving = vector(3) + 1
let arriving[1] = 2
let arriving[2] = 0
let retime = vector(6)
let margins = vector(9)
let floats = vector(3)
let change = 0
while change < 3
  let edge = 10e-9 + (change + 2)*200e-9
  let early = edge + 7e-9
  let late = edge + 100e-9
  let old = leaving[change]
  let new = arriving[change]
  let off_half = -1
  let on_half = -1
  let off_vt = -1
  let on_vt = -1
  let clamp_on = -1
  let clamp_off = -1
  meas tran off_half when v(xdut.series$&old)=$&half fall=1 td=$&edge
  meas tran on_half when v(xdut.series$&new)=$&half rise=1 td=$&edge
  meas tran off_vt when v(xdut.series$&old)=$&vtc fall=1 td=$&edge
  meas tran on_vt when v(xdut.series$&new)=$&vtc rise=1 td=$&edge
  meas tran clamp_on when v(xdut.clamp$&old)=$&vtc rise=1 td=$&edge
  meas tran clamp_off when v(xdut.clamp$&new)=$&vtc fall=1 td=$&edge
  let times = vector(6)
  let times[0] = off_half
  let times[1] = on_half
  let times[2] = off_vt
  let times[3] = on_vt
  let times[4] = clamp_on
  let times[5] = clamp_off
  if vecmin(times) < early or vecmax(times) > late
    echo "change $&change: edge missing or outside phase 1"
    let failures = failures + 1
  end
  let retime[2*change] = off_half - edge
  let retime[2*change + 1] = on_half - edge
  let margins[3*change] = on_vt - off_vt
  let margins[3*change + 1] = clamp_on - off_vt
  let margins[3*change + 2] = on_vt - clamp_off
  let floats[change] = on_vt - off_vt
  let channel = 0
  while channel < 4
    if channel ne old and channel ne new
      let peak = 2*vddc
      let dip = -1
      meas tran peak max v(xdut.series$&channel) from=$&edge to=$&late
      meas tran dip min v(xdut.clamp$&channel) from=$&edge to=$&late
      if peak > vtc or dip < vddc - vtc
        echo "change $&change: channel $&channel moved"
        let failures = failures + 1
      end
    end
    let channel = channel + 1
  end
  let change = change + 1
end
let retime_min_ns = vecmin(retime)*1e9
let retime_max_ns = vecmax(retime)*1e9
let bbm_ns = vecmin(margins)*1e9
let float_ns = vecmax(floats)*1e9
if failures > 0
  let retime_min_ns = 0
  let retime_max_ns = 1e3
  let bbm_ns = -1e3
  let float_ns = 1e3
end

* SWITCH CHARGE
* Charge that a select change draws from the summing node beyond the photodiode's 5 uA,
* counted as photocurrent is, over 140 ns from the change. The model takes
* the mean of the three changes.
let charges = vector(3)
let change = 0
while change < 3
  let edge = 10e-9 + (change + 2)*200e-9
  let before = edge - 150e-9
  let start = edge + 2e-9
  let stop = edge + 140e-9
  let steady = 0
  let moved = 0
  meas tran steady avg i(vsum) from=$&before to=$&edge
  meas tran moved integ i(vsum) from=$&start to=$&stop
  let charges[change] = -(moved - steady*(stop - start))
  let change = change + 1
end
let switch_charge_fc = mean(charges)*1e15
echo "switch_charge_fc = $&switch_charge_fc"

echo "retime_min_ns = $&retime_min_ns"
echo "retime_max_ns = $&retime_max_ns"
echo "bbm_ns = $&bbm_ns"
echo "float_ns = $&float_ns"
.endc

.end
