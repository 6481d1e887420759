from devices import IMPLANT, TAP, Mos, cuts, rect, snap, tap, write_cell

# FLOORPLAN
LINE = 0.4             # control line on met2
SD = 0.6               # source and drain columns of the small switches
PORT = 1.0
MARGIN = 0.5
GAP = 0.4              # between slices

DVDD = (1.4, 2.4)
DVDD_WELL = (1.0, 4.0)
INVERTER = 2.75        # inverter PMOS bottom, its gate bar shared with the NMOS above
VSS = (5.4, 7.0)
N_TOP = 10.0           # NMOS switches hang from here, gates above
STACK = N_TOP - 1.0    # lowest via on the NMOS drains
AVDD_WELL = (11.3, 19.0)
P_BOTTOM = 12.6        # PMOS switches stand here, gates below
P_STACK = P_BOTTOM + 1.2
LOW = (N_TOP - 2.4, N_TOP - 1.45)    # met2 bands over the 2.5 um NMOS
HIGH = (N_TOP - 1.05, N_TOP - 0.1)
JOG = (N_TOP + 0.9, N_TOP + 1.5)     # met3 crossings in the gate channel
AVDD = (17.8, 18.8)
BUS = (19.3, 20.1)     # plate_a across the trim gates
HEIGHT = 21.5
VREF_LINK = (3.0, 3.6)

# TRIM GATES
# bit: NMOS width, PMOS width and fingers, PMOS offset and column, PMOS column nets
TRIM = {
    1: (0.7, 2.8, 1, 2.3, 0.6, ["bit", "plate_a"]),
    3: (2.75, 11, 4, 0.3, 0.5, ["plate_a", "bit", "plate_a", "bit", "plate_a"]),
    2: (1.4, 5.5, 2, 1.5, 0.5, ["plate_a", "bit", "plate_a"]),
    0: (0.42, 1.4, 1, 0.8, 0.4, ["plate_a", "bit"]),
}
ORDER = [1, 3, 2, 0]


# WIRING

def via1(cell, x0, y0, x1, y1):
    cuts(cell, "via", x0, y0, x1, y1, 0.15, 0.17, 0.09, 0.085)


def reach(cell, bar, x):
    """Runs a gate bar in met1 over to the control line at x, drops a via there and returns the bar top."""
    _, x0, y0, x1, y1 = bar
    rect(cell, "met1", min(x0, x), y0, max(x1, x + LINE), y1)
    cuts(cell, "via", x, y0, x + LINE, y1, 0.15, 0.17, 0.125, 0.09)
    return y1


def extend(cell, strip, y):
    """Lengthens a source or drain strip in met1 up or down to y."""
    _, x0, y0, x1, y1 = strip
    return rect(cell, "met1", x0, min(y, y0), x1, max(y, y1))


def stack(cell, strip, y0, y1, high="met3"):
    """Vias from a strip up to met2 or met3 over [y0, y1], the strip lengthened to cover them."""
    _, x0, _, x1, _ = strip
    extend(cell, strip, y0)
    extend(cell, strip, y1)
    rect(cell, "met2", x0, y0, x1, y1)
    via1(cell, x0, y0, x1, y1)
    if high == "met3":
        rect(cell, "met3", x0, y0, x1, y1)
        cuts(cell, "via2", x0, y0, x1, y1, 0.2, 0.2, 0.065, 0.085)
    return (high, x0, y0, x1, y1)


def bus(cell, strips, y0, y1, span=()):
    """Joins strips with a met2 bar over [y0, y1], stretched to cover span."""
    xs = [strip[1] for strip in strips] + [strip[3] for strip in strips] + list(span)
    for _, x0, _, x1, _ in strips:
        via1(cell, x0, y0, x1, y1)
    return rect(cell, "met2", min(xs), y0, max(xs), y1)


def drop(cell, x0, y0, x1, y1):
    """via2 over the overlap of a met2 and a met3 shape."""
    cuts(cell, "via2", x0, y0, x1, y1, 0.2, 0.2, 0.085)


def top(strip):
    return strip[4]


class Slice:
    """A column of the cell: its devices, control lines and pads."""

    def __init__(self, cell, x):
        self.cell = cell
        self.lines = {}                 # net: [x, bottom, top]
        self.pads = {}                  # net: (x0, x1)
        self.nmos, self.pmos = [], []
        self.plate = None               # plate_a trunk, joined to the bus
        self.inverter = ()
        self.vref = None                # where vref enters from below
        self.right = x

    def line(self, net, x, end, bottom=None):
        old = self.lines.get(net, [x, 0.0, end])
        self.lines[net] = [x, old[1] if bottom is None else bottom, max(old[2], end)]
        self.right = max(self.right, x + LINE)

    def vss(self, strip):
        extend(self.cell, strip, VSS[1])


# SLICES

def trim(cell, x, bit):
    width_n, width_p, fingers, offset, column, nets = TRIM[bit]
    part = Slice(cell, x)
    select, inverse = f"tq{bit}", f"tqb{bit}"

    # NMOS
    # Bit 0 has gate and ground switches of one size, so they share the bit column.
    if bit == 0:
        pair = Mos(cell, "nfet_01v8", x + 0.75, N_TOP - 0.42, 0.42, 0.15, 2, SD)
        part.nmos.append(pair)
        inverse_x = x + 3.25
        part.line(select, x, reach(cell, pair.bar([0]), x))
        part.line(inverse, inverse_x, reach(cell, pair.bar([1]), inverse_x))
        plate, bit_trunk = (x + 0.8, x + 1.25), (x + 1.58, x + 2.0)
        for strip in pair.strips[:2]:
            stack(cell, strip, STACK, top(strip))
        part.vss(pair.strips[2])
        pmos_gate = (inverse, inverse_x)
    else:
        ground = Mos(cell, "nfet_01v8", x + 0.75, N_TOP - 0.42, 0.42, 0.15, 1, SD)
        gate = Mos(cell, "nfet_01v8", x + 2.45, N_TOP - width_n, width_n, 0.15, 1, SD)
        part.nmos += [ground, gate]
        inverse_x = x + 4.2
        part.line(select, x, reach(cell, ground.bar(), x))
        part.line(inverse, inverse_x, reach(cell, gate.bar(), inverse_x))
        plate, bit_trunk = (x + 3.3, x + 3.75), (x + 1.6, x + 2.95)
        part.vss(ground.strips[0])
        for strip in (ground.strips[1], gate.strips[0], gate.strips[1]):
            stack(cell, strip, STACK, top(strip))
        pmos_gate = (select, x)

    # PMOS
    switch = Mos(cell, "pfet_01v8_lvt", x + offset, P_BOTTOM, width_p / fingers, 0.35, fingers, column)
    part.pmos.append(switch)
    net, gate_x = pmos_gate
    part.line(net, gate_x, reach(cell, switch.bar(side="bottom"), gate_x))
    if fingers == 1:
        for strip in switch.strips:
            stack(cell, strip, P_BOTTOM + 0.1, top(strip))
    else:
        bits = [strip for name, strip in zip(nets, switch.strips) if name == "bit"]
        plates = [strip for name, strip in zip(nets, switch.strips) if name == "plate_a"]
        low = bus(cell, bits, P_BOTTOM + 0.25, P_BOTTOM + 1.2, bit_trunk)
        high = bus(cell, plates, P_BOTTOM + 1.55, switch.y1 - 0.25, plate)
        drop(cell, bit_trunk[0], low[2], bit_trunk[1], low[4])
        drop(cell, plate[0], high[2], plate[1], high[4])

    # TRUNKS
    rect(cell, "met3", plate[0], STACK, plate[1], BUS[1])
    part.plate = plate
    rect(cell, "met3", bit_trunk[0], STACK, bit_trunk[1], HEIGHT)
    pad = (bit_trunk[0], max(bit_trunk[1], bit_trunk[0] + PORT))
    rect(cell, "met3", pad[0], AVDD[0], pad[1], HEIGHT)
    part.pads[f"bit_a{bit}"] = pad

    # SELECT INVERTER
    # The PMOS and NMOS face each other across one gate bar, which tq reaches from the left.
    p = Mos(cell, "pfet_01v8", x + 2.5, INVERTER, 0.84, 0.15, 1, SD)
    n = Mos(cell, "nfet_01v8", x + 2.5, INVERTER + 0.84 + 1.07, 0.42, 0.15, 1, SD)
    part.inverter = (p, n)
    reach(cell, p.bar(), x)
    n.bar(side="bottom")
    extend(cell, p.strips[0], DVDD[1])
    extend(cell, n.strips[0], VSS[0])
    _, x0, y0, x1, y1 = p.strips[1]
    _, _, n0, _, n1 = n.strips[1]
    via1(cell, x0, y0, x1, y1)
    via1(cell, x0, n0, x1, n1)
    rect(cell, "met2", x0, y0, x1, n1)
    rect(cell, "met2", x0, n0, inverse_x + LINE, n1)
    part.line(inverse, inverse_x, part.lines[inverse][2], n0)
    return part


def pedestal(cell, x):
    part = Slice(cell, x)

    # NMOS
    pair = Mos(cell, "nfet_01v8", x + 1.6, N_TOP - 0.42, 0.42, 0.15, 2, SD)
    part.nmos.append(pair)
    part.line("p1", x + 0.8, reach(cell, pair.bar([0]), x + 0.8))
    part.line("p2", x + 4.1, reach(cell, pair.bar([1]), x + 4.1))
    vref_n, pedestal_n, ground_n = pair.strips
    part.vss(ground_n)
    for strip in pair.strips:
        stack(cell, strip, STACK, top(strip))

    # PMOS
    reference = Mos(cell, "pfet_01v8_lvt", x + 1.6, P_BOTTOM, 1.0, 0.35, 1, SD)
    ground = Mos(cell, "pfet_01v8", x + 3.45, P_BOTTOM, 0.42, 0.15, 1, SD)
    part.pmos += [reference, ground]
    part.line("p1b", x, reach(cell, reference.bar(side="bottom"), x))
    part.line("p2b", x + 4.9, reach(cell, ground.bar(side="bottom"), x + 4.9))
    for strip in reference.strips + ground.strips:
        stack(cell, strip, P_BOTTOM + 0.1, P_STACK)

    # TRUNKS
    rect(cell, "met3", vref_n[1], STACK, vref_n[3], P_STACK)
    rect(cell, "met3", pedestal_n[1], STACK, pedestal_n[3], JOG[1] + 0.5)
    rect(cell, "met3", pedestal_n[1], JOG[1] + 0.5, ground.strips[0][3], P_STACK)
    pad = (pedestal_n[1], pedestal_n[1] + PORT)
    rect(cell, "met3", pad[0], JOG[1] + 0.5, pad[1], HEIGHT)
    part.pads["pedestal_a"] = pad
    rect(cell, "met3", ground_n[1], STACK, ground_n[3], JOG[1])
    rect(cell, "met3", ground_n[1], JOG[0], ground.strips[1][3], JOG[1])
    rect(cell, "met3", ground.strips[1][1], JOG[0], ground.strips[1][3], P_STACK)

    # VREF RISER
    rect(cell, "met2", vref_n[1], VREF_LINK[0], vref_n[3], STACK)
    via1(cell, vref_n[1], VREF_LINK[0], vref_n[3], VREF_LINK[1])
    part.vref = (vref_n[1], vref_n[3], STACK)
    return part


def plate_a(cell, x):
    part = Slice(cell, x)

    # WEAK GROUND
    # The two ground switches stand one above the other, joined by met3 in their columns.
    ground_n = Mos(cell, "nfet_01v8", x + 1.6, N_TOP - 0.42, 0.42, 0.15, 1, SD)
    ground_p = Mos(cell, "pfet_01v8", x + 1.6, P_BOTTOM, 0.42, 0.15, 1, SD)
    part.nmos.append(ground_n)
    part.pmos.append(ground_p)
    part.line("al", x + 0.8, reach(cell, ground_n.bar(), x + 0.8))
    part.line("alb", x, reach(cell, ground_p.bar(side="bottom"), x))
    part.vss(ground_n.strips[0])
    for strip in ground_n.strips:
        stack(cell, strip, STACK, top(strip))
    for strip in ground_p.strips:
        stack(cell, strip, P_BOTTOM + 0.1, P_STACK)
    rect(cell, "met3", ground_n.strips[0][1], STACK, ground_n.strips[0][3], P_STACK)
    weak = (x + 2.4, x + 2.9)

    # REFERENCE GATE
    switch_n = Mos(cell, "nfet_01v8", x + 5.0, N_TOP - 2.5, 2.5, 0.15, 4, SD)
    switch_p = Mos(cell, "pfet_01v8_lvt", x + 3.4, P_BOTTOM, 5.0, 0.35, 8, 0.5)
    part.nmos.append(switch_n)
    part.pmos.append(switch_p)
    part.line("ah", x + 4.2, reach(cell, switch_n.bar(), x + 4.2))
    part.line("ahb", x + 3.4, reach(cell, switch_p.bar(side="bottom"), x + 3.4))
    vref_trunk, plate = (x + 5.0, x + 6.6), (x + 7.0, x + 8.6)

    low_n = bus(cell, switch_n.strips[0::2], *LOW, vref_trunk)
    high_n = bus(cell, switch_n.strips[1::2], *HIGH, plate)
    low_p = bus(cell, switch_p.strips[0::2], P_BOTTOM + 0.3, P_BOTTOM + 2.2)
    high_p = bus(cell, switch_p.strips[1::2], P_BOTTOM + 2.8, P_BOTTOM + 4.7, weak)
    drop(cell, vref_trunk[0], low_n[2], vref_trunk[1], low_n[4])
    drop(cell, vref_trunk[0], low_p[2], vref_trunk[1], low_p[4])
    drop(cell, plate[0], high_n[2], plate[1], high_n[4])
    drop(cell, plate[0], high_p[2], high_p[3], high_p[4])
    drop(cell, weak[0], high_p[2], weak[1], high_p[4])

    # TRUNKS
    # plate_a leaves at the right, next to plate_b.
    rect(cell, "met3", weak[0], STACK, weak[1], high_p[4])
    rect(cell, "met3", vref_trunk[0], low_n[2], vref_trunk[1], low_p[4])
    rect(cell, "met3", plate[0], high_n[2], plate[1], HEIGHT)
    rect(cell, "met3", plate[0], P_BOTTOM, switch_p.x1, HEIGHT)
    part.pads["plate_a"] = (switch_p.x1 - 2 * PORT, switch_p.x1)
    part.plate = (plate[0], switch_p.x1)
    part.vref = (x + 5.0, x + 7.0, low_n[4])
    part.right = switch_p.x1
    return part


def plate_b(cell, x):
    part = Slice(cell, x)

    # SWITCHES
    ground = Mos(cell, "nfet_01v8", x + 0.8, N_TOP - 2.5, 2.5, 0.15, 2, SD)
    summing = Mos(cell, "nfet_01v8", x + 3.3, N_TOP - 2.5, 2.5, 0.15, 2, SD)
    part.nmos += [ground, summing]
    part.line("p1e", x, reach(cell, ground.bar(), x))
    part.line("p2e", x + 5.8, reach(cell, summing.bar(), x + 5.8))
    part.vss(ground.strips[0])
    part.vss(ground.strips[2])

    # PLATE B
    plate = (x + 1.6, x + 3.7)
    low = bus(cell, [ground.strips[1], summing.strips[0], summing.strips[2]], *LOW, plate)
    drop(cell, plate[0], low[2], plate[1], low[4])
    rect(cell, "met3", plate[0], low[2], plate[1], HEIGHT)
    part.pads["plate_b"] = (plate[0], plate[0] + 2 * PORT)

    # SUMMING NODE
    source = stack(cell, summing.strips[1], HIGH[0], top(summing.strips[1]))
    rect(cell, "met3", source[1], source[2], source[3], HEIGHT)
    pad = (source[1], source[1] + PORT)
    rect(cell, "met3", pad[0], P_BOTTOM, pad[1], HEIGHT)
    part.pads["sum"] = pad
    return part


# CELL

def draw_switches(library):
    cell = library.new_cell("switches")
    ports = {}

    # SLICES
    x = MARGIN
    trims = []
    for bit in ORDER:
        trims.append(trim(cell, x, bit))
        x = trims[-1].right + GAP
    ped = pedestal(cell, x)
    x = ped.right + GAP
    reference = plate_a(cell, x)
    x = reference.right + GAP
    summing = plate_b(cell, x)
    width = snap(summing.right + MARGIN)
    slices = trims + [ped, reference, summing]

    # WELLS AND IMPLANTS
    nmos = [device for part in slices for device in part.nmos]
    pmos = [device for part in slices for device in part.pmos]
    rect(cell, "nsdm", min(d.x0 for d in nmos) - IMPLANT, min(d.y0 for d in nmos) - IMPLANT,
         max(d.x1 for d in nmos) + IMPLANT, N_TOP + IMPLANT)
    rect(cell, "psdm", min(d.x0 for d in pmos) - IMPLANT, P_BOTTOM - IMPLANT,
         max(d.x1 for d in pmos) + IMPLANT, max(d.y1 for d in pmos) + IMPLANT)
    well = (min(d.x0 for d in pmos) - 0.4, max(d.x1 for d in pmos) + 0.4)
    rect(cell, "nwell", well[0], AVDD_WELL[0], well[1], AVDD_WELL[1])
    inverters = [device for part in trims for device in part.inverter]
    digital = (min(d.x0 for d in inverters) - 0.6, max(d.x1 for d in inverters) + 0.6)
    rect(cell, "nwell", digital[0], DVDD_WELL[0], digital[1], DVDD_WELL[1])

    # SUPPLIES
    tap(cell, "n", digital[0] + 0.3, (DVDD[0] + DVDD[1] - TAP) / 2, digital[1] - 0.3)
    tap(cell, "p", 0.3, (VSS[0] + VSS[1] - TAP) / 2, width - 0.3)
    tap(cell, "n", well[0] + 0.3, (AVDD[0] + AVDD[1] - TAP) / 2, well[1] - 0.3)
    for net, (y0, y1) in (("dvdd", DVDD), ("vss", VSS), ("avdd", AVDD)):
        ports[net] = [rect(cell, "met1", 0, y0, width, y1)]

    # VREF
    x0, x1, y1 = reference.vref
    rect(cell, "met2", x0, 0, x1, y1)
    rect(cell, "met1", ped.vref[0], VREF_LINK[0], x1, VREF_LINK[1])
    cuts(cell, "via", x0, VREF_LINK[0], x1, VREF_LINK[1], 0.15, 0.17, 0.085)
    ports["vref"] = [("met2", snap(x0), 0, snap(x1), PORT)]

    # PLATE A BUS
    left = trims[0].plate[0]
    rect(cell, "met2", left, BUS[0], reference.plate[1], BUS[1])
    for part in trims + [reference]:
        drop(cell, part.plate[0], BUS[0], part.plate[1], BUS[1])

    # CONTROL LINES
    for part in slices:
        for net, (x, bottom, top_y) in part.lines.items():
            rect(cell, "met2", x, bottom, x + LINE, top_y)
            if bottom == 0:
                ports[net] = [("met2", snap(x), 0, snap(x + LINE), PORT)]

    # PADS
    for part in slices:
        for net, (x0, x1) in part.pads.items():
            ports[net] = [rect(cell, "met3", x0, HEIGHT - PORT, x1, HEIGHT)]
    return cell, ports


if __name__ == "__main__":
    write_cell(draw_switches)
