from devices import (IMPLANT, LICON, MODELS, TAP, Mos, cuts, gate_bar, rail, rect, snap, tap,
                     via, write_cell)

# FLOORPLAN
# The PMOS rows sit on the avdd rail at the south edge, the NMOS row under the vss rail
# in the middle, and the threshold capacitors fill the north half on met3 and met4.
# Every horizontal run is met2 and every vertical run met1.
TRUNK = 0.5
TRUNK_PITCH = 1.0
WEST_TRUNKS = ["vth", "vbnc", "vbn", "ibias", "vbpc", "vbp"]
EAST_TRUNKS = ["p1", "p3", "p4", "p5"]
BUS = 0.5
BUS_PITCH = 0.9
BREAK = 0.4            # between islands of one row
WELL = 0.4             # n-well past its taps
TAP_GAP = 1.0          # tap to the diffusion of a row

AVDD = (0.0, 1.5)
PAD_TOP = 2.2          # signal pads run down over the avdd rail to the south edge
WELL_X = 7.0
ROW_X = 9.0            # PMOS rows
UNIT_Y = 3.2
UNIT_W = 10.0
CASCODE_Y = 15.7
CASCODE_W = 20.0
WELL_TOP = 37.0
LOWER = 37.6           # channel buses fed from the cascodes below
UPPER = 41.3           # channel buses fed from the NMOS row above
NMOS_X = 8.0
NMOS_Y = 47.5
LONG = 2.0             # NMOS channel length
VSS = (50.0, 52.0)

# THRESHOLD CAPACITORS
CAP = 30.0
CAP_GAP = 1.0
CAP_X = 1.0
CAP_Y = 53.0
PLATE = 0.14           # met3 around capm
CLEAR = 1.34           # capm to unrelated met3
VIA3 = 0.2
VIA3_PITCH = 0.4
VIA3_IN_CAPM = 0.14
CONTACT = 1.0          # side of the via3 patch at each capm corner
STRAP = 0.6
ISLAND = 1.5           # met3 landing of vth beside the capacitors

LOWER_BUSES = ["vbp", "vbnc", "vth", "vbn"]
UPPER_BUSES = ["ibias", "vbn", "vbp", "vbpc", "vbnc", "vth"]


# WIRING

def via1(cell, x0, y0, x1, y1):
    cuts(cell, "via", x0, y0, x1, y1, 0.15, 0.17, 0.09, 0.085)


def li_bar(cell, spans, edge, side, reach=()):
    """Gate bar on poly and li1 only, so that met1 strips can cross it."""
    return gate_bar(cell, spans, edge, side, metal=False, reach=reach)


def join(cell, device, column, bar, side):
    """Runs a source or drain column down or up to an li1 gate bar, for a diode."""
    centre = device.centre(column)
    _, _, bottom, _, top = device.lis[column]
    _, _, y0, _, y1 = bar
    if side == "top":
        rect(cell, "li1", centre - LICON / 2, top - 0.1, centre + LICON / 2, y0 + 0.1)
    else:
        rect(cell, "li1", centre - LICON / 2, y1 - 0.1, centre + LICON / 2, bottom + 0.1)


def vertical_tap(cell, kind, x, y0, y1):
    """Tap column from y0 to y1, contacted up to met1, which it returns."""
    rect(cell, "tap", x, y0, x + TAP, y1)
    rect(cell, "psdm" if kind == "p" else "nsdm", x - IMPLANT, y0 - IMPLANT, x + TAP + IMPLANT, y1 + IMPLANT)
    cuts(cell, "licon", x, y0, x + TAP, y1, LICON, 0.17, 0.12)
    rect(cell, "li1", x + 0.12, y0 + 0.04, x + 0.29, y1 - 0.04)
    cuts(cell, "mcon", x + 0.12, y0 + 0.04, x + 0.29, y1 - 0.04, 0.17, 0.19, 0, 0.06)
    return rect(cell, "met1", x + 0.04, y0 + 0.04, x + TAP - 0.04, y1 - 0.04)


def stretch(cell, strip, y):
    """Lengthens a met1 strip up or down to y."""
    _, x0, y0, x1, y1 = strip
    return rect(cell, "met1", x0, min(y, y0), x1, max(y, y1))


class Row:
    """Islands of one model side by side on a common baseline; dummy fingers (gate None) tie on the given side."""

    def __init__(self, cell, model, x, y, islands, ties, breaks=()):
        self.cell, self.model = cell, model
        self.devices, self.columns, self.gates = [], [], []
        for index, (width, length, nets, gates) in enumerate(islands):
            device = Mos(cell, model, x, y, width, length, len(gates))
            for finger, gate in enumerate(gates):
                if gate is None:
                    if nets[finger] != nets[finger + 1]:
                        raise ValueError(f"dummy {finger} spans {nets[finger]} and {nets[finger + 1]}")
                    device.tie(finger, 0 if finger == 0 else finger + 1, ties)
                else:
                    self.gates.append((gate, device.fingers[finger]))
            self.columns += [(net, device, column) for column, net in enumerate(nets)]
            self.devices.append(device)
            x = device.x1 + (breaks[index] if index < len(breaks) else BREAK)
        self.x0 = min(device.x0 for device in self.devices)
        self.x1 = max(device.x1 for device in self.devices)
        self.y0 = min(device.y0 for device in self.devices)
        self.y1 = max(device.y1 for device in self.devices)
        # one implant over the breaks, which would otherwise leave gaps under the 0.38 um spacing
        implant = MODELS[model][0]
        rect(cell, implant, self.x0 - IMPLANT, self.y0 - IMPLANT, self.x1 + IMPLANT, self.y1 + IMPLANT)

    def spans(self, gate):
        return [span for name, span in self.gates if name == gate]

    def strips(self, net):
        return [device.strips[column] for name, device, column in self.columns if name == net]

    def buses(self, nets, ends, low, high):
        """One met2 bus per net over the row, on every strip of its net and out to ends[net]."""
        height = (high - low - (len(nets) - 1) * 0.6) / len(nets)
        placed = {}
        for index, net in enumerate(nets):
            y0 = snap(low + index * (height + 0.6))
            y1 = snap(y0 + height)
            strips = self.strips(net)
            xs = [strip[1] for strip in strips] + [ends[net]]
            rect(self.cell, "met2", min(xs), y0, max(xs) + TRUNK, y1)
            for _, x0, _, x1, _ in strips:
                via1(self.cell, x0, y0, x1, y1)
            placed[net] = (y0, y1)
        return placed


def draw_bias(library):
    cell = library.new_cell("bias")
    ports = {}
    width = snap(CAP_X + 2 * CAP + CAP_GAP + CLEAR + 0.1 + ISLAND + 0.5)
    west = {net: snap(0.5 + index * TRUNK_PITCH) for index, net in enumerate(WEST_TRUNKS)}
    reach = {net: [] for net in WEST_TRUNKS}

    # PMOS BIAS UNITS
    # MP1, MP3, MP4 and MP5 as A, B, C and D in ABCDDCBA, two fingers sharing
    # their avdd source in each island, with a dummy at each end. The 10 um fingers
    # fall in another model bin than the 20 um fingers of the OTA's tail, which
    # lowers the tail current by about 3.5% against the schematic.
    units = Row(cell, "pfet_01v8", ROW_X, UNIT_Y, [
        (UNIT_W, 1, ["avdd", "avdd", "p1"], [None, "vbp"]),
        (UNIT_W, 1, ["p3", "avdd", "p4"], ["vbp", "vbp"]),
        (UNIT_W, 1, ["p5", "avdd", "p5"], ["vbp", "vbp"]),
        (UNIT_W, 1, ["p4", "avdd", "p3"], ["vbp", "vbp"]),
        (UNIT_W, 1, ["p1", "avdd", "avdd"], ["vbp", None]),
    ], "bottom")
    unit_bar = gate_bar(cell, units.spans("vbp"), units.y1, "top")
    for strip in units.strips("avdd"):
        stretch(cell, strip, AVDD[1] - 0.3)

    # CASCODES
    # The four cascodes in one row, each two fingers about its drain, and the vbpc diode MP2
    # at the west end on the same gate bar.
    cascodes = Row(cell, "pfet_01v8", ROW_X, CASCODE_Y, [
        (2.5, 1, ["avdd", "vbpc"], ["vbpc"]),
        (CASCODE_W, 1, ["p1", "p1", "vbp", "p1"], [None, "vbpc", "vbpc"]),
        (CASCODE_W, 1, ["p3", "vbnc", "p3"], ["vbpc", "vbpc"]),
        (CASCODE_W, 1, ["p4", "vth", "p4"], ["vbpc", "vbpc"]),
        (CASCODE_W, 1, ["p5", "vbn", "p5", "p5"], ["vbpc", "vbpc", None]),
    ], "top", breaks=[0.6])
    cascode_bar = gate_bar(cell, cascodes.spans("vbpc"), cascodes.y0, "bottom")
    diode = cascodes.devices[0]
    stretch(cell, diode.strips[1], cascode_bar[2] + 0.1)

    # N-WELL AND ITS TAPS
    east_tap = snap(max(units.x1, cascodes.x1) + TAP_GAP)
    well = (WELL_X, snap(east_tap + TAP + WELL))
    rect(cell, "nwell", well[0], 0.2, well[1], WELL_TOP)
    tap(cell, "n", well[0] + WELL, (AVDD[0] + AVDD[1] - TAP) / 2, well[1] - WELL)
    tap_bottom = snap((AVDD[0] + AVDD[1] + TAP) / 2)
    tap_top = WELL_TOP - 0.5
    west_tap = vertical_tap(cell, "n", well[0] + WELL, tap_bottom, tap_top)
    vertical_tap(cell, "n", east_tap, tap_bottom, tap_top)
    # The columns stand on the rail's tap, and their li1 reaches down into its li1,
    # since the two would otherwise sit closer than the li1 spacing.
    for x in (well[0] + WELL, east_tap):
        rect(cell, "li1", x + 0.12, tap_bottom - 0.2, x + 0.29, tap_bottom + 0.1)
    _, x0, y0, x1, y1 = diode.strips[0]
    rect(cell, "met1", west_tap[1], y0 + 0.5, x1, y0 + 1.1)

    # UNIT TO CASCODE NETS
    east = {net: snap(well[1] + 0.8 + index * TRUNK_PITCH) for index, net in enumerate(EAST_TRUNKS)}
    low = units.buses(EAST_TRUNKS, east, units.y0 + 0.4, units.y1 - 0.4)
    high = cascodes.buses(EAST_TRUNKS, east, cascodes.y0 + 3.0, cascodes.y1 - 0.4)
    for net, x in east.items():
        (bottom, low_top), (high_bottom, top) = low[net], high[net]
        rect(cell, "met1", x, bottom, x + TRUNK, top)
        via1(cell, x, bottom, x + TRUNK, low_top)
        via1(cell, x, high_bottom, x + TRUNK, top)

    # GATE JOGS
    # Both PMOS gate bars leave west on met2, over the well tap and the other trunks.
    for net, bar in (("vbp", unit_bar), ("vbpc", cascode_bar)):
        _, x0, y0, x1, y1 = bar
        start = snap(well[0] + WELL + TAP + 0.6)
        rect(cell, "met1", start, y0, x0, y1)
        via1(cell, start, y0, start + TRUNK, y1)
        rect(cell, "met2", west[net], y0, start + TRUNK, y1)
        via1(cell, west[net], y0, west[net] + TRUNK, y1)
        reach[net] += [y0, y1]

    # MIRROR ROW
    # The master XMN0 (A), its copies XMN1 (B) and XMN2 (C) and XMN5 (D) in ABCDDCBA,
    # single fingers that share the vss source in pairs, with a dummy at each end.
    # The vbnc diode XMN3 closes the row on an island of its own.
    nmos = Row(cell, "nfet_01v8", NMOS_X, NMOS_Y, [
        (2, LONG, ["vss", "vss", "ibias"], [None, "ibias"]),
        (2, LONG, ["vbp", "vss", "vbpc"], ["ibias", "ibias"]),
        (2, LONG, ["vbn", "vss", "vbn"], ["vbn", "vbn"]),
        (2, LONG, ["vbpc", "vss", "vbp"], ["ibias", "ibias"]),
        (2, LONG, ["ibias", "vss", "vss"], ["ibias", None]),
        (2, LONG, ["vss", "vbnc"], ["vbnc"]),
    ], "top", breaks=[BREAK, BREAK, BREAK, BREAK, 1.5])
    master = li_bar(cell, nmos.spans("ibias"), nmos.y0, "bottom")
    for name, device, column in nmos.columns:
        if name == "ibias":
            join(cell, device, column, master, "bottom")
    sink = nmos.devices[2]
    sink_bar = li_bar(cell, nmos.spans("vbn"), nmos.y1, "top", (sink.centre(0), sink.centre(2)))
    join(cell, sink, 0, sink_bar, "top")
    join(cell, sink, 2, sink_bar, "top")
    cascode_n = nmos.devices[5]
    cascode_n_bar = li_bar(cell, nmos.spans("vbnc"), nmos.y0, "bottom", (cascode_n.centre(1),))
    join(cell, cascode_n, 1, cascode_n_bar, "bottom")

    # THRESHOLD DIODE
    # Low-Vt, on its own island two microns clear of the others' implant.
    threshold = Mos(cell, "nfet_01v8_lvt", nmos.x1 + 2.0, NMOS_Y, 1.9, LONG, 1)
    threshold_bar = li_bar(cell, threshold.fingers, threshold.y0, "bottom", (threshold.centre(1),))
    join(cell, threshold, 1, threshold_bar, "bottom")
    for strip in nmos.strips("vss") + [threshold.strips[0]]:
        stretch(cell, strip, VSS[0] + 0.3)

    # CHANNEL BUSES
    riser = (snap(width - 0.5 - ISLAND + 0.1), snap(width - 0.5 - 0.1))
    buses = {}
    for index, net in enumerate(LOWER_BUSES):
        y0 = snap(LOWER + index * BUS_PITCH)
        buses["lower", net] = (y0, y0 + BUS)
    for index, net in enumerate(UPPER_BUSES):
        y1 = snap(UPPER + (len(UPPER_BUSES) - index - 1) * BUS_PITCH + BUS)
        buses["upper", net] = (y1 - BUS, y1)

    below = [(net, cascodes.strips(net)) for net in LOWER_BUSES]
    above = [(net, nmos.strips(net)) for net in UPPER_BUSES if net != "vth"]
    above.append(("vth", [threshold.strips[1]]))
    for side, group in (("lower", below), ("upper", above)):
        for net, strips in group:
            y0, y1 = buses[side, net]
            right = max(strip[3] for strip in strips)
            if side == "upper" and net == "vth":
                right = riser[1]
            rect(cell, "met2", west[net], y0, right, y1)
            via1(cell, west[net], y0, west[net] + TRUNK, y1)
            reach[net] += [y0, y1]
            for strip in strips:
                stretch(cell, strip, y0 if side == "upper" else y1)
                via1(cell, strip[1], y0, strip[3], y1)

    # SUPPLIES
    ports["avdd"] = [rect(cell, "met1", 0, AVDD[0], width, AVDD[1])]
    ports["vss"] = [rail(cell, "p", width, VSS)]

    # SIGNAL PADS
    for net, x in west.items():
        rect(cell, "met1", x, PAD_TOP - 0.5, x + TRUNK, max(reach[net]))
        via1(cell, x, PAD_TOP - 0.5, x + TRUNK, PAD_TOP)
        ports[net] = [rect(cell, "met2", x, 0, x + TRUNK, PAD_TOP)]

    # CAPACITORS
    # Four squares on one met3 bottom plate. The top plates meet in met4 at the centre,
    # over a via3 patch in each inner corner, and leave east to the vth landing.
    corners = [(CAP_X + i * (CAP + CAP_GAP), CAP_Y + j * (CAP + CAP_GAP)) for j in range(2) for i in range(2)]
    for x, y in corners:
        rect(cell, "capm", x, y, x + CAP, y + CAP)
    block = (CAP_X + 2 * CAP + CAP_GAP, CAP_Y + 2 * CAP + CAP_GAP)
    rect(cell, "met3", CAP_X - PLATE, CAP_Y - PLATE, block[0] + PLATE, block[1] + PLATE)
    middle = (CAP_X + CAP + CAP_GAP / 2, CAP_Y + CAP + CAP_GAP / 2)
    for x, y in corners:
        inner_x = x + CAP - VIA3_IN_CAPM if x < middle[0] else x + VIA3_IN_CAPM
        inner_y = y + CAP - VIA3_IN_CAPM if y < middle[1] else y + VIA3_IN_CAPM
        outer_x = inner_x - CONTACT if x < middle[0] else inner_x + CONTACT
        outer_y = inner_y - CONTACT if y < middle[1] else inner_y + CONTACT
        patch = (min(inner_x, outer_x), min(inner_y, outer_y), max(inner_x, outer_x), max(inner_y, outer_y))
        cuts(cell, "via3", *patch, VIA3, VIA3_PITCH - VIA3, 0.0)
        rect(cell, "met4", min(patch[0] - 0.065, middle[0]), min(patch[1] - 0.065, middle[1]),
             max(patch[2] + 0.065, middle[0]), max(patch[3] + 0.065, middle[1]))
    landing = (CAP_Y, CAP_Y + 2.0)
    rect(cell, "met4", middle[0], middle[1] - STRAP / 2, riser[1], middle[1] + STRAP / 2)
    rect(cell, "met4", riser[0], landing[0], riser[1], middle[1] + STRAP / 2)
    via(cell, riser[0] - 0.1, landing[0], riser[1] + 0.1, landing[1], "met2", "met4")
    rect(cell, "met2", riser[0], buses["upper", "vth"][0], riser[1], landing[1])

    # bottom plate down to the vss rail
    drop = (CAP_X + 10.0, CAP_X + 20.0)
    rect(cell, "met3", drop[0], VSS[0] + 0.2, drop[1], CAP_Y)
    rect(cell, "met2", drop[0], VSS[0] + 0.2, drop[1], VSS[1] - 0.2)
    cuts(cell, "via2", drop[0], VSS[0] + 0.2, drop[1], VSS[1] - 0.2, 0.2, 0.2, 0.085)
    via1(cell, drop[0], VSS[0] + 0.2, drop[1], VSS[1] - 0.2)
    return cell, ports


if __name__ == "__main__":
    write_cell(draw_bias)
