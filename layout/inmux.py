from devices import BAR, BAR_GAP, IMPLANT, Mos, cuts, gate_bar, rail, rect, snap, write_cell

# FLOORPLAN
# PMOS on the dvdd rail at the south edge and NMOS under the vss rail, both with their gates
# toward a channel of met2 tracks between them, as in the DAC driver. The switch row closes the
# NMOS row at the east end: its gates drop into the channel, and its summing-node and
# photodiode columns rise over the vss rail to the analog pins on the north edge.
SD = 0.8               # source and drain columns, so that a riser clears the next gate contact
LENGTH = 0.15
BREAK = 0.4
HALF = 0.165           # half width of a riser
PORT_HALF = 0.25
SLOT = 1.3
SPACE = 0.14
STEP = 0.05
MARGIN = 0.6

DVDD = (0.0, 1.4)
P_HIGHEST = 0.84
P_TOP = DVDD[1] + 0.8 + P_HIGHEST
CHANNEL = P_TOP + BAR_GAP + BAR + 0.33
TRACK = 0.34
TRACK_PITCH = 0.62
TRACK_GAP = 0.3
DEPTH = 6              # nets in the longest chain of that order
RAIL = 1.4
PAD = DVDD[1] + 0.8
PIN = 0.4              # analog pin width, room for a via stack to met3

# SWITCH ROW
SWITCH_SD = 0.5        # narrow summing-node column, for the least junction on sum
SWITCH_WIDTH = 3.0
CHANNELS = 4

RAILS = {"p": "dvdd", "n": "vss"}
MODELS = {"p": "pfet_01v8", "n": "nfet_01v8"}


class Island:
    def __init__(self, side, width, nets, gates, length=LENGTH, internal=()):
        self.side, self.width, self.nets, self.gates, self.length = side, width, nets, gates, length
        self.internal = set(internal)
        self.size = len(nets) * SD + len(gates) * length

    def risers(self, x):
        found = []
        for index, net in enumerate(self.nets):
            if net != RAILS[self.side] and net not in self.internal:
                found.append((snap(x + index * (SD + self.length) + SD / 2), HALF, net))
        for index, net in enumerate(self.gates):
            found.append((snap(x + SD + index * (SD + self.length) + self.length / 2), HALF, net))
        return found


class Port:
    def __init__(self, side, net):
        self.side, self.net = side, net
        self.size = SLOT

    def risers(self, x):
        return [(snap(x + SLOT / 2), PORT_HALF, self.net)]


class SwitchRow:
    """One island of 3 um fingers: a dummy, then for each channel clamp, series, series, clamp
    around its own summing-node column, and a dummy."""

    side = "n"

    def __init__(self):
        self.nets, self.gates = ["vss", "vss"], ["vss"]
        for channel in range(CHANNELS):
            pd = f"pd{channel}"
            self.nets += [pd, "sum", pd, "vss"]
            self.gates += [f"clamp{channel}", f"series{channel}", f"series{channel}", f"clamp{channel}"]
        self.nets.append("vss")
        self.gates.append("vss")
        self.size = len(self.nets) * SWITCH_SD + len(self.gates) * LENGTH

    def column(self, x, index):
        return x + index * (SWITCH_SD + LENGTH) + SWITCH_SD / 2

    def finger(self, x, index):
        return x + SWITCH_SD + index * (SWITCH_SD + LENGTH) + LENGTH / 2

    def risers(self, x):
        found = []
        for channel in range(CHANNELS):
            first = 1 + 4 * channel
            found.append((snap(self.finger(x, first)), HALF, f"clamp{channel}"))
            found.append((snap(self.column(x, first + 2)), HALF, f"series{channel}"))
            found.append((snap(self.finger(x, first + 3)), HALF, f"clamp{channel}"))
        return found


# GATES

def inverter_pair(source, output, n_width, p_width, n_length=LENGTH, p_length=LENGTH, second=None):
    """One or two inverters in series sharing the rail column."""
    gates = [source] if second is None else [source, output]
    n_nets = [output, "vss"] + ([] if second is None else [second])
    p_nets = [output, "dvdd"] + ([] if second is None else [second])
    return ([Island("p", p_width, p_nets, gates, p_length)],
            [Island("n", n_width, n_nets, gates, n_length)])


def latch(bit):
    """Pass gate alone, then the inverter and the buffer on one path from sel_n to sel."""
    d, hold, q, q_n = f"ch{bit}", f"hold{bit}", f"sel{bit}", f"sel{bit}_n"
    return ([Port("p", d),
             Island("p", 0.84, [d, hold], ["retime_n"]),
             Island("p", 0.84, [q_n, "dvdd", q], [hold, q_n])],
            [Island("n", 0.84, [d, hold], ["retime"]),
             Island("n", 0.42, [q_n, "vss", q], [hold, q_n])])


def keepers():
    """The two keepers of a side share their rail column."""
    gates = ["sel1_n", "sel0_n"]
    return ([Island("p", 0.42, ["hold1", "dvdd", "hold0"], gates, 4.0)],
            [Island("n", 0.42, ["hold1", "vss", "hold0"], gates, 4.0)])


def channel(number, high, low):
    enable_n, enable, late_n = f"enable{number}_n", f"enable{number}", f"late{number}_n"
    series, clamp_n, clamp = f"series{number}", f"clamp{number}_n", f"clamp{number}"
    stacks = {f"decode_stack{number}", f"series_stack{number}", f"clamp_stack{number}"}
    return [
        ([Island("p", 0.42, [enable, "dvdd"], [enable_n], 0.75),
          Island("p", 0.42, ["dvdd", late_n], [enable], 3.0)],
         [Island("n", 0.42, [enable, "vss", clamp], [enable_n, clamp_n]),
          Island("n", 0.42, [late_n, "vss"], [enable])]),
        ([Island("p", 0.84, [series, f"series_stack{number}", "dvdd", enable_n, "dvdd", clamp_n, "dvdd", clamp],
                 [late_n, enable_n, high, low, enable_n, late_n, clamp_n], internal=stacks)],
         [Island("n", 0.42, [enable_n, f"decode_stack{number}", "vss", series, "vss", f"clamp_stack{number}", clamp_n],
                 [high, low, enable_n, late_n, late_n, enable_n], internal=stacks)]),
    ]


GROUPS = [
    ([Port("p", "clk")], []),
    inverter_pair("clk", "delay1", 0.42, 0.42, 8.0, 3.0, second="delay2"),
    inverter_pair("delay2", "retime_n", 0.42, 0.84, second="retime"),
    latch(1),
    keepers(),
    latch(0),
    *channel(0, "sel1_n", "sel0_n"),
    *channel(1, "sel1_n", "sel0"),
    *channel(2, "sel1", "sel0_n"),
    *channel(3, "sel1", "sel0"),
    ([], [SwitchRow()]),
]


# PLACEMENT
# A PMOS riser may share its x with an NMOS riser of another net when the PMOS net's track lies
# below the NMOS net's, since the first rises from the south and the second drops from the north.
# Each such pair adds that order, and an item slides east where the order would turn on itself
# or hold more than DEPTH nets one above another, which would deepen the channel.

class Order:
    def __init__(self):
        self.above = {}

    def below(self, low, high):
        """Whether low is already held under high."""
        seen, stack = set(), [low]
        while stack:
            net = stack.pop()
            if net == high:
                return True
            if net not in seen:
                seen.add(net)
                stack += self.above.get(net, [])
        return False

    def pairs(self, side, mine, others):
        found = []
        for centre, half, net in mine:
            for other, other_half, other_net in others:
                if net != other_net and abs(centre - other) < half + other_half + SPACE:
                    found.append((net, other_net) if side == "p" else (other_net, net))
        return found

    def depth(self):
        """Nets in the longest chain of the order."""
        memo = {}

        def reach(net):
            if net not in memo:
                memo[net] = 1 + max((reach(high) for high in self.above.get(net, [])), default=0)
            return memo[net]

        return max((reach(net) for net in list(self.above)), default=1)

    def fits(self, pairs):
        trial = Order()
        trial.above = {net: list(highs) for net, highs in self.above.items()}
        for low, high in pairs:
            if trial.below(high, low):
                return False
            trial.above.setdefault(low, []).append(high)
        return trial.depth() <= DEPTH

    def add(self, pairs):
        for low, high in pairs:
            self.above.setdefault(low, []).append(high)


def place(groups):
    """Packs each row from the west, sliding an item east until its risers can share the channel
    with those of the other row."""
    placed = {"p": [], "n": []}
    risers = {"p": [], "n": []}
    cursor = {"p": MARGIN, "n": MARGIN}
    order = Order()
    for group in groups:
        for items in group:
            for item in items:
                side = item.side
                other = "n" if side == "p" else "p"
                x = cursor[side]
                while not order.fits(order.pairs(side, item.risers(x), risers[other])):
                    x = snap(x + STEP)
                order.add(order.pairs(side, item.risers(x), risers[other]))
                placed[side].append((item, x))
                risers[side] += item.risers(x)
                cursor[side] = snap(x + item.size + BREAK)
    return placed, risers, order, max(cursor.values()) - BREAK + MARGIN


def tracks(risers, order):
    """Left-edge assignment from the south track up: a net takes the lowest track that is free
    over its span and lies above every net that must pass under it."""
    spans = {}
    for side in risers.values():
        for centre, half, net in side:
            x0, x1 = spans.get(net, (centre - half, centre + half))
            spans[net] = (min(x0, centre - half), max(x1, centre + half))
    under = {net: set() for net in spans}
    for low, highs in order.above.items():
        for high in highs:
            under[high].add(low)
    assigned, index = {}, 0
    while len(assigned) < len(spans):
        end = None
        for net, (x0, x1) in sorted(spans.items(), key=lambda item: item[1][0]):
            if net in assigned or (end is not None and end + TRACK_GAP > x0):
                continue
            if all(low in assigned and assigned[low] < index for low in under[net]):
                assigned[net] = index
                end = x1
        index += 1
    return spans, assigned, index


def via1(cell, x0, y0, x1, y1):
    cuts(cell, "via", x0, y0, x1, y1, 0.15, 0.17, 0.09, 0.085)


class Landings:
    """met1 risers from strips and gate pads to their tracks. A PMOS and an NMOS riser of one
    net may land side by side, so the landings of a net are merged before their vias are cut."""

    def __init__(self, cell):
        self.cell, self.found = cell, {}

    def riser(self, net, x0, x1, start, level):
        bottom, top = level[net], level[net] + TRACK
        rect(self.cell, "met1", x0, min(start, bottom), x1, max(start, top))
        self.found.setdefault((net, bottom), []).append((x0, x1))

    def finish(self):
        for (_, level), spans in self.found.items():
            merged = []
            for x0, x1 in sorted(spans):
                if merged and x0 < merged[-1][1] + 0.5:
                    merged[-1][1] = max(merged[-1][1], x1)
                else:
                    merged.append([x0, x1])
            for x0, x1 in merged:
                rect(self.cell, "met1", x0, level, x1, level + TRACK)
                via1(self.cell, x0, level, x1, level + TRACK)


# SWITCH ROW

def draw_switches(cell, landings, row, x, bottom, level, vss, height):
    """Draws the switch row from (x, bottom) and returns the pins of the analog side."""
    device = Mos(cell, "nfet_01v8", x, bottom, SWITCH_WIDTH, LENGTH, len(row.gates), SWITCH_SD)
    ports = {}

    # gates into the channel
    for number in range(CHANNELS):
        first = 1 + 4 * number
        for index in (first, first + 3):
            _, x0, _, x1, y1 = gate_bar(cell, [device.fingers[index]], device.y0, "bottom")
            landings.riser(f"clamp{number}", x0, x1, y1, level)
        _, _, _, _, y1 = gate_bar(cell, [device.fingers[first + 1], device.fingers[first + 2]], device.y0, "bottom")
        centre = device.centre(first + 2)
        landings.riser(f"series{number}", centre - HALF, centre + HALF, y1, level)
    device.tie(0, 0, "bottom")
    device.tie(len(row.gates) - 1, len(row.nets) - 1, "bottom")

    # vss columns to the rail
    for net, (_, x0, y0, x1, _) in zip(row.nets, device.strips):
        if net == "vss":
            rect(cell, "met1", x0, y0, x1, vss[0] + 0.3)

    # SUMMING NODE
    # Each channel's column rises alike over the rail to a met1 trunk, which meets the pin
    # at the middle of the row.
    trunk = (snap(vss[1] + 0.35), snap(vss[1] + 0.75))
    centres = []
    for number in range(CHANNELS):
        column = 3 + 4 * number
        _, x0, y0, x1, _ = device.strips[column]
        rect(cell, "met1", x0, y0, x1, vss[0] - 0.14)
        via1(cell, x0, vss[0] - 0.55, x1, vss[0] - 0.14)
        rect(cell, "met2", x0, vss[0] - 0.55, x1, trunk[1])
        via1(cell, x0, trunk[0], x1, trunk[1])
        centres.append(device.centre(column))
    rect(cell, "met1", centres[0] - HALF, trunk[0], centres[-1] + HALF, trunk[1])
    middle = device.centre(len(row.nets) // 2)
    via1(cell, middle - HALF, trunk[0], middle + HALF, trunk[1])
    rect(cell, "met1", middle - HALF, trunk[0], middle + HALF, trunk[1])
    rect(cell, "met2", middle - PIN / 2, trunk[0], middle + PIN / 2, height)
    ports["sum"] = [("met2", snap(middle - PIN / 2), snap(height - 1.0), snap(middle + PIN / 2), height)]

    # PHOTODIODES
    # The two columns of a channel join on met2 over the island. The outer column of each
    # half of the row carries the pin, so that the pins stand clear of the summing node's.
    middle_y = (device.y0 + device.y1) / 2
    for number in range(CHANNELS):
        west, east = 2 + 4 * number, 4 + 4 * number
        for column in (west, east):
            _, x0, _, x1, _ = device.strips[column]
            via1(cell, x0, middle_y - 0.2, x1, middle_y + 0.2)
        rect(cell, "met2", device.strips[west][1], middle_y - 0.2, device.strips[east][3], middle_y + 0.2)
        centre = device.centre(west if number < CHANNELS / 2 else east)
        rect(cell, "met2", centre - PIN / 2, middle_y - 0.2, centre + PIN / 2, height)
        ports[f"pd{number}"] = [("met2", snap(centre - PIN / 2), snap(height - 1.0), snap(centre + PIN / 2), height)]
    return device, ports


# CELL

def draw_inmux(library):
    cell = library.new_cell("inmux")
    ports = {}
    placed, risers, order, width = place(GROUPS)
    width = snap(width)
    spans, assigned, count = tracks(risers, order)
    level = {net: snap(CHANNEL + index * TRACK_PITCH) for net, index in assigned.items()}
    n_bottom = snap(CHANNEL + (count - 1) * TRACK_PITCH + TRACK + 0.33 + BAR_GAP + BAR)
    vss = (snap(n_bottom + SWITCH_WIDTH + 0.9), snap(n_bottom + SWITCH_WIDTH + 0.9 + RAIL))
    height = snap(vss[1] + 2.2)

    # TRACKS
    for net, (x0, x1) in spans.items():
        rect(cell, "met2", x0, level[net], x1, level[net] + TRACK)

    # ISLANDS
    landings = Landings(cell)
    devices = {"p": [], "n": []}
    for side, items in placed.items():
        for item, x in items:
            if isinstance(item, Port):
                continue
            if isinstance(item, SwitchRow):
                device, analog = draw_switches(cell, landings, item, x, n_bottom, level, vss, height)
                devices[side].append(device)
                ports.update(analog)
                continue
            y = P_TOP - item.width if side == "p" else n_bottom
            device = Mos(cell, MODELS[side], x, y, item.width, item.length, len(item.gates), SD)
            devices[side].append(device)
            toward = "top" if side == "p" else "bottom"
            bars = [gate_bar(cell, [finger], device.y1 if side == "p" else device.y0, toward)
                    for finger in device.fingers]
            for net, (_, x0, y0, x1, y1) in zip(item.nets, device.strips):
                if net == RAILS[side]:
                    if side == "p":
                        rect(cell, "met1", x0, DVDD[1] - 0.3, x1, y1)
                    else:
                        rect(cell, "met1", x0, y0, x1, vss[0] + 0.3)
                elif net not in item.internal:
                    landings.riser(net, x0, x1, y1 if side == "p" else y0, level)
            for net, (_, x0, y0, x1, y1) in zip(item.gates, bars):
                centre = (x0 + x1) / 2
                landings.riser(net, centre - HALF, centre + HALF, y0 if side == "p" else y1, level)

    # PORTS
    for item, x in placed["p"]:
        if not isinstance(item, Port):
            continue
        centre = x + SLOT / 2
        x0, x1 = snap(centre - PORT_HALF), snap(centre + PORT_HALF)
        landings.riser(item.net, x0, x1, PAD - 0.5, level)
        via1(cell, x0, PAD - 0.5, x1, PAD)
        ports[item.net] = [rect(cell, "met2", x0, 0, x1, PAD)]

    landings.finish()

    # WELLS, IMPLANTS AND TAPS
    pmos, nmos = devices["p"], devices["n"]
    rect(cell, "psdm", min(d.x0 for d in pmos) - IMPLANT, P_TOP - P_HIGHEST - IMPLANT,
         max(d.x1 for d in pmos) + IMPLANT, P_TOP + IMPLANT)
    rect(cell, "nsdm", min(d.x0 for d in nmos) - IMPLANT, n_bottom - IMPLANT,
         max(d.x1 for d in nmos) + IMPLANT, n_bottom + SWITCH_WIDTH + IMPLANT)
    rect(cell, "nwell", 0, 0.2, width, P_TOP + 1.0)
    ports["dvdd"] = [rail(cell, "n", width, DVDD)]
    ports["vss"] = [rail(cell, "p", width, vss)]
    return cell, ports


if __name__ == "__main__":
    write_cell(draw_inmux)
