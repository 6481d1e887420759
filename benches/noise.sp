noise: estimate of the photocurrent-referred noise, from the integrator in its integrating phase, the OTA noise that the DAC samples and the DAC's kT/C

* SUPPLIES AND MASTER CURRENT
VAVDD avdd_source 0 {vdd}
RAVDD avdd_source avdd 0.5
VVREF vref_source 0 {vref}
RVREF vref_source vref 50
IIB avdd ibias {ibias}
RIB avdd ibias 10meg
CIB avdd ibias 1p

* PHASES HELD IN THE INTEGRATING PHASE AFTER A ZERO
VP1E p1e 0 0
VP1 p1 0 0
VP1B p1b 0 {vdd}
VP2E p2e 0 {vdd}
VP2 p2 0 {vdd}
VP2B p2b 0 0
VAH ah 0 0
VAHB ahb 0 {vdd}
VAL al 0 {vdd}
VALB alb 0 0

* DIGITAL SUPPLY AND TRIM
* tq = 0000 selects the untrimmed packet.
VDVDD dvdd_source 0 {vdd}
RDVDD dvdd_source dvdd 0.5
RTQ3 tq3 0 1k
RTQ2 tq2 0 1k
RTQ1 tq1 0 1k
RTQ0 tq0 0 1k

* PHOTODIODE
IPD pd 0 dc 0 ac 0
CPD pd 0 2p

* ROUTES BETWEEN THE BLOCKS
.include routes.inc
XCORE_ROUTES 0 pd out core_routes
XDECISION_ROUTES 0 outp outn decision_routes
XBIAS_ROUTES 0 vth vbp vbpc vbn vbnc bias_routes

XBIAS avdd 0 ibias vbp vbpc vbn vbnc vth bias
XINT avdd dvdd 0 vref pd pd 0 out vbp vbpc vbn vbnc p1e p2e p1 p1b p2 p2b ah ahb al alb tq3 tq2 tq1 tq0 integrator
XCMPLOAD avdd 0 out vth p1 outp outn comparator

* DC SERVO
* The summing node holds only capacitors at DC. A very large inductor with a
* level shift parks the output at vth and is open across the band.
VSHIFT out servo dc 0.75
LSERVO servo pd 1e12

.control
set num_threads=1

* IN-BAND OTA NOISE
noise v(out) IPD dec 20 10 19.53k
setplot const
let ota_na = noise2.inoise_total * 1e9

* SAMPLED OTA NOISE
* Plate B leaves Cdac x v(pd) on the summing node at the end of every phase 2, a
* white charge sequence at 5 MHz that folds into the band like kT/C. ngspice has no
* periodic noise analysis, so this is an estimate. The integration starts at 2.5 MHz,
* half the clock, because noise below it is sampled without folding and its in-band
* part is already in ota_na. The switch noise at the node is kept as well, so the
* figure errs high.
noise v(pd) IPD dec 50 2.5meg 10g
setplot const
let sampled_v = noise4.onoise_total
let sampled_ota_na = 1.2e-12 * sampled_v * sqrt(2 * 19.53e3 * 5e6) * 1e9

* DAC SAMPLED KT/C
* Each cycle samples Cdac twice (grounded in phase 1, onto the summing node in
* phase 2), a white charge sequence at 5 MHz, of which 19.53 kHz is in band.
* It is taken at 85 C at every corner.
let ktc_charge = sqrt(2 * 1.380649e-23 * 358.15 * 1.2e-12)
let ktc_na = ktc_charge * sqrt(2 * 19.53e3 * 5e6) * 1e9
let total = sqrt(ota_na^2 + sampled_ota_na^2 + ktc_na^2)
echo "ota_na = $&ota_na"
echo "sampled_ota_na = $&sampled_ota_na"
echo "ktc_na = $&ktc_na"
echo "inband_na = $&total"
.endc
.end
