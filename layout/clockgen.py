import math

import gdstk

from devices import BAR, BAR_GAP, IMPLANT, LICON, Mos, rail, rect, snap, write_cell

# FLOORPLAN
# The phase-2 half is drawn once, to the right of the axis, and the phase-1 half is its mirror
# image. The input buffer sits on the axis.
SD = 0.5
GAP = 0.4              # between islands
END = 0.6              # last island to the cell edge
VSS = (0.0, 1.0)
N_TOP = 3.85           # NMOS hang from here
P_BOTTOM = 4.92        # PMOS stand here
DVDD = (9.2, 10.2)
HEIGHT = DVDD[1]
WELL = P_BOTTOM - 0.3
PAD = N_TOP + BAR_GAP  # gate contacts in the channel between the rows
LINK = (PAD + 0.02, PAD + 0.35)
TRACK_B = (7.4, 7.8)   # other phase, down to the NOR gate
TRACK_A = (8.1, 8.5)   # own phase, in to the axis
TRACK_IN = 1.0         # where the half's tracks start, from the axis
PORT = (0.5, 1.0)      # width and height of a signal pad
SPACE = 0.14           # met1 and met2

# ISLANDS OF ONE HALF
# kind, NMOS and PMOS width, length, finger gates, NMOS and PMOS column nets.
# Each stage has its source on the axis side and its output on the outer side.
INVERTER_MIN = (0.42, 0.84)
INVERTER_1U = (1.0, 2.0)
INVERTER_2U = (2.0, 4.0)


def inverter(widths, gate, out):
    return ("switch", *widths, 0.15, [gate], ["vss", out], ["dvdd", out])


def load(width, length, gate):
    return ("load", width, width, length, [gate], ["vss", "vss"], ["dvdd", "dvdd"])


STAGES = [
    ("nor", 1.0, 4.0, 0.15, ["clk", "other"], ["start", "vss", "start"], ["dvdd", "stack", "start"]),
    inverter(INVERTER_MIN, "start", "pause1"),
    load(1.6, 1.0, "pause1"),
    inverter(INVERTER_MIN, "pause1", "pause2"),
    load(1.6, 1.0, "pause2"),
    inverter(INVERTER_1U, "pause2", "early_n"),
    inverter(INVERTER_2U, "early_n", "pe"),
    inverter(INVERTER_MIN, "pe", "lead1"),
    load(2.6, 2.0, "lead1"),
    inverter(INVERTER_MIN, "lead1", "lead2"),
    load(2.6, 2.0, "lead2"),
    inverter(INVERTER_MIN, "lead2", "lead3"),
    load(2.6, 2.0, "lead3"),
    inverter(INVERTER_MIN, "lead3", "lead4"),
    load(2.6, 2.0, "lead4"),
    inverter(INVERTER_1U, "lead4", "pb"),
    inverter(INVERTER_1U, "lead4", "late_n"),
    inverter(INVERTER_2U, "late_n", "p"),
]

# The lead4 link passes the complement's output column on its way to the late inverter, so the
# complement joins its two drains on met2 and leaves the channel free.
JUMPERS = {"pb"}
PORTS = ["pe", "pb", "p"]


# CONTACTS

def via1(cell, x, y):
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "met1", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    return rect(cell, "met2", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def poly_contact(cell, x, y, finger):
    """Contacts a gate in a band from y up, centred at x, with the poly joined to the finger."""
    left, right = finger
    rect(cell, "poly", min(x - 0.135, left), y, max(x + 0.135, right), y + BAR)
    rect(cell, "licon", x - LICON / 2, y + 0.1, x + LICON / 2, y + 0.27)
    rect(cell, "mcon", x - LICON / 2, y + 0.1, x + LICON / 2, y + 0.27)
    rect(cell, "li1", x - 0.165, y + 0.02, x + 0.165, y + 0.35)
    return rect(cell, "met1", x - 0.165, y + 0.02, x + 0.165, y + 0.35)


def li1_stack(cell, x, y):
    """A landing from li1 up to met2, centred at (x, y)."""
    rect(cell, "li1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    return via1(cell, x, y)


# ONE HALF

class Stage:
    """An NMOS island under a PMOS island with the same fingers, joined through the channel."""

    def __init__(self, cell, x, spec):
        kind, width_n, width_p, length, gates, nets_n, nets_p = spec
        self.kind, self.gates, self.nets_n, self.nets_p = kind, gates, nets_n, nets_p
        self.n = Mos(cell, "nfet_01v8", x, N_TOP - width_n, width_n, length, len(gates), SD)
        self.p = Mos(cell, "pfet_01v8", x, P_BOTTOM, width_p, length, len(gates), SD)
        self.x0, self.x1 = self.n.x0, self.n.x1
        for x0, x1 in self.n.fingers:
            rect(cell, "poly", x0, N_TOP, x1, P_BOTTOM)

    def pads(self):
        """Gate contact places: beside the finger on the axis side, or centred on a wide load gate."""
        for (x0, x1), net in zip(self.n.fingers, self.gates):
            yield net, (x0 + x1) / 2 if self.kind == "load" else x0 - 0.09, (x0, x1)


def draw_half():
    cell = gdstk.Cell("clockgen_half")
    channel = []                # (net, x0, x1) of met1 in the channel
    features = {}

    x = 0.9 + GAP
    stages = []
    for spec in STAGES:
        stage = Stage(cell, x, spec)
        stages.append(stage)
        x = stage.x1 + GAP
    right = snap(stages[-1].x1 + END)

    for stage in stages:
        # SUPPLIES
        for net, strip in zip(stage.nets_n, stage.n.strips):
            if net == "vss":
                rect(cell, "met1", strip[1], VSS[1] - 0.1, strip[3], strip[4])
        for net, strip in zip(stage.nets_p, stage.p.strips):
            if net == "dvdd":
                rect(cell, "met1", strip[1], strip[2], strip[3], DVDD[0] + 0.1)

        # OUTPUTS
        for column, (net_n, net_p) in enumerate(zip(stage.nets_n, stage.nets_p)):
            if net_n != net_p or net_n == "vss":
                continue
            _, x0, bottom, x1, _ = stage.n.strips[column]
            centre = (x0 + x1) / 2
            if net_n in JUMPERS:
                via1(cell, centre, bottom + 0.25)
                via1(cell, centre, P_BOTTOM + 0.3)
                features[net_n] = rect(cell, "met2", centre - PORT[0] / 2, VSS[0], centre + PORT[0] / 2,
                                       P_BOTTOM + 0.465)
                continue
            rect(cell, "met1", x0, N_TOP - 0.2, x1, P_BOTTOM + 0.2)
            channel.append((net_n, x0, x1))
            if net_n in PORTS:
                via1(cell, centre, bottom + 0.25)
                features[net_n] = rect(cell, "met2", centre - PORT[0] / 2, VSS[0], centre + PORT[0] / 2,
                                       bottom + 0.415)
            if net_n == "p":
                via1(cell, centre, sum(TRACK_A) / 2)
                rect(cell, "met2", TRACK_IN, TRACK_A[0], centre + 0.165, TRACK_A[1])

        # GATES
        for net, centre, finger in stage.pads():
            pad = poly_contact(cell, centre, PAD, finger)
            channel.append((net, pad[1], pad[3]))
            if net in ("clk", "other"):
                features[net] = pad

    # NOR
    nor = stages[0]
    _, x0, bottom, x1, top = nor.n.strips[0]
    _, x2, _, x3, _ = nor.n.strips[2]
    middle = (bottom + top) / 2
    via1(cell, (x0 + x1) / 2, middle)
    via1(cell, (x2 + x3) / 2, middle)
    rect(cell, "met2", x0, middle - 0.15, x3, middle + 0.15)

    _, x0, y0, x1, y1 = features["other"]
    centre = (x0 + x1) / 2
    via1(cell, centre, (y0 + y1) / 2)
    rect(cell, "met2", centre - 0.17, y0, centre + 0.17, TRACK_B[1])
    rect(cell, "met2", TRACK_IN, TRACK_B[0], centre + 0.17, TRACK_B[1])

    # CHANNEL LINKS
    spans = {}
    for net, x0, x1 in channel:
        low, high = spans.get(net, (x0, x1))
        spans[net] = (min(low, x0), max(high, x1))
    ordered = sorted(spans.items(), key=lambda item: item[1][0])
    for (net, (_, high)), (other, (low, _)) in zip(ordered, ordered[1:]):
        if low - high < SPACE - 1e-6:
            raise ValueError(f"channel links {net} and {other} collide at {high}")
    for net, (x0, x1) in spans.items():
        rect(cell, "met1", x0, LINK[0], x1, LINK[1])

    features["stages"] = stages
    features["right"] = right
    return cell, features


# CELL

def mirror_box(box, axis, side):
    layer, x0, y0, x1, y1 = box
    if side > 0:
        return (layer, snap(axis + x0), y0, snap(axis + x1), y1)
    return (layer, snap(axis - x1), y0, snap(axis - x0), y1)


def draw_clockgen(library):
    cell = library.new_cell("clockgen")
    half, features = draw_half()
    axis = features["right"]
    width = snap(2 * axis)

    # HALVES
    cell.add(gdstk.Reference(half, (axis, 0)))
    cell.add(gdstk.Reference(half, (axis, 0), rotation=math.pi, x_reflection=True))
    cell.flatten()

    # INPUT BUFFER
    # clk enters from below through a gate contact under the NMOS, so the channel above is
    # left to clk_inv, which runs from the first drain to the second gate.
    n = Mos(cell, "nfet_01v8", axis - 0.9, N_TOP - 1.0, 1.0, 0.15, 2, SD)
    p = Mos(cell, "pfet_01v8", axis - 0.9, P_BOTTOM, 2.0, 0.15, 2, SD)
    for x0, x1 in n.fingers:
        rect(cell, "poly", x0, N_TOP, x1, P_BOTTOM)
    x0, x1 = n.fingers[0]
    low = snap(n.y0 - BAR_GAP - BAR)
    rect(cell, "poly", x0, low, x1, n.y0)
    clk_pad = poly_contact(cell, axis - 0.49, low, n.fingers[0])
    rect(cell, "npc", axis - 0.675, low, x1, low + BAR)
    centre = (clk_pad[1] + clk_pad[3]) / 2
    via1(cell, centre, (clk_pad[2] + clk_pad[4]) / 2)
    clk = rect(cell, "met2", centre - PORT[0] / 2, VSS[0], centre + PORT[0] / 2, clk_pad[4])

    rect(cell, "met1", n.strips[1][1], VSS[1] - 0.1, n.strips[1][3], n.strips[1][4])
    rect(cell, "met1", p.strips[1][1], p.strips[1][2], p.strips[1][3], DVDD[0] + 0.1)
    for column in (0, 2):
        rect(cell, "met1", n.strips[column][1], N_TOP - 0.2, n.strips[column][3], P_BOTTOM + 0.2)
    second = poly_contact(cell, n.fingers[1][0] - 0.09, PAD, n.fingers[1])

    # CLOCK LINKS
    clk_in = features["clk"]
    rect(cell, "met1", axis - clk_in[3], LINK[0], second[3], LINK[1])
    rect(cell, "met1", n.strips[2][1], LINK[0], axis + clk_in[3], LINK[1])
    rect(cell, "npc", 0, PAD, width, PAD + BAR)

    # PHASE CROSSING
    # p1 stays on met2 and steps from track A to track B left of the axis; p2 passes under it
    # on li1, since the buffer's dvdd strip holds met1 on the axis.
    start = axis - TRACK_IN
    rect(cell, "met2", start, TRACK_A[0], axis - 0.15, TRACK_A[1])
    rect(cell, "met2", axis - 0.55, TRACK_B[0], axis - 0.15, TRACK_A[1])
    rect(cell, "met2", axis - 0.55, TRACK_B[0], axis + TRACK_IN, TRACK_B[1])
    upper = li1_stack(cell, axis + 0.6, sum(TRACK_A) / 2)
    rect(cell, "met2", upper[1], TRACK_A[0], axis + TRACK_IN, TRACK_A[1])
    lower = li1_stack(cell, axis - 1.0, sum(TRACK_B) / 2)
    rect(cell, "met2", start - 0.2, TRACK_B[0], lower[3], TRACK_B[1])
    rect(cell, "li1", axis - 1.15, TRACK_B[0], axis + 0.75, TRACK_B[1])
    rect(cell, "li1", axis + 0.45, TRACK_B[0], axis + 0.75, TRACK_A[1])

    # WELLS, IMPLANTS AND TAPS
    reach = features["stages"][-1].x1 + IMPLANT
    depth = max(spec[1] for spec in STAGES)
    height = max(spec[2] for spec in STAGES)
    rect(cell, "nwell", 0, WELL, width, HEIGHT)
    rect(cell, "nsdm", axis - reach, N_TOP - depth - IMPLANT, axis + reach, N_TOP + IMPLANT)
    rect(cell, "psdm", axis - reach, P_BOTTOM - IMPLANT, axis + reach, P_BOTTOM + height + IMPLANT)

    # PORTS
    ports = {
        "vss": [rail(cell, "p", width, VSS)],
        "dvdd": [rail(cell, "n", width, DVDD)],
        "clk": [(clk[0], clk[1], VSS[0], clk[3], PORT[1])],
    }
    for net in PORTS:
        _, x0, y0, x1, _ = features[net]
        box = ("met2", x0, y0, x1, PORT[1])
        for phase, side in (("1", -1), ("2", 1)):
            ports[net[0] + phase + net[1:]] = [mirror_box(box, axis, side)]
    return cell, ports


if __name__ == "__main__":
    write_cell(draw_clockgen)
