dac_packet: DAC packet, pedestal, injection and phase timing through clockgen, dacdrive and the integrator

* SUPPLIES
vdvdd dvdd_source 0 {vdd}
rdvdd dvdd_source dvdd 0.5
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 0.5
vlevel level 0 {vdd}

* REFERENCE AND CLOCK
vvref vref_source 0 {vref}
rvref vref_source vref 50
vclk clk_source 0 pulse(0 {vdd} 50n 1n 1n 99n 200n)
rclk clk_source clk 50
iib avdd ibias {ibias}
rib avdd ibias 10meg
cib avdd ibias 1p

* PHOTODIODE
cpd sum 0 2p

* ROUTES BETWEEN THE BLOCKS
.include routes.inc
XCORE_ROUTES 0 sum out core_routes
XPHASE_ROUTES 0 p1 p1b p2 p2b p1e p2e phase_routes
XPLATE_ROUTES 0 ah ahb al alb plate_routes
XDECISION_ROUTES 0 outp outn decision_routes
XLOGIC_ROUTES 0 d tq3 tq2 tq1 tq0 logic_routes
XBIAS_ROUTES 0 vth vbp vbpc vbn vbnc bias_routes

* DATA
* d changes 12 ns after each rising clock edge, a few ns after p1 rises at every corner, where
* the latch output would move. Phase 2 of cycles 0 to 7 sees d = 0 0 0 0 1 1 0 0, so the two
* packets take the output from 1.1 V to 0.5 V, inside the range where the OTA has its gain.
vdata data_source 0 pwl(0 0 862n 0 862.5n {vdd} 1262n {vdd} 1262.5n 0)
rdata data_source d 500

* TRIM CODE
* Code 0 (0000) gives the untrimmed packet.
.param code=0
vtrim3 trim3_source 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rtrim3 trim3_source trim3 1k
vtrim2 trim2_source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
rtrim2 trim2_source trim2 1k
vtrim1 trim1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
rtrim1 trim1_source trim1 1k
vtrim0 trim0_source 0 {vdd*(floor(code/1) - 2*floor(code/2))}
rtrim0 trim0_source trim0 1k

* BLOCKS
xbias avdd 0 ibias vbp vbpc vbn vbnc vth bias
xclockgen dvdd 0 clk p1 p1b p2 p2b p1e p2e clockgen
xdacdrive dvdd 0 p1 p2 d trim3 trim2 trim1 trim0 ah ahb al alb tq3 tq2 tq1 tq0 dacdrive
xintegrator avdd dvdd 0 vref sum sum 0 out vbp vbpc vbn vbnc p1e p2e p1 p1b p2 p2b ah ahb al alb tq3 tq2 tq1 tq0 integrator
xcomparator avdd 0 out vth p1 outp outn comparator

.ic v(out)=1.1 v(sum)=0
.options reltol=1e-4 klu

* PHASE-LINE LOADS
* The comparator is the real p1 load, and the route estimates sit on every phase line.

.control
set num_threads=1
save v(level) v(out) v(p1) v(p1b) v(p2) v(p2b) v(p1e) v(p2e) v(clk) v(ah) v(ahb) v(al) v(alb) v(xintegrator.xdac_plate_b) v(xintegrator.xdac_plate_a) v(vref)

tran 20p 1700n 0 0.2n

* THRESHOLDS
let supply = v(level)[0]
let half = supply/2
let low = supply*0.1
let high = supply*0.9

* CYCLE CHARGE
* Cycle k runs from 50 ns after its rising clock edge (50 + 200 k ns) to 50 ns after the next,
* which holds the whole of its phase 2 and both p2e edges. Charges are read as steps of the
* output, which Cint turns into charge at any corner.
let boundary = vector(9)*200e-9 + 100e-9
let charge = vector(8)
let k = 0
while k < 8
  let t_start = boundary[k]
  let t_end = boundary[k+1]
  let out_start = 1
  let out_end = -1
  meas tran out_start find v(out) at=$&t_start
  meas tran out_end find v(out) at=$&t_end
  let charge[k] = out_start - out_end
  let k = k + 1
end
let packet = charge[5] - charge[7]
let packet_first = charge[4] - charge[7]
let zero_spread = charge[6] - charge[7]
let zero_charge = charge[7]
set zero_charge = "$&zero_charge"
set packet_step = "$&packet"

* PLATE B
meas tran plate_b_min min v(xintegrator.xdac_plate_b) from=100n to=1700n

* PHASE EDGES IN CYCLE 6 (CLOCK RISES AT 1250 NS)
meas tran t_p2e_fall when v(p2e)=$&half fall=1 from=1240n
meas tran t_p2_fall when v(p2)=$&half fall=1 from=1240n
meas tran t_p1e_rise when v(p1e)=$&half rise=1 from=1240n
meas tran t_p1_rise when v(p1)=$&half rise=1 from=1240n
meas tran t_p1e_fall when v(p1e)=$&half fall=1 from=1340n
meas tran t_p1_fall when v(p1)=$&half fall=1 from=1340n
meas tran t_p2e_rise when v(p2e)=$&half rise=1 from=1340n
meas tran t_p2_rise when v(p2)=$&half rise=1 from=1340n
let gap_p2_p1 = t_p1_rise - t_p2_fall
let gap_p1_p2 = t_p2_rise - t_p1_fall
let gap_p2_p1e = t_p1e_rise - t_p2_fall
let gap_p1_p2e = t_p2e_rise - t_p1_fall
let gap_p2e_p1e = t_p1e_rise - t_p2e_fall
let gap_p1e_p2e = t_p2e_rise - t_p1e_fall
let lead_p1_rise = t_p1_rise - t_p1e_rise
let lead_p1_fall = t_p1_fall - t_p1e_fall
let lead_p2_rise = t_p2_rise - t_p2e_rise
let lead_p2_fall = t_p2_fall - t_p2e_fall
meas tran t_clk_rise when v(clk)=$&half rise=1 from=1240n
meas tran t_clk_fall when v(clk)=$&half fall=1 from=1340n
let clk_to_p2e_fall = t_p2e_fall - t_clk_rise
let clk_to_p1_rise = t_p1_rise - t_clk_rise
let clk_to_p1e_fall = t_p1e_fall - t_clk_fall
let clk_to_p2_rise = t_p2_rise - t_clk_fall

* PLATE-A CONTROLS IN CYCLE 5 (D = 1)
meas tran t_al_fall when v(al)=$&half fall=1 from=1140n
meas tran t_ah_rise when v(ah)=$&half rise=1 from=1140n
meas tran t_ah_fall when v(ah)=$&half fall=1 from=1240n
meas tran t_al_rise when v(al)=$&half rise=1 from=1240n
let margin_al_ah = t_ah_rise - t_al_fall
let margin_ah_al = t_al_rise - t_ah_fall

* PLATE A SETTLING IN CYCLE 5
* From ah crossing half supply until plate A is within 0.1% of vref.
meas tran vref_level find v(vref) at=1240n
let vref_near = vref_level*0.999
meas tran t_plate_a when v(xintegrator.xdac_plate_a)=$&vref_near rise=1 from=1140n
let plate_a_settle = t_plate_a - t_ah_rise

* CONDUCTION OVERLAP
* Each gate pair is taken as on by its stronger device, and the worst coincidence of the
* two paths of plate A (and of the pedestal) must stay well under a threshold.
let vref_on = (v(ah) + supply - v(ahb) + abs(v(ah) - supply + v(ahb)))/2
let vss_on = (v(al) + supply - v(alb) + abs(v(al) - supply + v(alb)))/2
let plate_a_both = (vref_on + vss_on - abs(vref_on - vss_on))/2
let ped_vref_on = (v(p1) + supply - v(p1b) + abs(v(p1) - supply + v(p1b)))/2
let ped_vss_on = (v(p2) + supply - v(p2b) + abs(v(p2) - supply + v(p2b)))/2
let pedestal_both = (ped_vref_on + ped_vss_on - abs(ped_vref_on - ped_vss_on))/2
meas tran plate_a_overlap max plate_a_both from=100n to=1700n
meas tran pedestal_overlap max pedestal_both from=100n to=1700n

* EDGE TIMES, 10 TO 90 %
* Phases in cycle 6, plate-A controls in cycle 5, where d = 1 makes ah move.
let edge_worst = 0
foreach line p1 p1b p2 p2b p1e p2e
  let rise_a = 0
  let rise_b = -1
  let fall_a = 0
  let fall_b = -1
  meas tran rise_a when v($line)=$&low rise=1 from=1240n
  meas tran rise_b when v($line)=$&high rise=1 from=1240n
  meas tran fall_a when v($line)=$&high fall=1 from=1240n
  meas tran fall_b when v($line)=$&low fall=1 from=1240n
  let edge_rise = (rise_b - rise_a)*1e9
  let edge_fall = (fall_b - fall_a)*1e9
  echo "edge_rise_$line = $&edge_rise"
  echo "edge_fall_$line = $&edge_fall"
  let edge_worst = (edge_worst + edge_rise + abs(edge_worst - edge_rise))/2
  let edge_worst = (edge_worst + edge_fall + abs(edge_worst - edge_fall))/2
end
foreach line ah ahb al alb
  let rise_a = 0
  let rise_b = -1
  let fall_a = 0
  let fall_b = -1
  meas tran rise_a when v($line)=$&low rise=1 from=1140n
  meas tran rise_b when v($line)=$&high rise=1 from=1140n
  meas tran fall_a when v($line)=$&high fall=1 from=1140n
  meas tran fall_b when v($line)=$&low fall=1 from=1140n
  let edge_rise = (rise_b - rise_a)*1e9
  let edge_fall = (fall_b - fall_a)*1e9
  echo "edge_rise_$line = $&edge_rise"
  echo "edge_fall_$line = $&edge_fall"
  let edge_worst = (edge_worst + edge_rise + abs(edge_worst - edge_rise))/2
  let edge_worst = (edge_worst + edge_fall + abs(edge_worst - edge_fall))/2
end

* FIGURES
let zero_spread_mv = zero_spread*1e3
let plate_b_min_mv = plate_b_min*1e3
echo "packet_v = $&packet"
echo "packet_first_v = $&packet_first"
echo "zero_spread_mv = $&zero_spread_mv"
echo "plate_b_min_mv = $&plate_b_min_mv"
foreach name gap_p2_p1 gap_p1_p2 gap_p2_p1e gap_p1_p2e gap_p2e_p1e gap_p1e_p2e lead_p1_rise lead_p1_fall lead_p2_rise lead_p2_fall clk_to_p2e_fall clk_to_p1_rise clk_to_p1e_fall clk_to_p2_rise margin_al_ah margin_ah_al plate_a_settle
  let value = $name*1e9
  echo "{$name}_ns = $&value"
end

* TIMING SUMMARY
* Non-overlap gaps of the late and of the early phases, and the order margins: each early
* phase leads its late phase, and each early phase starts after the other late phase ends.
let gaps = vector(4)
let gaps[0] = gap_p2_p1
let gaps[1] = gap_p1_p2
let gaps[2] = gap_p2e_p1e
let gaps[3] = gap_p1e_p2e
let order = vector(6)
let order[0] = gap_p2_p1e
let order[1] = gap_p1_p2e
let order[2] = lead_p1_rise
let order[3] = lead_p1_fall
let order[4] = lead_p2_rise
let order[5] = lead_p2_fall
let gap_min = vecmin(gaps)*1e9
let gap_max = vecmax(gaps)*1e9
let order_min = vecmin(order)*1e9
echo "gap_min_ns = $&gap_min"
echo "gap_max_ns = $&gap_max"
echo "order_min_ns = $&order_min"
echo "plate_a_overlap_v = $&plate_a_overlap"
echo "pedestal_overlap_v = $&pedestal_overlap"
echo "edge_worst_ns = $&edge_worst"

* INJECTION RUN
* With vref at 0 V neither plate A carries a charge, so what the summing node still sees in a
* cycle is switch injection alone.
alter vvref dc=0
tran 20p 1700n 0 0.2n
meas tran out_start find v(out) at=1500n
meas tran out_end find v(out) at=1700n
let injection = out_start - out_end
let pedestal = injection - $zero_charge
let pedestal_mv = pedestal*1e3
let injection_mv = injection*1e3
let pedestal_pct = 100*pedestal/$packet_step
echo "pedestal_mv = $&pedestal_mv"
echo "injection_mv = $&injection_mv"
echo "pedestal_pct = $&pedestal_pct"
.endc

.end
