.include dut.inc

* ROUTES BETWEEN THE BLOCKS
.include routes.inc
XCORE_ROUTES 0 pd xdut.out core_routes
XPHASE_ROUTES 0 xdut.p1 xdut.p1b xdut.p2 xdut.p2b xdut.p1e xdut.p2e phase_routes
XPLATE_ROUTES 0 xdut.ah xdut.ahb xdut.al xdut.alb plate_routes
XDECISION_ROUTES 0 xdut.outp xdut.outn decision_routes
XLOGIC_ROUTES 0 xdut.d xdut.tq3 xdut.tq2 xdut.tq1 xdut.tq0 logic_routes
XBIAS_ROUTES 0 xdut.vth xdut.vbp xdut.vbpc xdut.vbn xdut.vbnc bias_routes
XCOUPLING_ROUTES pd xdut.out xdut.p1 xdut.p1b xdut.p2 xdut.p2b xdut.p1e xdut.p2e xdut.ah xdut.ahb xdut.al xdut.alb xdut.d xdut.vth coupling_routes
