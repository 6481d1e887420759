from devices import MODELS, TAP, IMPLANT, Mos, cuts, gate_bar, rect, write_cell, snap, tap, via

# FLOORPLAN
LEFT = 1.5          # rows start here, gate ports run out to x = 0
SIDE = 1.0          # diffusion edge to the next tap, past the gate contacts
RAIL = 2.0
BREAK = 0.4         # between islands of one row
WELL = 0.3          # n-well past its taps
WELL_GAP = 1.5
PTAP_GAP = 0.3      # p-tap to an n-well
TRUNK = 0.8
TRUNK_PITCH = 1.6
BUS_GAP = 0.6
PORT = 1.0          # length of a port piece at the edge

TRUNKS = ["folda", "foldb", "mirror", "out", "tail", "sourcea", "sourceb"]


def paired(pattern, source, drains, gates):
    """Two-finger units sharing their drain, in the order of pattern, with a dummy at each end."""
    nets, fingers = [source, source], [None]
    for unit in pattern:
        fingers += [gates[unit], gates[unit]]
        nets += [drains[unit], source]
    return nets + [source], fingers + [None]


class Row:
    """Islands of one model side by side. Gates join the bars named in bars, and dummies tie on the heads side."""

    def __init__(self, cell, model, y, width, length, islands, bars, heads):
        self.cell = cell
        self.y0, self.y1 = snap(y), snap(y + width)
        self.islands, self.columns = [], []
        spans = {name: [] for name in bars}
        x = LEFT
        for nets, gates in islands:
            device = Mos(cell, model, x, y, width, length, len(gates))
            self.columns += list(zip(nets, device.strips))
            for finger, gate in enumerate(gates):
                if gate is None:
                    outer = 0 if finger == 0 else finger + 1
                    if nets[finger] != nets[finger + 1]:
                        raise ValueError(f"dummy {finger} spans {nets[finger]} and {nets[finger + 1]}")
                    device.tie(finger, outer, heads)
                else:
                    spans[gate].append(device.fingers[finger])
            self.islands.append(device)
            x = device.x1 + BREAK
        self.x0, self.x1 = LEFT, self.islands[-1].x1
        # Cover the breaks as well, because the implants of neighbouring islands would sit closer than 0.38 um.
        implant = MODELS[model][0]
        rect(cell, implant, self.x0 - IMPLANT, self.y0 - IMPLANT, self.x1 + IMPLANT, self.y1 + IMPLANT)
        self.bars = {name: gate_bar(cell, spans[name], self.y1 if side == "top" else self.y0, side)
                     for name, side in bars.items()}

    def strips(self, net):
        return [strip for name, strip in self.columns if name == net]

    def buses(self, nets, ends):
        """Draws one met2 bus per net across the row, on every strip of its net and out to ends[net]."""
        low, high = self.y0 + 0.4, self.y1 - 0.4
        height = (high - low - BUS_GAP * (len(nets) - 1)) / len(nets)
        buses = {}
        for index, net in enumerate(nets):
            y0 = snap(low + index * (height + BUS_GAP))
            y1 = snap(y0 + height)
            strips = self.strips(net)
            buses[net] = rect(self.cell, "met2", min(strip[1] for strip in strips), y0, ends[net], y1)
            for _, x0, _, x1, _ in strips:
                cuts(self.cell, "via", x0, y0, x1, y1, 0.15, 0.17, 0.09, 0.085)
        return buses

    def to_rail(self, net, rail):
        """Runs the strips of a supply net straight into the rail beside the row."""
        for _, x0, y0, x1, y1 in self.strips(net):
            if rail > y1:
                rect(self.cell, "met1", x0, y1, x1, rail)
            else:
                rect(self.cell, "met1", x0, rail, x1, y0)


def draw_ota(library):
    cell = library.new_cell("ota")
    ports = {}

    # DEVICE ROWS
    taps = []                                   # (kind, y, net)
    y = RAIL / 2 - TAP / 2
    taps.append(("p", y, "vss"))

    y += TAP + SIDE
    nets, gates = paired("ABBAABBA", "vss", {"A": "folda", "B": "foldb"}, {"A": "mirror", "B": "mirror"})
    sinks = Row(cell, "nfet_01v8", y, 20, 1, [(nets, gates)], {"mirror": "top"}, "bottom")

    y = sinks.y1 + SIDE
    taps.append(("p", y, "vss"))

    y += TAP + SIDE
    cascodes_n = Row(cell, "nfet_01v8", y, 20, 1, [
        (["folda", "folda", "mirror", "folda", "mirror"], [None, "vbnc", "vbnc", "vbnc"]),
        (["foldb", "out", "foldb", "out", "foldb", "out", "foldb"], ["vbnc"] * 6),
        (["mirror", "folda", "mirror", "folda", "folda"], ["vbnc", "vbnc", "vbnc", None]),
    ], {"vbnc": "top"}, "bottom")

    y = cascodes_n.y1 + SIDE
    taps.append(("p", y, "vss"))
    pair_bottom = y + TAP + PTAP_GAP

    y = pair_bottom + WELL
    taps.append(("n", y, "tail"))
    y += TAP + SIDE
    nets, gates = paired("ABBAABBA", "tail", {"A": "folda", "B": "foldb"}, {"A": "inp", "B": "inn"})
    pair = Row(cell, "pfet_01v8", y, 15, 0.6, [(nets, gates)], {"inp": "top", "inn": "bottom"}, "top")
    y = pair.y1 + SIDE
    taps.append(("n", y, "tail"))
    pair_well = (pair_bottom, y + TAP + WELL)

    supply_bottom = pair_well[1] + WELL_GAP
    y = supply_bottom + WELL
    taps.append(("n", y, "avdd"))
    y += TAP + SIDE
    cascodes_p = Row(cell, "pfet_01v8", y, 20, 1, [
        (["mirror", "mirror", "sourcea", "mirror", "sourcea"], [None, "vbpc", "vbpc", "vbpc"]),
        (["sourceb", "out", "sourceb", "out", "sourceb", "out", "sourceb"], ["vbpc"] * 6),
        (["sourcea", "mirror", "sourcea", "mirror", "mirror"], ["vbpc", "vbpc", "vbpc", None]),
    ], {"vbpc": "top"}, "bottom")

    y = cascodes_p.y1 + SIDE
    taps.append(("n", y, "avdd"))
    y += TAP + SIDE
    sources = Row(cell, "pfet_01v8", y, 20, 1, [
        (["sourcea", "sourcea", "avdd", "sourceb", "avdd", "sourcea", "avdd", "sourceb", "sourceb"],
         [None, "vbp", "vbp", "vbp", "vbp", "vbp", "vbp", None]),
        (["avdd", "avdd"] + ["tail", "avdd"] * 5 + ["avdd"], [None] + ["vbp"] * 10 + [None]),
    ], {"vbp": "bottom"}, "top")

    y = sources.y1 + SIDE
    taps.append(("n", y, "avdd"))
    supply_well = (supply_bottom, y + TAP + WELL)
    top = snap(y + TAP / 2 + RAIL / 2)
    rows = [sinks, cascodes_n, pair, cascodes_p, sources]

    # TAPS AND WELLS
    right = max(row.x1 for row in rows)
    tap_metal = [(net, tap(cell, kind, LEFT, y, right)) for kind, y, net in taps]
    for y0, y1 in (pair_well, supply_well):
        rect(cell, "nwell", LEFT - WELL, y0, right + WELL, y1)

    # TRUNKS
    trunk_x = {net: snap(right + 1.0 + index * TRUNK_PITCH) for index, net in enumerate(TRUNKS)}
    ends = {net: x + TRUNK for net, x in trunk_x.items()}
    bulk = snap(ends[TRUNKS[-1]] + 1.0)
    width = snap(bulk + 1.5)

    buses = [
        sinks.buses(["folda", "foldb"], ends),
        cascodes_n.buses(["folda", "mirror", "out", "foldb"], ends | {"out": width}),
        pair.buses(["folda", "tail", "foldb"], ends),
        cascodes_p.buses(["sourcea", "mirror", "out", "sourceb"], ends),
        sources.buses(["sourcea", "tail", "sourceb"], ends),
    ]
    reach = {net: [] for net in TRUNKS}
    for row in buses:
        for net, (_, _, y0, _, y1) in row.items():
            x = trunk_x[net]
            cuts(cell, "via2", x, y0, x + TRUNK, y1, 0.2, 0.2, 0.085)
            reach[net] += [y0, y1]

    def stack(net, y0, y1, x_from):
        x = trunk_x[net]
        centre = (y0 + y1) / 2
        rect(cell, "met1", x_from, y0, x + TRUNK, y1)
        via(cell, x, centre - 0.3, x + TRUNK, centre + 0.3, "met1", "met3")
        reach[net] += [centre - 0.3, centre + 0.3]

    _, x0, y0, x1, y1 = sinks.bars["mirror"]
    stack("mirror", y0, y1, x1)
    for net, (_, x0, y0, x1, y1) in tap_metal:
        if net == "tail":
            stack("tail", y0, y1, x1)
        else:
            rect(cell, "met1", x1, y0, bulk + 1.0, y1)

    for net, x in trunk_x.items():
        rect(cell, "met3", x, min(reach[net]), x + TRUNK, max(reach[net]))

    # SUPPLIES
    rect(cell, "met1", 0, 0, width, RAIL)
    rect(cell, "met1", 0, top - RAIL, width, top)
    sinks.to_rail("vss", RAIL)
    sources.to_rail("avdd", top - RAIL)
    vss_taps = [metal for net, metal in tap_metal if net == "vss"]
    avdd_taps = [metal for net, metal in tap_metal if net == "avdd"]
    rect(cell, "met1", bulk, RAIL / 2, bulk + 1.0, max(metal[4] for metal in vss_taps))
    rect(cell, "met1", bulk, min(metal[2] for metal in avdd_taps), bulk + 1.0, top - RAIL / 2)
    ports["avdd"] = [("met1", 0, snap(top - RAIL), width, top)]
    ports["vss"] = [("met1", 0, 0, width, RAIL)]

    # PORTS
    for row in rows:
        for name, (_, x0, y0, x1, y1) in row.bars.items():
            if name != "mirror":
                rect(cell, "met1", 0, y0, x0, y1)
                centre = (y0 + y1) / 2
                ports[name] = [rect(cell, "met1", 0, centre - 0.3, PORT, centre + 0.3)]
    _, _, y0, _, y1 = buses[1]["out"]
    ports["out"] = [("met2", snap(width - PORT), y0, width, y1)]

    # LVS wants a label for every port, so vbn gets a floating piece although the OTA leaves it unused.
    y0 = snap((pair_well[1] + supply_well[0]) / 2 - 0.3)
    ports["vbn"] = [rect(cell, "met1", 0, y0, PORT, y0 + 0.6)]
    return cell, ports


if __name__ == "__main__":
    write_cell(draw_ota)
