import gdstk

from bias import draw_bias
from clockgen import draw_clockgen
from comparator import draw_comparator
from dacdrive import draw_dacdrive
from devices import PIN, label_ports, rect, snap, via, write_top
from integrator import draw_integrator
from srlatch import draw_srlatch

# FLOORPLAN
# The integrator sits at the origin with its controls along its south edge. The DAC
# driver and the clock generator are stacked under it, both flipped so that their
# outputs face north, with a routing channel above each. The bias block is west of the
# OTA, where the OTA's bias inputs leave the core, and the comparator and the latch are
# east of the OTA, next to the output riser. Phase lines stay south and east, so none
# of them crosses the summing node or the integrator output.
BIAS = (-90.0, 150.0)
COMPARATOR = (112.0, 150.0)
LATCH = (110.75, 167.0)         # axis of the latch over the comparator's axis
DRIVER = (-30.0, -11.0)         # flipped: its north edge at -11
CLOCK = (0.0, -37.04)           # flipped: its north edge under the driver's channel

WIRE = 0.5
SPACE = 0.3                     # met3 and met4

# SUPPLY TRUNKS
# met3 trunks up the west and east sides, joined by met4 buses over the north edge.
WEST = {"vss": -101.0, "avdd": -98.0, "dvdd": -95.0}
EAST = {"vss": 140.0, "avdd": 143.0, "dvdd": 146.0}
NORTH = {"vss": 268.0, "avdd": 271.0, "dvdd": 274.0}
TRUNK = 2.0
BOTTOM = -48.0
EAST_BOTTOM = 148.5

# ROUTE TRACKS
# met4 track heights. Channel B is between the driver and the core, channel A between
# the clock generator and the driver.
CHANNEL_B = {"ah": -2.0, "ahb": -3.0, "al": -4.0, "alb": -5.0,
             "tq3": -6.0, "tq2": -7.0, "tq1": -8.0, "tq0": -9.0}
CHANNEL_A = {"d": -28.5, "p2": -29.5, "p1": -30.5, "p1b": -31.5,
             "p1e": -32.5, "p2e": -33.5, "p2b": -34.5}
PHASES = ["p1b", "p1", "p2", "p2b", "p1e", "p2e"]
# Bias lines run under the bias block to columns west of the core, then east on met1
# into the core's bias inputs.
BIAS_TRACKS = {"vbnc": 145.0, "vbn": 144.0, "vbpc": 143.0, "vbp": 142.0}
BIAS_COLUMNS = {"vbnc": -12.5, "vbn": -14.0, "vbpc": -15.5, "vbp": -17.0}
VTH_TRACK = 148.0
OUT_TRACK = 146.0
P1_TRACK = 147.0
P1_COLUMN = 135.0
D_COLUMN = 137.0
D_TRACK = 177.0
JOG = 1.0                       # comparator outputs to the latch inputs, above the comparator
SUMMING_COLUMN = -4.5
SUMMING_TRACK = 141.18          # on the core's summing-node strap at the array top


def pins(cell):
    """Pin boxes of a drawn cell by net, from its labels and pin shapes."""
    layers = {number: name for name, (number, _) in PIN.items()}
    shapes = [polygon for polygon in cell.polygons if polygon.datatype == 16]
    found = {}
    for text in cell.labels:
        for polygon in shapes:
            if polygon.layer == text.layer and polygon.contain(text.origin):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                found.setdefault(text.text, []).append((layers[polygon.layer], x0, y0, x1, y1))
    return found


class Placed:
    """A leaf placed in the top, its ports in top coordinates, from what its script returns or
    else from its labels. A flipped leaf is mirrored about its own south edge, so (x, y)
    lands at (X + x, Y - y)."""

    def __init__(self, top, drawn, x, y, flip=False):
        cell, ports = drawn if isinstance(drawn, tuple) else (drawn, pins(drawn))
        top.add(gdstk.Reference(cell, (x, y), x_reflection=flip))
        self.pins = {}
        for net, boxes in ports.items():
            for layer, x0, y0, x1, y1 in boxes:
                if flip:
                    y0, y1 = -y1, -y0
                self.pins.setdefault(net, []).append((layer, snap(x + x0), snap(y + y0), snap(x + x1), snap(y + y1)))

    def pad(self, net):
        return self.pins[net][0]


class Router:
    """Draws routes by given coordinates, met3 north-south and met4 east-west, and keeps each
    net's shapes so that two nets that come too close on one metal stop the script."""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = []

    def add(self, net, layer, x0, y0, x1, y1):
        box = rect(self.cell, layer, x0, y0, x1, y1)
        self.shapes.append((net, box))
        return box

    def land(self, net, pad):
        """Via stack from a met1 or met2 pad up to met3 over the whole pad."""
        layer, x0, y0, x1, y1 = pad
        via(self.cell, x0, y0, x1, y1, layer, "met3")
        return self.add(net, "met3", x0, y0, x1, y1)

    def vertical(self, net, x0, x1, y0, y1):
        return self.add(net, "met3", x0, min(y0, y1), x1, max(y0, y1))

    def horizontal(self, net, y, x0, x1, width=WIRE):
        return self.add(net, "met4", min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)

    def turn(self, net, x0, x1, y, width=WIRE):
        """met3 to met4 at a track, over the vertical's width."""
        via(self.cell, x0, y - width / 2, x1, y + width / 2, "met3", "met4")
        self.add(net, "met3", x0, y - width / 2, x1, y + width / 2)
        return self.add(net, "met4", x0, y - width / 2, x1, y + width / 2)

    def drop(self, net, pad, track):
        """From a met2 pad along its own column to a track, turned onto met4 there."""
        _, x0, y0, x1, y1 = pad
        self.land(net, pad)
        self.vertical(net, x0, x1, (y0 + y1) / 2, track)
        self.turn(net, x0, x1, track)

    def jog(self, net, x, low, high):
        """A column at x from one track to another, turned onto met4 at both."""
        lane = (x - WIRE / 2, x + WIRE / 2)
        self.turn(net, *lane, low)
        self.vertical(net, *lane, low, high)
        self.turn(net, *lane, high)

    def connect(self, net, pad, track, other):
        """From a met2 pad along its column to a track, along the track and up or down the
        other pad's column to that pad."""
        self.drop(net, pad, track)
        self.drop(net, other, track)
        self.horizontal(net, track, middle(pad), middle(other))

    def check(self):
        """Fails on two nets' shapes on one metal that overlap or sit closer than the spacing rule."""
        for index, (net, (layer, x0, y0, x1, y1)) in enumerate(self.shapes):
            for other, (other_layer, a0, b0, a1, b1) in self.shapes[index + 1:]:
                if other == net or other_layer != layer:
                    continue
                if x0 - a1 < SPACE - 1e-6 and a0 - x1 < SPACE - 1e-6 and y0 - b1 < SPACE - 1e-6 and b0 - y1 < SPACE - 1e-6:
                    raise ValueError(f"{net} and {other} meet on {layer} near ({x0}, {y0})")


def middle(box):
    _, x0, _, x1, _ = box
    return (x0 + x1) / 2


def draw_cahlux(library):
    top = library.new_cell("cahlux")
    core = Placed(top, draw_integrator(library), 0, 0)
    bias = Placed(top, draw_bias(library), *BIAS)
    comparator = Placed(top, draw_comparator(library), *COMPARATOR)
    latch = Placed(top, draw_srlatch(library), *LATCH)
    driver = Placed(top, draw_dacdrive(library), *DRIVER, flip=True)
    clock = Placed(top, draw_clockgen(library), *CLOCK, flip=True)
    route = Router(top)
    ports = {}

    # PLATE-A CONTROLS AND RETIMED TRIM
    for net, track in CHANNEL_B.items():
        route.connect(net, driver.pad(net), track, core.pad(net))

    # PHASES
    # Each phase rises straight from channel A over the driver to the core, on the
    # core's own pad column.
    for net in PHASES:
        route.connect(net, clock.pad(net), CHANNEL_A[net], core.pad(net))

    # The driver takes p1 and p2 from the same tracks, and p1 runs on east to the comparator.
    for net in ("p1", "p2"):
        pad = driver.pad(net)
        route.drop(net, pad, CHANNEL_A[net])
        route.horizontal(net, CHANNEL_A[net], middle(pad), middle(clock.pad(net)))
    route.horizontal("p1", CHANNEL_A["p1"], middle(clock.pad("p1")), P1_COLUMN)
    route.jog("p1", P1_COLUMN, CHANNEL_A["p1"], P1_TRACK)
    clk = max(comparator.pins["clk"], key=lambda box: box[1])   # the east one of the two
    route.drop("p1", clk, P1_TRACK)
    route.horizontal("p1", P1_TRACK, middle(clk), P1_COLUMN)

    # INTEGRATOR OUTPUT
    # out leaves the core's riser east under the OTA and rises into the comparator.
    riser = core.pad("out")
    inp = comparator.pad("inp")
    route.turn("out", riser[1], riser[3], OUT_TRACK)
    route.horizontal("out", OUT_TRACK, riser[1], middle(inp))
    route.drop("out", inp, OUT_TRACK)

    # SUMMING NODE
    # The OTA gate leaves the core on the west and joins the summing-node strap at the top
    # of the capacitor array, away from every phase line.
    inn = core.pad("inn")
    gate = (SUMMING_COLUMN - WIRE / 2, SUMMING_COLUMN + WIRE / 2)
    route.add("pd", "met1", gate[0], inn[2], inn[3], inn[4])
    route.land("pd", ("met1", gate[0], inn[2], gate[1], inn[4]))
    route.vertical("pd", *gate, SUMMING_TRACK, inn[4])
    route.turn("pd", *gate, SUMMING_TRACK)
    route.horizontal("pd", SUMMING_TRACK, gate[0], 48.0)
    ports["pd"] = [core.pad("pd")]

    # BIASES AND THRESHOLD
    for net, track in BIAS_TRACKS.items():
        pad, target = bias.pad(net), core.pad(net)
        lane = (BIAS_COLUMNS[net] - WIRE / 2, BIAS_COLUMNS[net] + WIRE / 2)
        route.drop(net, pad, track)
        route.horizontal(net, track, middle(pad), BIAS_COLUMNS[net])
        route.turn(net, *lane, track)
        route.vertical(net, *lane, track, target[4])
        route.land(net, ("met1", lane[0], target[2], lane[1], target[4]))
        route.add(net, "met1", lane[0], target[2], target[3], target[4])

    route.connect("vth", bias.pad("vth"), VTH_TRACK, comparator.pad("inn"))
    ports["ibias"] = [bias.pad("ibias")]

    # DECISION
    # The comparator's outputs reach the latch inputs as mirror images about the shared axis.
    level = snap(COMPARATOR[1] + 14.0 + JOG)
    for net, latch_net in (("outn", "sb"), ("outp", "rb")):
        route.connect(net, comparator.pad(net), level, latch.pad(latch_net))

    # d runs down the east side to the driver, beside p1 and away from the core.
    q, data = latch.pad("q"), driver.pad("d")
    route.drop("d", q, D_TRACK)
    route.horizontal("d", D_TRACK, middle(q), D_COLUMN)
    route.jog("d", D_COLUMN, D_TRACK, CHANNEL_A["d"])
    route.horizontal("d", CHANNEL_A["d"], middle(data), D_COLUMN)
    route.drop("d", data, CHANNEL_A["d"])
    ports["bs"] = [latch.pad("bs")]

    # INPUTS
    ports["clk"] = [clock.pad("clk")]
    ports["vref"] = [core.pad("vref")]
    for bit in range(4):
        ports[f"trim{bit}"] = [driver.pad(f"trim{bit}")]

    # SUPPLIES
    for net in WEST:
        west, east, bus = WEST[net], EAST[net], NORTH[net]
        route.add(net, "met3", west, BOTTOM, west + TRUNK, bus + TRUNK)
        route.add(net, "met3", east, EAST_BOTTOM, east + TRUNK, bus + TRUNK)
        route.add(net, "met4", west, bus, east + TRUNK, bus + TRUNK)
        via(top, west, bus, west + TRUNK, bus + TRUNK, "met3", "met4")
        via(top, east, bus, east + TRUNK, bus + TRUNK, "met3", "met4")
        ports[net] = [("met3", west, BOTTOM + 1.0, west + TRUNK, BOTTOM + 2.0)]

    def to_trunk(net, rail, x):
        """A met1 rail carried sideways into a trunk, with a via stack up to the trunk's met3."""
        _, x0, y0, x1, y1 = rail
        low, high = (x, x0) if x < x0 else (x1, x + TRUNK)
        route.add(net, "met1", low, y0, high, y1)
        via(top, x, y0, x + TRUNK, y1, "met1", "met3")

    for leaf, nets in ((bias, ("avdd", "vss")), (driver, ("dvdd", "vss")), (clock, ("dvdd", "vss"))):
        for net in nets:
            to_trunk(net, leaf.pad(net), WEST[net])
    for leaf, nets in ((comparator, ("avdd", "vss")), (latch, ("dvdd", "vss"))):
        for net in nets:
            to_trunk(net, leaf.pad(net), EAST[net])

    # Core supplies: its met2 trunks take met4 stubs from the west trunks, and its dvdd rail
    # is carried west in met1.
    for net, height in (("vss", 40.0), ("avdd", 60.0)):
        _, x0, _, x1, _ = core.pad(net)
        via(top, x0, height, x1, height + TRUNK, "met2", "met4")
        via(top, WEST[net], height, WEST[net] + TRUNK, height + TRUNK, "met3", "met4")
        route.add(net, "met4", WEST[net], height, x1, height + TRUNK)
    to_trunk("dvdd", core.pad("dvdd"), WEST["dvdd"])

    # The OTA's non-inverting input is tied to the bias block's vss rail, carried east.
    _, _, y0, _, y1 = bias.pad("vss")
    plus = core.pad("inp")
    route.add("vss", "met1", BIAS[0] + 65.44, y0, -0.9, y1)
    route.add("vss", "met1", -1.5, y0, -0.9, plus[4])
    route.add("vss", "met1", -1.5, plus[2], plus[3], plus[4])

    route.check()
    return label_ports(top, ports)


if __name__ == "__main__":
    write_top(draw_cahlux)
