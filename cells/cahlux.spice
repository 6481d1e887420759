.include bias.spice
.include integrator.spice
.include comparator.spice
.include srlatch.spice
.include clockgen.spice
.include dacdrive.spice

.subckt cahlux avdd dvdd vss clk vref ibias pd bs trim3 trim2 trim1 trim0

* BIAS AND THRESHOLD
XBIAS avdd vss ibias vbp vbpc vbn vbnc vth bias

* INTEGRATOR
* The OTA gate and the summing node are one net here. The loop-gain bench
* splits them to inject.
XINT avdd dvdd vss vref pd pd vss out vbp vbpc vbn vbnc p1e p2e p1 p1b p2 p2b ah ahb al alb tq3 tq2 tq1 tq0 integrator

* QUANTISER
XCMP avdd vss out vth p1 outp outn comparator
XLATCH dvdd vss outn outp d db bs srlatch

* PHASES AND PLATE-A CONTROL
XCLK dvdd vss clk p1 p1b p2 p2b p1e p2e clockgen
XDRV dvdd vss p1 p2 d trim3 trim2 trim1 trim0 ah ahb al alb tq3 tq2 tq1 tq0 dacdrive
.ends cahlux
