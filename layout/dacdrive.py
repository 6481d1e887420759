from devices import BAR, BAR_GAP, IMPLANT, Mos, cuts, gate_bar, rail, rect, snap, write_cell

# FLOORPLAN
# PMOS on the dvdd rail at the south edge and NMOS under the vss rail at the north edge,
# both with their gates toward a channel of met2 tracks between them. Every source, drain
# and gate that leaves its island rises straight into the channel on met1, and a PMOS riser
# never shares its x with an NMOS riser of another net, so any net can take any track.
SD = 0.8               # source and drain columns, so that a riser clears the next gate contact
LENGTH = 0.15
BREAK = 0.4
HALF = 0.165           # half width of a riser
PORT_HALF = 0.25
SLOT = 1.3             # width that a port riser takes in its row
SPACE = 0.14           # met1 spacing
STEP = 0.05
MARGIN = 0.6

DVDD = (0.0, 1.4)
P_TOP = 6.2            # PMOS islands hang from here
P_HIGHEST = 4.0        # widest PMOS finger
N_HIGHEST = 2.0        # widest NMOS finger
CHANNEL = P_TOP + BAR_GAP + BAR + 0.33
TRACK = 0.34
TRACK_PITCH = 0.62
TRACK_GAP = 0.3        # along one track
RAIL = 1.4
PAD = 2.2              # port pads run over the rails to the cell edge

RAILS = {"p": "dvdd", "n": "vss"}
INTERNAL = {"ah_stack", "al_stack"}    # between series gates, never leaves its island
LOCAL = {"al_pull"}                    # joined over its island on met2
MODELS = {"p": "pfet_01v8", "n": "nfet_01v8"}


class Island:
    def __init__(self, side, width, nets, gates):
        self.side, self.width, self.nets, self.gates = side, width, nets, gates
        self.size = len(nets) * SD + len(gates) * LENGTH

    def risers(self, x):
        found = []
        for index, net in enumerate(self.nets):
            if net not in (RAILS[self.side], *INTERNAL, *LOCAL):
                found.append((snap(x + index * (SD + LENGTH) + SD / 2), HALF, net))
        for index, net in enumerate(self.gates):
            found.append((snap(x + SD + index * (SD + LENGTH) + LENGTH / 2), HALF, net))
        return found


class Port:
    def __init__(self, side, net):
        self.side, self.net = side, net
        self.size = SLOT

    def risers(self, x):
        return [(snap(x + SLOT / 2), PORT_HALF, self.net)]


def inverter(source, output, n_width, p_width, fingers=1, port=None):
    p_nets = ["dvdd"] + [output, "dvdd"] * (fingers // 2) + [output] * (fingers % 2)
    n_nets = ["vss"] + [output, "vss"] * (fingers // 2) + [output] * (fingers % 2)
    pmos = [Island("p", p_width / fingers, p_nets, [source] * fingers)]
    if port:
        pmos.append(Port("p", port))
    return pmos, [Island("n", n_width / fingers, n_nets, [source] * fingers)]


def latch(bit):
    trim, hold, hold_n, q = f"trim{bit}", f"hold{bit}", f"hold{bit}_n", f"tq{bit}"
    return [
        ([], [Port("n", trim)]),
        ([Island("p", 0.42, [trim, hold, q], ["p1_n", "p1"]),
          Island("p", 0.84, [hold_n, "dvdd", q], [hold, hold_n])],
         [Island("n", 0.42, [trim, hold, q], ["p1", "p1_n"]),
          Island("n", 0.42, [hold_n, "vss", q], [hold, hold_n])]),
        ([Port("p", q)], []),
    ]


# GATES
# The two driver pairs are drawn alike: true output, copy, complement.
GROUPS = [
    ([], [Port("n", "d"), Port("n", "p2")]),
    inverter("d", "d_n", 0.42, 0.84),
    ([Island("p", 2, ["dvdd", "ah_n", "dvdd"], ["p2", "d"])],
     [Island("n", 2, ["ah_n", "ah_stack", "vss"], ["p2", "d"])]),
    inverter("ah_n", "ah", 1, 2, port="ah"),
    inverter("ah_n", "ah_copy", 1, 2),
    inverter("ah_copy", "ahb", 4, 8, 2, port="ahb"),
    ([], [Port("n", "p1")]),
    ([Island("p", 4, ["dvdd", "al_pull", "al_n", "al_pull"], ["p1", "p2", "d_n"])],
     [Island("n", 1, ["vss", "al_n"], ["p1"]),
      Island("n", 2, ["al_n", "al_stack", "vss"], ["p2", "d_n"])]),
    inverter("al_n", "al", 1, 2, port="al"),
    inverter("al_n", "al_copy", 1, 2),
    inverter("al_copy", "alb", 1, 2, port="alb"),
    inverter("p1", "p1_n", 0.42, 0.84),
] + [group for bit in (3, 2, 1, 0) for group in latch(bit)]


# PLACEMENT

def clash(mine, others):
    for centre, half, net in mine:
        for other, other_half, other_net in others:
            if net == other_net and abs(centre - other) < 0.005:
                continue
            if abs(centre - other) < half + other_half + SPACE:
                return True
    return False


def place(groups):
    """Packs each row from the west, sliding an item east until its risers clear those of the other row."""
    placed = {"p": [], "n": []}
    risers = {"p": [], "n": []}
    cursor = {"p": MARGIN, "n": MARGIN}
    for group in groups:
        for items in group:
            for item in items:
                side = item.side
                other = "n" if side == "p" else "p"
                x = cursor[side]
                while clash(item.risers(x), risers[other]):
                    x = snap(x + STEP)
                placed[side].append((item, x))
                risers[side] += item.risers(x)
                cursor[side] = snap(x + item.size + BREAK)
    return placed, risers, max(cursor.values()) - BREAK + MARGIN


def tracks(risers):
    """Left-edge assignment of one track per net, sharing a track where the nets do not overlap."""
    spans = {}
    for side in risers.values():
        for centre, half, net in side:
            x0, x1 = spans.get(net, (centre - half, centre + half))
            spans[net] = (min(x0, centre - half), max(x1, centre + half))
    ends, assigned = [], {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(ends):
            if end + TRACK_GAP <= x0:
                ends[index] = x1
                assigned[net] = index
                break
        else:
            assigned[net] = len(ends)
            ends.append(x1)
    return spans, assigned, len(ends)


def via1(cell, x0, y0, x1, y1):
    cuts(cell, "via", x0, y0, x1, y1, 0.15, 0.17, 0.09, 0.085)


def draw_dacdrive(library):
    cell = library.new_cell("dacdrive")
    ports = {}
    placed, risers, width = place(GROUPS)
    width = snap(width)
    spans, assigned, count = tracks(risers)
    level = {net: snap(CHANNEL + index * TRACK_PITCH) for net, index in assigned.items()}
    n_bottom = snap(CHANNEL + (count - 1) * TRACK_PITCH + TRACK + 0.33 + BAR_GAP + BAR)
    vss = (snap(n_bottom + N_HIGHEST + 0.9), snap(n_bottom + N_HIGHEST + 0.9 + RAIL))

    # TRACKS
    for net, (x0, x1) in spans.items():
        rect(cell, "met2", x0, level[net], x1, level[net] + TRACK)

    # ISLANDS
    for side, items in placed.items():
        for item, x in items:
            if isinstance(item, Port):
                continue
            y = P_TOP - item.width if side == "p" else n_bottom
            device = Mos(cell, MODELS[side], x, y, item.width, LENGTH, len(item.gates), SD)
            toward = "top" if side == "p" else "bottom"
            bars = [gate_bar(cell, [finger], device.y1 if side == "p" else device.y0, toward)
                    for finger in device.fingers]
            ends = []
            for net, strip in zip(item.nets, device.strips):
                _, x0, y0, x1, y1 = strip
                if net == RAILS[side]:
                    if side == "p":
                        rect(cell, "met1", x0, DVDD[1] - 0.3, x1, y1)
                    else:
                        rect(cell, "met1", x0, y0, x1, vss[0] + 0.3)
                elif net not in INTERNAL and net not in LOCAL:
                    ends.append((net, x0, x1, y1 if side == "p" else y0))
            for net, (_, x0, y0, x1, y1) in zip(item.gates, bars):
                ends.append((net, x0, x1, y0 if side == "p" else y1))

            # risers into the channel
            for net, x0, x1, start in ends:
                bottom, top = level[net], level[net] + TRACK
                if side == "p":
                    rect(cell, "met1", x0, start, x1, top)
                else:
                    rect(cell, "met1", x0, bottom, x1, start)
                via1(cell, x0, bottom, x1, top)

            # local joins over the island
            for net in LOCAL & set(item.nets):
                strips = [strip for name, strip in zip(item.nets, device.strips) if name == net]
                middle = (device.y0 + device.y1) / 2
                for _, x0, _, x1, _ in strips:
                    via1(cell, x0, middle - 0.2, x1, middle + 0.2)
                rect(cell, "met2", strips[0][1], middle - 0.2, strips[-1][3], middle + 0.2)

    # PORTS
    for side, items in placed.items():
        for item, x in items:
            if not isinstance(item, Port):
                continue
            centre = x + SLOT / 2
            x0, x1 = snap(centre - PORT_HALF), snap(centre + PORT_HALF)
            bottom, top = level[item.net], level[item.net] + TRACK
            via1(cell, x0, bottom, x1, top)
            if side == "p":
                rect(cell, "met1", x0, PAD - 0.5, x1, top)
                via1(cell, x0, PAD - 0.5, x1, PAD)
                ports[item.net] = [rect(cell, "met2", x0, 0, x1, PAD)]
            else:
                height = vss[1]
                rect(cell, "met1", x0, bottom, x1, vss[0] - 0.3)
                via1(cell, x0, vss[0] - 0.8, x1, vss[0] - 0.3)
                ports[item.net] = [rect(cell, "met2", x0, vss[0] - 0.8, x1, height)]

    # WELLS, IMPLANTS AND TAPS
    pmos = [(item, x) for item, x in placed["p"] if isinstance(item, Island)]
    nmos = [(item, x) for item, x in placed["n"] if isinstance(item, Island)]
    p_left, p_right = pmos[0][1], max(x + item.size for item, x in pmos)
    n_left, n_right = nmos[0][1], max(x + item.size for item, x in nmos)
    rect(cell, "psdm", p_left - IMPLANT, P_TOP - P_HIGHEST - IMPLANT, p_right + IMPLANT, P_TOP + IMPLANT)
    rect(cell, "nsdm", n_left - IMPLANT, n_bottom - IMPLANT, n_right + IMPLANT, n_bottom + N_HIGHEST + IMPLANT)
    rect(cell, "nwell", 0, 0.2, width, P_TOP + 1.0)
    ports["dvdd"] = [rail(cell, "n", width, DVDD)]
    ports["vss"] = [rail(cell, "p", width, vss)]
    return cell, ports


if __name__ == "__main__":
    write_cell(draw_dacdrive)
