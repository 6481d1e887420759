import math

import gdstk

from cahlux import EAST, EAST_BOTTOM, TRUNK, Placed, Router, draw_cahlux, middle
from devices import label_ports, snap, via, write_top
from inmux import draw_inmux

# FLOORPLAN
# The modulator sits at the origin as drawn. The multiplexer is turned a quarter so that its
# analog pins face west, in the empty column between the summing-node trunk on the east
# side of the capacitor array and the p1 riser at x = 135. Its sum pin sits level with the
# modulator's pd pin, so the summing node crosses only the gap to the trunk and no phase
# line comes near it. The clock comes from the modulator's clk pad under the clock
# generator, and the supplies from the east trunks, carried down to the multiplexer's end.
MUX_WEST = 105.0
CLOCK_TRACK = -36.0             # between the clock generator and channel A
CLOCK_COLUMN = 128.0
RAIL_STUBS = {"vss": 1.0, "dvdd": 3.4}  # stub bottoms above the multiplexer's north end
STUB = 1.4

PORTS = ["avdd", "dvdd", "vss", "clk", "vref", "ibias", "bs", "trim3", "trim2", "trim1", "trim0"]
MUX_PORTS = ["pd0", "pd1", "pd2", "pd3", "ch1", "ch0"]


class Turned:
    """A leaf turned a quarter anticlockwise, its north edge facing west, with its ports in
    top coordinates. A point (u, v) of the leaf lands at (x + height - v, y + u), where
    height is the leaf's own."""

    def __init__(self, top, drawn, x, y):
        cell, ports = drawn
        (_, _), (_, height) = cell.bounding_box()
        top.add(gdstk.Reference(cell, (x + height, y), rotation=math.pi / 2))
        self.pins = {}
        for net, boxes in ports.items():
            for layer, u0, v0, u1, v1 in boxes:
                self.pins.setdefault(net, []).append(
                    (layer, snap(x + height - v1), snap(y + u0), snap(x + height - v0), snap(y + u1)))

    def pad(self, net):
        return self.pins[net][0]


def level(box):
    _, _, y0, _, y1 = box
    return snap((y0 + y1) / 2), snap(y1 - y0)


def draw_cahlux4(library):
    top = library.new_cell("cahlux4")
    modulator = Placed(top, draw_cahlux(library), 0, 0)
    mux_cell, mux_ports = draw_inmux(library)

    # The sum pin is centred on the pd pin's height.
    _, u0, _, u1, _ = mux_ports["sum"][0]
    summing, _ = level(modulator.pad("pd"))
    mux = Turned(top, (mux_cell, mux_ports), MUX_WEST, snap(summing - (u0 + u1) / 2))
    north = snap(mux.pad("vss")[4])
    route = Router(top)

    # SUMMING NODE
    pad = mux.pad("sum")
    height, width = level(pad)
    route.land("sum", pad)
    route.turn("sum", pad[1], pad[3], height, width)
    route.horizontal("sum", height, middle(modulator.pad("pd")), middle(pad), width)

    # CLOCK
    source, target = modulator.pad("clk"), mux.pad("clk")
    height, width = level(target)
    route.drop("clk", source, CLOCK_TRACK)
    route.horizontal("clk", CLOCK_TRACK, middle(source), CLOCK_COLUMN)
    route.jog("clk", CLOCK_COLUMN, CLOCK_TRACK, height)
    route.land("clk", target)
    route.turn("clk", target[1], target[3], height, width)
    route.horizontal("clk", height, middle(target), CLOCK_COLUMN)

    # SUPPLIES
    # Each rail runs on in met1 past the multiplexer's north end to a met4 stub, which
    # meets its east trunk carried down from the trunk's foot.
    for net, offset in RAIL_STUBS.items():
        _, x0, _, x1, _ = mux.pad(net)
        bottom = snap(north + offset)
        trunk = EAST[net]
        route.add(net, "met1", x0, north, x1, bottom + STUB)
        via(top, x0, bottom, x1, bottom + STUB, "met1", "met4")
        route.add(net, "met4", x0, bottom, trunk + TRUNK, bottom + STUB)
        route.add(net, "met3", trunk, bottom, trunk + TRUNK, EAST_BOTTOM + 0.5)
        via(top, trunk, bottom, trunk + TRUNK, bottom + STUB, "met3", "met4")

    route.check()
    ports = {net: [modulator.pad(net)] for net in PORTS}
    ports.update({net: [mux.pad(net)] for net in MUX_PORTS})
    return label_ports(top, ports)


if __name__ == "__main__":
    write_top(draw_cahlux4)
