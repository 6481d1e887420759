from devices import IMPLANT, Mos, cuts, rail, rect, snap, write_cell

# FLOORPLAN
# The west half holds dn and outn, the east half dp and outp, drawn as mirror images about AXIS.
AXIS = 6.0
WIDTH = 2 * AXIS
PORT = 1.0
PAD = 0.6

VSS = (0.0, 1.0)
TAIL_Y = 1.6                  # XM0, clock bar above
TAIL_BUS = (3.5, 3.9)
PAIR_Y = 4.55                 # inn bar below, inp bar above
DP_BUS = (6.3, 6.7)
DN_BUS = (7.1, 7.5)
CROSS_Y = 8.0                 # XM3 and XM4, gate bars above
LOW = (9.8, 10.15)            # outn to the east gates
HIGH = (10.35, 10.7)          # outp to the west gates
PMOS_Y = 11.6                 # XM5 to XM10, gate bars below
ROW_BUS = (11.85, 12.35)      # joins the output drains of each PMOS island
WELL_BOTTOM = 10.4
AVDD = (13.0, 14.0)
HEIGHT = AVDD[1]

SPINE = (0.835, 1.165)        # each gate spine, distance from the axis
CLOCK = (4.9, 5.5)            # clock risers, both sides
INPUT = (4.0, 4.6)            # inp riser to the west, inn riser to the east


def via1(cell, x0, y0, x1, y1):
    cuts(cell, "via", x0, y0, x1, y1, 0.15, 0.17, 0.085, 0.085)


def riser(cell, strip, y0, y1):
    """met2 from a source or drain strip over [y0, y1], with a via on the strip."""
    _, x0, s0, x1, s1 = strip
    via1(cell, x0, s0, x1, s1)
    return rect(cell, "met2", x0, min(s0, y0), x1, max(s1, y1))


def extend(cell, strip, y):
    _, x0, y0, x1, y1 = strip
    rect(cell, "met1", x0, min(y0, y), x1, max(y1, y))


class Half:
    """West coordinates (x below AXIS) drawn as they are, or mirrored for the east half."""

    def __init__(self, cell, sign):
        self.cell, self.sign = cell, sign

    def x(self, u):
        """The point at distance u from the axis on this side."""
        return AXIS + self.sign * u

    def rect(self, layer, u0, y0, u1, y1):
        return rect(self.cell, layer, self.x(u0), y0, self.x(u1), y1)

    def via1(self, u0, y0, u1, y1):
        x0, x1 = sorted((self.x(u0), self.x(u1)))
        via1(self.cell, x0, y0, x1, y1)

    def mos(self, model, outer, y, width, fingers):
        """An island with its outer edge at distance outer, its strips listed from the outside in."""
        size = fingers * 0.65 + 0.5
        left = self.x(outer) if self.sign < 0 else self.x(outer) - size
        device = Mos(self.cell, model, left, y, width, 0.15, fingers)
        if self.sign > 0:
            device.strips.reverse()
        return device

    def fingers(self, device, inner):
        """Finger indices of the device counted from the outside in, in drawing order."""
        count = len(device.fingers)
        return sorted(index if self.sign < 0 else count - 1 - index for index in inner)


def half(cell, sign, clock_low):
    """Cross-coupled NMOS, PMOS and resets of one side, with its output and clock routes."""
    side = Half(cell, sign)

    # CROSS-COUPLED NMOS
    # Source, output, source from the outside in.
    nmos = side.mos("nfet_01v8", 2.85, CROSS_Y, 1.0, 2)
    _, _, y0, _, y1 = nmos.bar()
    side.rect("met1", SPINE[0], y0, 2.44, y1)

    # PMOS ISLAND
    # Reset of the regeneration node, supply, output, supply, output from the outside in.
    # The resets take the outer two fingers and the cross-coupled PMOS the inner two.
    pmos = side.mos("pfet_01v8", 3.5, PMOS_Y, 1.0, 4)
    clock = pmos.bar(side.fingers(pmos, [0, 1]), side="bottom")
    gate = pmos.bar(side.fingers(pmos, [2, 3]), side="bottom")
    for strip in (pmos.strips[1], pmos.strips[3]):
        extend(cell, strip, AVDD[0] + 0.3)

    # GATE SPINE
    side.rect("met1", SPINE[0], y0, SPINE[1], gate[4])

    # OUTPUT
    # One riser from the NMOS drain to the PMOS drain, a bus over both PMOS drains and
    # the pad straight up from the inner drain.
    drain = nmos.strips[1]
    riser(cell, drain, drain[2], pmos.strips[2][4])
    for strip in (pmos.strips[2], pmos.strips[4]):
        via1(cell, strip[1], ROW_BUS[0], strip[3], ROW_BUS[1])
    side.rect("met2", 0.4, ROW_BUS[0], 2.115, ROW_BUS[1])
    side.rect("met2", 0.4, ROW_BUS[0], 0.4 + PAD, HEIGHT)
    pad = side.rect("met2", 0.4, HEIGHT - PORT, 0.4 + PAD, HEIGHT)

    # REGENERATION NODE
    # Both sources of the NMOS go down to this side's bus, and the reset drain rises from it.
    bus = DN_BUS if sign < 0 else DP_BUS
    for strip in (nmos.strips[0], nmos.strips[2]):
        _, x0, _, x1, _ = strip
        riser(cell, strip, bus[0], strip[4])
        via1(cell, x0, bus[0], x1, bus[1])
    # Both reset risers start at the lower bus, so dn carries a stub as long as the extra rise of dp.
    reset = pmos.strips[0]
    _, x0, _, x1, _ = reset
    riser(cell, reset, DP_BUS[0], reset[4])
    via1(cell, x0, bus[0], x1, bus[1])

    # CLOCK
    _, _, y0, _, y1 = clock
    side.rect("met1", CLOCK[1], y0, 3.09, y1)
    side.via1(CLOCK[1], y0, CLOCK[0], y1)
    side.via1(CLOCK[1], clock_low[0], CLOCK[0], clock_low[1])
    side.rect("met2", CLOCK[1], 0, CLOCK[0], y1)
    entry = side.rect("met2", CLOCK[1], 0, CLOCK[0], PORT)
    return pmos, drain, pad, entry


def draw_comparator(library):
    cell = library.new_cell("comparator")
    ports = {}
    ax = AXIS

    # TAIL
    tail = Mos(cell, "nfet_01v8", ax - 1.55, TAIL_Y, 1.0, 0.15, 4)
    _, _, y0, _, y1 = tail.bar()
    clock_low = (y0, y1)
    rect(cell, "met1", ax - CLOCK[1], y0, ax + CLOCK[1], y1)
    for strip in tail.strips[0::2]:
        extend(cell, strip, VSS[1] - 0.3)
    for strip in tail.strips[1::2]:
        riser(cell, strip, strip[2], TAIL_BUS[1])

    # INPUT PAIR
    # Four 0.5 um fingers each in A A B B B B A A, a dummy tied to the tail at each end.
    nets = ["tail", "tail", "dn", "tail", "dp", "tail", "dp", "tail", "dn", "tail", "tail"]
    gates = [None, "inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp", None]
    pair = Mos(cell, "nfet_01v8_lvt", ax - 3.5, PAIR_Y, 0.5, 0.15, len(gates))
    pair.tie(0, 0, "bottom")
    pair.tie(len(gates) - 1, len(nets) - 1, "bottom")
    inp_bar = pair.bar([index for index, gate in enumerate(gates) if gate == "inp"], side="top")
    inn_bar = pair.bar([index for index, gate in enumerate(gates) if gate == "inn"], side="bottom")
    for net, strip in zip(nets, pair.strips):
        if net == "tail":
            riser(cell, strip, TAIL_BUS[0], strip[4])
        else:
            bus = DN_BUS if net == "dn" else DP_BUS
            riser(cell, strip, strip[2], bus[1])
            via1(cell, strip[1], bus[0], strip[3], bus[1])
    rect(cell, "met2", pair.strips[0][1], TAIL_BUS[0], pair.strips[-1][3], TAIL_BUS[1])

    # INPUTS
    for bar, sign, net in ((inp_bar, -1, "inp"), (inn_bar, 1, "inn")):
        _, x0, y0, x1, y1 = bar
        outer, inner = ax + sign * INPUT[1], ax + sign * INPUT[0]
        rect(cell, "met1", min(x0, outer), y0, max(x1, outer), y1)
        via1(cell, min(outer, inner), y0, max(outer, inner), y1)
        rect(cell, "met2", outer, 0, inner, y1)
        ports[net] = [rect(cell, "met2", outer, 0, inner, PORT)]

    # HALVES
    west = half(cell, -1, clock_low)
    east = half(cell, 1, clock_low)

    # REGENERATION BUSES
    # Equal lengths, each from its own reset drain to one strip past the far pair drain.
    rect(cell, "met1", ax - 3.415, DN_BUS[0], ax + 2.115, DN_BUS[1])
    rect(cell, "met1", ax - 2.115, DP_BUS[0], ax + 3.415, DP_BUS[1])

    # CROSS-COUPLING
    # outn runs low to the east spine and outp high to the west spine, over equal lengths.
    west_pmos, west_drain, outn_pad, west_clock = west
    east_pmos, east_drain, outp_pad, east_clock = east
    rect(cell, "met2", west_drain[1], LOW[0], ax + SPINE[1], LOW[1])
    via1(cell, ax + SPINE[0], LOW[0], ax + SPINE[1], LOW[1])
    rect(cell, "met2", ax - SPINE[1], HIGH[0], east_drain[3], HIGH[1])
    via1(cell, ax - SPINE[1], HIGH[0], ax - SPINE[0], HIGH[1])

    # WELL AND IMPLANT
    pmos = [west_pmos, east_pmos]
    rect(cell, "psdm", min(d.x0 for d in pmos) - IMPLANT, PMOS_Y - IMPLANT,
         max(d.x1 for d in pmos) + IMPLANT, PMOS_Y + 1.0 + IMPLANT)
    rect(cell, "nwell", 0, WELL_BOTTOM, WIDTH, HEIGHT)

    # SUPPLIES
    ports["vss"] = [rail(cell, "p", WIDTH, VSS)]
    ports["avdd"] = [rail(cell, "n", WIDTH, AVDD)]

    ports["outn"], ports["outp"] = [outn_pad], [outp_pad]
    ports["clk"] = [west_clock, east_clock]
    return cell, ports


if __name__ == "__main__":
    write_cell(draw_comparator)
