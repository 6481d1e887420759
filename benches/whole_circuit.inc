.include four_channel.inc

* ROUTES BETWEEN THE BLOCKS
.include routes.inc
XCORE_ROUTES 0 xdut.sum xdut.xmod.out core_routes
XPHASE_ROUTES 0 xdut.xmod.p1 xdut.xmod.p1b xdut.xmod.p2 xdut.xmod.p2b xdut.xmod.p1e xdut.xmod.p2e phase_routes
XPLATE_ROUTES 0 xdut.xmod.ah xdut.xmod.ahb xdut.xmod.al xdut.xmod.alb plate_routes
XDECISION_ROUTES 0 xdut.xmod.outp xdut.xmod.outn decision_routes
XLOGIC_ROUTES 0 xdut.xmod.d xdut.xmod.tq3 xdut.xmod.tq2 xdut.xmod.tq1 xdut.xmod.tq0 logic_routes
XBIAS_ROUTES 0 xdut.xmod.vth xdut.xmod.vbp xdut.xmod.vbpc xdut.xmod.vbn xdut.xmod.vbnc bias_routes
XCOUPLING_ROUTES xdut.sum xdut.xmod.out xdut.xmod.p1 xdut.xmod.p1b xdut.xmod.p2 xdut.xmod.p2b xdut.xmod.p1e xdut.xmod.p2e xdut.xmod.ah xdut.xmod.ahb xdut.xmod.al xdut.xmod.alb xdut.xmod.d xdut.xmod.vth coupling_routes
