ota_loop: integrator loop gain at the OTA gate, both phases, three output levels

* SUPPLIES AND MASTER CURRENT
* The OTA and the bias block have their own 0.5 ohm feeds so that their currents can be read.
vsupply supply 0 {vdd}
rsupplybias supply avdd 0.5
rsupplyota supply avddota 0.5
rground vss 0 0.5
iib avdd ibias {ibias}
rib avdd ibias 10meg
cib avdd ibias 1p
vvref vrefsource 0 {vref}
rvref vrefsource vref 50

* PHASES
* Integrating phase after a zero (plate A on vss); the control block swaps to the sampling phase.
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp1e p1e 0 0
vp2e p2e 0 {vdd}
vah ah 0 0
vahb ahb 0 {vdd}
val al 0 {vdd}
valb alb 0 0

* BIAS AND INTEGRATOR
* The OTA gate (inn) and the summing node (pd) are split here for the injection.
xbias avdd vss ibias vbp vbpc vbn vbnc vth bias
xintegrator avddota dvdd vss vref pd inn vss out vbp vbpc vbn vbnc p1e p2e p1 p1b p2 p2b ah ahb al alb tq3 tq2 tq1 tq0 integrator

* COMPARATOR LOAD
* Held in reset, as in the integrating phase.
xcomparator avdd vss out vth p1 outp outn comparator

* DIGITAL SUPPLY AND TRIM
* tq = 0000 selects the untrimmed packet.
vdvdd dvdd_source 0 {vdd}
rdvdd dvdd_source dvdd 0.5
rtq3 tq3 vss 1k
rtq2 tq2 vss 1k
rtq1 tq1 vss 1k
rtq0 tq0 vss 1k

* MULTIPLEXER AND PHOTODIODES
* Channel 0 reaches the summing node through its series switch and the three idle
* photodiodes sit on their clamps. The multiplexer's clock is held high, so its
* retiming latches pass the code 00.
xmux dvdd vss dvdd vss vss pd0 pd1 pd2 pd3 pd inmux
cphotodiode0 pd0 vss 2p
cphotodiode1 pd1 vss 2p
cphotodiode2 pd2 vss 2p
cphotodiode3 pd3 vss 2p

* ROUTES BETWEEN THE BLOCKS
.include routes.inc
XCORE_ROUTES vss pd out core_routes
XDECISION_ROUTES vss outp outn decision_routes
XBIAS_ROUTES vss vth vbp vbpc vbn vbnc bias_routes

* LOOP BREAK AND DC SERVO
* The summing node holds only capacitors at DC, so a 1 GH inductor with a level
* shift closes the DC loop and parks the output at vshift. Above 100 Hz it is open.
vinj inn pd dc 0 ac 1
iinj 0 inn dc 0 ac 0
vshift out servo dc 0.75
lservo servo pd 1g

.control
set num_threads=1
save v(pd) v(inn) v(out) vinj#branch v(vth) v(supply) v(avdd) v(avddota) v(xintegrator.xota_folda) v(xintegrator.xota_foldb) v(xmux.series0)

* OPERATING POINT
op
let vthreshold = v(vth)
let supplyvoltage = v(supply)
let iota = (v(supply) - v(avddota)) / 0.5 * 1e6
let ibias = (v(supply) - v(avdd)) / 0.5 * 1e6
echo "vth_v = $&vthreshold"
echo "i_ota_ua = $&iota"
echo "i_bias_ua = $&ibias"
set vthvalue = "$&vthreshold"
set vddvalue = "$&supplyvoltage"

* Every figure starts at a value that passes nothing, so a failed measure shows.
set gainworst = 1000
set droopworst = 0
set pmintworst = 1000
set pmsampleworst = 1000
set foldworst = 10
set ugfworst = 1e12

foreach phase 1 2
  if $phase = 2
    alter vp1 dc = $vddvalue
    alter vp1b dc = 0
    alter vp2 dc = 0
    alter vp2b dc = $vddvalue
    alter vp1e dc = $vddvalue
    alter vp2e dc = 0
  end
  * The ends of the loop's range at the decisions, vth - 0.30 V and vth + 0.435 V, each
  * widened by the comparator trip point's mean less or plus three sigma, the widest of
  * the three corners over 30 mismatch samples (-36.5 mV at slow, +28.8 mV at slow).
  foreach offset -0.337 0 0.464
    let level = $vthvalue + $offset
    set levelvalue = "$&level"
    alter vshift dc = $levelvalue

    op
    let connected = v(xmux.series0) - $vddvalue / 2
    set connectedvalue = "$&connected"
    let folda = v(xintegrator.xota_folda)
    let foldb = v(xintegrator.xota_foldb)
    set foldavalue = "$&folda"
    set foldbvalue = "$&foldb"
    if folda < $foldworst
      set foldworst = "$&folda"
    end
    if foldb < $foldworst
      set foldworst = "$&foldb"
    end

    * VOLTAGE INJECTION
    alter @vinj[acmag] = 1
    alter @iinj[acmag] = 0
    ac dec 20 100 1g
    set voltageplot = $curplot

    * CURRENT INJECTION
    alter @vinj[acmag] = 0
    alter @iinj[acmag] = 1
    ac dec 20 100 1g

    * LOOP GAIN
    let tv = -{$voltageplot}.v(pd) / {$voltageplot}.v(inn)
    let ti = vinj#branch / (1 - vinj#branch)
    let t = (tv * ti - 1) / (tv + ti + 2)
    let tdb = db(t)
    let tphase = 180 / pi * cph(t)
    let tphaselow = tphase[0]
    let gaindb = db({$voltageplot}.v(out) / {$voltageplot}.v(inn))

    let fcross = -1
    meas ac fcross when tdb=0 fall=1
    let phasecross = -1000
    meas ac phasecross find tphase at=fcross
    let gainlow = -1000
    meas ac gainlow find gaindb at=100
    * A multiplexer that left channel 0 open voids the gain.
    if $connectedvalue < 0
      echo "channel 0 is not selected: series gate at $connectedvalue V from half supply"
      let gainlow = -1000
    end
    let gainhigh = 1000
    meas ac gainhigh find gaindb at=1e3
    let ugf = -1
    meas ac ugf when gaindb=0 fall=1

    * Phase is unwrapped from 100 Hz, where the loop gain is still real and positive.
    let pm = 180 + phasecross - 360 * floor((tphaselow + 180) / 360)
    let droop = gainlow - gainhigh
    let ugfmhz = ugf / 1e6
    echo "phase $phase out $levelvalue V: gain $&gainlow dB, droop to 1 kHz $&droop dB, crossover $&fcross Hz, margin $&pm deg, OTA unity gain $&ugfmhz MHz, folds $foldavalue $foldbvalue V"

    if gainlow < $gainworst
      set gainworst = "$&gainlow"
    end
    if abs(droop) > abs($droopworst)
      set droopworst = "$&droop"
    end
    if $phase = 1
      if pm < $pmintworst
        set pmintworst = "$&pm"
      end
      if ugfmhz < $ugfworst
        set ugfworst = "$&ugfmhz"
      end
    else
      if pm < $pmsampleworst
        set pmsampleworst = "$&pm"
      end
    end
  end
end

echo "dc_gain_db = $gainworst"
echo "gain_droop_db = $droopworst"
echo "pm_int_deg = $pmintworst"
echo "pm_sample_deg = $pmsampleworst"
echo "fold_min_v = $foldworst"
echo "ugf_int_mhz = $ugfworst"
.endc

.end
