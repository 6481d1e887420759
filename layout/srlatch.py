from devices import IMPLANT, LICON, Mos, cuts, rail, rect, snap, write_cell

# FLOORPLAN
# NMOS islands hang from N_TOP and PMOS islands stand on P_BOTTOM. Each gate runs as one poly
# finger across the channel between them, where the signals cross on met2.
MARGIN = 0.5
GAP = 0.4              # diffusion between islands
PORT = 1.0
PAD = 0.5

VSS = (0.0, 1.0)
N_TOP = 2.6
P_BOTTOM = 5.0
WELL_BOTTOM = 4.2
DVDD = (7.5, 8.5)
HEIGHT = DVDD[1]

STUB = N_TOP + 0.35    # gate contacts, one poly stub per finger
STRIP = (N_TOP + 0.3, P_BOTTOM - 0.3)
LEVELS = [(3.0, 3.35), (3.55, 3.9), (4.1, 4.45)]
JOG = (P_BOTTOM - 0.65, P_BOTTOM - 0.32)    # NAND output crosses from its NMOS to its PMOS column

INVERTER = 2 * 0.5 + 0.15
NAND = 3 * 0.5 + 2 * 0.15
SET_FIRST = MARGIN
SET_SECOND = SET_FIRST + INVERTER + GAP
NAND_X = SET_SECOND + INVERTER + 0.5        # room for the first gate contact left of the NAND
OWN_GATE = NAND_X - 0.22                     # that contact
DRIVER = NAND_X + NAND + GAP
AXIS = DRIVER + INVERTER + GAP / 2
WIDTH = 2 * AXIS


def via1(cell, x0, y0, x1, y1):
    cuts(cell, "via", x0, y0, x1, y1, 0.15, 0.17, 0.085, 0.085)


class Half:
    """Draws in the west half's coordinates, mirrored about the axis for the east half."""

    def __init__(self, cell, sign):
        self.cell, self.sign = cell, sign

    def x(self, x):
        return x if self.sign < 0 else 2 * AXIS - x

    def mos(self, model, x, y, width, fingers=1):
        """An island whose west edge sits at x in west coordinates, columns and fingers listed from the outside in."""
        size = fingers * (0.5 + 0.15) + 0.5
        left = x if self.sign < 0 else 2 * AXIS - x - size
        device = Mos(self.cell, model, left, y, width, 0.15, fingers)
        if self.sign > 0:
            device.strips.reverse()
            device.fingers.reverse()
        return device


# WIRING

def column(strip):
    _, x0, _, x1, _ = strip
    return (x0 + x1) / 2


def extend(cell, strip, y):
    _, x0, y0, x1, y1 = strip
    return rect(cell, "met1", x0, min(y, y0), x1, max(y, y1))


def gate(cell, finger, x, top=STRIP[1]):
    """Runs a finger across the channel and contacts it from a met1 strip centred at x."""
    x0, x1 = finger
    rect(cell, "poly", x0, N_TOP, x1, P_BOTTOM)
    rect(cell, "poly", min(x0, x - 0.165), STUB, max(x1, x + 0.165), STUB + 0.37)
    rect(cell, "npc", x - 0.185, STUB, x + 0.185, STUB + 0.37)
    for layer in ("licon", "mcon"):
        rect(cell, layer, x - LICON / 2, STUB + 0.1, x + LICON / 2, STUB + 0.27)
    rect(cell, "li1", x - 0.165, STUB + 0.02, x + 0.165, STUB + 0.35)
    return rect(cell, "met1", x - 0.165, STRIP[0], x + 0.165, top)


def link(cell, low, high):
    """Joins an NMOS drain strip to the PMOS drain strip above it through the channel."""
    _, x0, _, x1, top = low
    _, _, bottom, _, _ = high
    return rect(cell, "met1", x0, top, x1, bottom)


def track(cell, level, pins):
    """A met2 run at one level over the given met1 pins, with a via on each."""
    y0, y1 = LEVELS[level]
    for _, x0, _, x1, _ in pins:
        via1(cell, x0, y0, x1, y1)
    return rect(cell, "met2", min(pin[1] for pin in pins), y0, max(pin[3] for pin in pins), y1)


def inverter(cell, x, n_width, p_width, top=STRIP[1]):
    """Source to the west, drain to the east, gate contacted over the source."""
    n = Mos(cell, "nfet_01v8", x, N_TOP - n_width, n_width, 0.15, 1)
    p = Mos(cell, "pfet_01v8", x, P_BOTTOM, p_width, 0.15, 1)
    extend(cell, n.strips[0], VSS[1] - 0.3)
    extend(cell, p.strips[0], DVDD[0] + 0.3)
    pin = gate(cell, n.fingers[0], n.centre(0), top)
    out = link(cell, n.strips[1], p.strips[1])
    return n, p, pin, out


# HALVES

def half(cell, sign):
    """Input buffers and NAND gate of one side: the set side (q) to the west, the reset side (qb) to the east."""
    side = Half(cell, sign)
    parts = {"nmos": [], "pmos": []}

    def place(x, n_width, p_width, fingers=1):
        n = side.mos("nfet_01v8", x, N_TOP - n_width, n_width, fingers)
        p = side.mos("pfet_01v8", x, P_BOTTOM, p_width, fingers)
        parts["nmos"].append(n)
        parts["pmos"].append(p)
        return n, p

    # SKEWED INPUT INVERTER AND SECOND INVERTER
    pins = {}
    for name, x, n_width, p_width in (("first", SET_FIRST, 1.0, 0.42), ("second", SET_SECOND, 0.42, 0.84)):
        n, p = place(x, n_width, p_width)
        extend(cell, n.strips[0], VSS[1] - 0.3)
        extend(cell, p.strips[0], DVDD[0] + 0.3)
        pins[name] = gate(cell, n.fingers[0], column(n.strips[0]))
        pins[name + "_out"] = link(cell, n.strips[1], p.strips[1])
    track(cell, 2, [pins["first_out"], pins["second"]])

    # NAND
    # NMOS output, series node and ground from the west, PMOS supply, output and supply.
    n, p = place(NAND_X, 1.0, 1.0, 2)
    extend(cell, n.strips[2], VSS[1] - 0.3)
    extend(cell, p.strips[0], DVDD[0] + 0.3)
    extend(cell, p.strips[2], DVDD[0] + 0.3)
    own = gate(cell, n.fingers[0], side.x(OWN_GATE))
    cross = gate(cell, n.fingers[1], column(n.strips[2]))
    track(cell, 2, [pins["second_out"], own])

    _, x0, _, x1, top = n.strips[0]
    _, p0, bottom, p1, _ = p.strips[1]
    rect(cell, "met1", x0, top, x1, JOG[1])
    rect(cell, "met1", min(x0, p0), JOG[0], max(x1, p1), JOG[1])
    rect(cell, "met1", p0, JOG[0], p1, bottom)
    output = ("met1", x0, top, x1, JOG[1])

    # OUTPUT PAD
    centre = column(p.strips[1])
    _, _, y0, _, y1 = p.strips[1]
    via1(cell, p0, y0, p1, y1)
    rect(cell, "met2", centre - PAD / 2, y0, centre + PAD / 2, HEIGHT)
    pad = ("met2", snap(centre - PAD / 2), snap(HEIGHT - PORT), snap(centre + PAD / 2), HEIGHT)

    # INPUT PAD
    _, x0, _, x1, _ = pins["first"]
    centre = (x0 + x1) / 2
    via1(cell, x0, STRIP[0], x1, LEVELS[0][1])
    rect(cell, "met2", centre - PAD / 2, 0, centre + PAD / 2, LEVELS[0][1])
    entry = ("met2", snap(centre - PAD / 2), 0.0, snap(centre + PAD / 2), PORT)
    return parts, output, cross, pad, entry


# CELL

def draw_srlatch(library):
    cell = library.new_cell("srlatch")
    ports = {}

    west, q_out, qb_gate, q_pad, sb_pad = half(cell, -1)
    east, qb_out, q_gate, qb_pad, rb_pad = half(cell, 1)

    # BITSTREAM DRIVER
    # Both stages sit on the axis, so q and qb cross to the far NAND over equal runs.
    # The first gate strip stops at the q level, to keep q's wiring close to qb's.
    n1, p1, q_driver, qi = inverter(cell, DRIVER, 0.42, 0.84, LEVELS[0][1])
    n2, p2, qi_gate, bs = inverter(cell, DRIVER + INVERTER + GAP, 1.0, 2.0)
    track(cell, 2, [qi, qi_gate])
    _, x0, y0, x1, y1 = p2.strips[1]
    centre = (x0 + x1) / 2
    via1(cell, x0, y0, x1, y1)
    rect(cell, "met2", centre - PAD / 2, y0, centre + PAD / 2, HEIGHT)
    ports["bs"] = [("met2", snap(centre - PAD / 2), snap(HEIGHT - PORT), snap(centre + PAD / 2), HEIGHT)]

    # CROSS-COUPLING
    track(cell, 0, [q_out, q_driver, q_gate])
    track(cell, 1, [qb_out, qb_gate])

    # IMPLANTS AND WELL
    nmos = west["nmos"] + east["nmos"] + [n1, n2]
    pmos = west["pmos"] + east["pmos"] + [p1, p2]
    rect(cell, "nsdm", min(d.x0 for d in nmos) - IMPLANT, min(d.y0 for d in nmos) - IMPLANT,
         max(d.x1 for d in nmos) + IMPLANT, N_TOP + IMPLANT)
    rect(cell, "psdm", min(d.x0 for d in pmos) - IMPLANT, P_BOTTOM - IMPLANT,
         max(d.x1 for d in pmos) + IMPLANT, max(d.y1 for d in pmos) + IMPLANT)
    rect(cell, "nwell", 0, WELL_BOTTOM, WIDTH, HEIGHT)

    # SUPPLIES
    ports["vss"] = [rail(cell, "p", WIDTH, VSS)]
    ports["dvdd"] = [rail(cell, "n", WIDTH, DVDD)]

    ports["q"], ports["qb"] = [q_pad], [qb_pad]
    ports["sb"], ports["rb"] = [sb_pad], [rb_pad]
    return cell, ports


if __name__ == "__main__":
    write_cell(draw_srlatch)
