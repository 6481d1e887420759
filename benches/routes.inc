* ROUTE ESTIMATES
* Wire loads of the routes between the blocks, which the cells do not hold. A bench
* places each group on the nets it has, by their flattened names in the top.

.subckt phase_routes vss p1 p1b p2 p2b p1e p2e
C1 p1 vss 30f $ DAC switches, comparator clock and dacdrive
C1B p1b vss 15f
C2 p2 vss 25f
C2B p2b vss 15f
C1E p1e vss 20f
C2E p2e vss 20f
.ends phase_routes

.subckt plate_routes vss ah ahb al alb
CAH ah vss 10f
CAHB ahb vss 20f
CAL al vss 10f
CALB alb vss 10f
.ends plate_routes

.subckt decision_routes vss outp outn
COUTP outp vss 2f
COUTN outn vss 2f
.ends decision_routes

.subckt core_routes vss pd out
CPAD pd vss 0.1p $ summing node to the photodiode pad
CCMP out vss 0.05p $ integrator output to the comparator
.ends core_routes
