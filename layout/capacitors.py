from devices import rect, snap, write_cell

# MIM AND VIA3 RULES
PLATE = 0.14  # met3 around capm
VIA = 0.2
VIA_PITCH = 0.4
VIA_IN_CAPM = 0.14
VIA_OUT_CAPM = 0.3  # via3 beside a capm
VIA_IN_METAL = 0.15  # via3 inside a strap
VIA_IN_PAD = 0.065  # via3 inside a plate contact

# ARRAY GEOMETRY
# Magic flags any met3 within 1.34 um of a capm that does not touch it, even on the same net,
# so a wire that runs through a channel is centred and keeps 1.34 um to both sides.
UNIT = 9.85
CHANNEL = 3.2
CLEAR = 1.34
BAND = CHANNEL - 2 * CLEAR
PITCH = UNIT + CHANNEL
SIDE = 7
STRAP = 2.0
MARGIN = 2.5
PAD = 1.0
WIRE = 0.3  # met4 minimum width

# SIDE ROW
BASE = ("plate_a", 12.33)
LEFT = [("bit_a3", 8.93), ("bit_a1", 4.39)]  # outward from the base
RIGHT = [("bit_a2", 6.27), ("bit_a0", 3.06), ("pedestal_a", 2.3)]
ROW_GAP = 1.5
CUT_EDGE = 3.0  # top edge per via3 of a side-row square

# PLACEMENT
DAC_UNITS = [(2, 2), (3, 3), (4, 4)]
INNER_DUMMIES = [(1, 5), (5, 1)]

# TOP PLATE NETWORKS
# Channel crossings (column channel, row channel) and the units whose corners they reach,
# then the runs that join the crossings along the channels. The pd runs keep out of the
# channels beside the DAC units to avoid coupling pd to plate_a.
PD_JUNCTIONS = {
    (1, 1): [(1, 1), (2, 1), (1, 2)],
    (1, 3): [(1, 3), (2, 3), (1, 4), (2, 4)],
    (2, 4): [(3, 4), (2, 5), (3, 5)],
    (3, 5): [(4, 5)],
    (5, 4): [(5, 4), (5, 5)],
    (4, 2): [(5, 2), (4, 3), (5, 3)],
    (3, 1): [(3, 1), (4, 1), (3, 2), (4, 2)],
}
PD_RUNS = [[(1, 1), (0, 1), (0, 3), (1, 3), (1, 4), (2, 4), (2, 5)],
           [(2, 5), (5, 5), (5, 2), (4, 2), (4, 1), (3, 1)]]
DAC_JUNCTIONS = {(2, 2): [(2, 2), (3, 3)], (3, 3): [(4, 4)]}
DAC_RUNS = [[(2, 2), (2, 3), (3, 3)]]

X0 = MARGIN
Y0 = MARGIN + BASE[1] + 2 * CLEAR + BAND
SPAN = SIDE * PITCH - CHANNEL
AXIS = X0 + 3 * PITCH + UNIT / 2
WIDTH = SPAN + 2 * MARGIN
HEIGHT = Y0 + SPAN + MARGIN


# PRIMITIVES

def via3_array(cell, x0, y0, x1, y1):
    def fit(low, high):
        count = int((high - low - VIA) / VIA_PITCH + 1e-6) + 1
        start = snap(low + (high - low - (count - 1) * VIA_PITCH - VIA) / 2)
        return [start + index * VIA_PITCH for index in range(count)]

    for x in fit(x0, x1):
        for y in fit(y0, y1):
            rect(cell, "via3", x, y, x + VIA, y + VIA)


def span(count):
    return (count - 1) * VIA_PITCH + VIA


def mim(cell, x, y, size):
    """capm square with its lower-left corner at (x, y), on its met3 bottom plate."""
    rect(cell, "capm", x, y, x + size, y + size)
    rect(cell, "met3", x - PLATE, y - PLATE, x + size + PLATE, y + size + PLATE)


def contact(cell, vias, reach):
    """via3 array filling the box vias, under met4 that also spans the box reach."""
    x0, x1 = sorted(vias[0::2])
    y0, y1 = sorted(vias[1::2])
    via3_array(cell, x0, y0, x1, y1)
    rx0, rx1 = sorted(reach[0::2])
    ry0, ry1 = sorted(reach[1::2])
    rect(cell, "met4", min(x0 - VIA_IN_PAD, rx0), min(y0 - VIA_IN_PAD, ry0),
         max(x1 + VIA_IN_PAD, rx1), max(y1 + VIA_IN_PAD, ry1))


def port(cell, ports, net, layer, x0, y0, x1, y1):
    rect(cell, layer, x0, y0, x1, y1)
    ports.setdefault(net, []).append((layer, snap(x0), snap(y0), snap(x1), snap(y1)))


# ARRAY COORDINATES

def corner(i, j):
    return X0 + i * PITCH, Y0 + j * PITCH


def centre(i, j):
    x, y = corner(i, j)
    return x + UNIT / 2, y + UNIT / 2


def column_channel(k):
    return X0 + k * PITCH + UNIT + CHANNEL / 2


def crossing(k, m):
    return column_channel(k), Y0 + m * PITCH + UNIT + CHANNEL / 2


def roles():
    role = {}
    for i in range(SIDE):
        for j in range(SIDE):
            edge = i in (0, SIDE - 1) or j in (0, SIDE - 1)
            role[i, j] = "dummy" if edge else "int"
    for spot in DAC_UNITS:
        role[spot] = "dac"
    for spot in INNER_DUMMIES:
        role[spot] = "dummy"
    return role


def strap(cell, first, second, layers):
    """Plate-to-plate link across the channel between two neighbouring units."""
    (i, j), (k, _) = sorted((first, second))
    x, y = centre(i, j)
    if k == i + 1:
        box = (x + UNIT / 2, y - STRAP / 2, x + UNIT / 2 + CHANNEL, y + STRAP / 2)
    else:
        box = (x - STRAP / 2, y + UNIT / 2, x + STRAP / 2, y + UNIT / 2 + CHANNEL)
    for layer in layers:
        rect(cell, layer, *box)
    return box


def stub(cell, unit, side, layers):
    """Link from a unit's edge to the band in the channel east or west of it."""
    x, y = centre(*unit)
    reach = UNIT / 2 + CHANNEL / 2 - BAND / 2
    edge = UNIT / 2
    if side == "west":
        reach, edge = -reach, -edge
    for layer in layers:
        rect(cell, layer, x + edge, y - STRAP / 2, x + reach, y + STRAP / 2)


def corner_contact(cell, unit, junction):
    """2 x 2 via3 at the unit's corner next to the junction, with met4 out to the junction."""
    x, y = corner(*unit)
    cx, cy = crossing(*junction)
    ux, sx = (x + UNIT, -1) if cx > x + UNIT / 2 else (x, 1)
    uy, sy = (y + UNIT, -1) if cy > y + UNIT / 2 else (y, 1)
    depth = VIA_IN_CAPM + span(2)
    contact(cell, (ux + sx * VIA_IN_CAPM, uy + sy * VIA_IN_CAPM, ux + sx * depth, uy + sy * depth),
            (cx - BAND / 2, cy - BAND / 2, cx + BAND / 2, cy + BAND / 2))


def network(cell, junctions, runs):
    """Corner contacts of the units at each junction, and met4 runs from junction to junction."""
    for junction, units in junctions.items():
        for unit in units:
            corner_contact(cell, unit, junction)
    for run in runs:
        for start, end in zip(run, run[1:]):
            (x0, y0), (x1, y1) = sorted((crossing(*start), crossing(*end)))
            rect(cell, "met4", x0 - BAND / 2, y0 - BAND / 2, x1 + BAND / 2, y1 + BAND / 2)


def vertical_band(cell, k, y0, y1, layers):
    x = column_channel(k)
    for layer in layers:
        rect(cell, layer, x - BAND / 2, y0, x + BAND / 2, y1)


def draw_capacitors(library):
    cell = library.new_cell("caparray")
    ports = {}
    role = roles()
    both = ("met3", "met4")

    # UNITS
    # Met4 reaches into a working capm only as far as its via3, because Magic would count the met4
    # over the met3 inside the capm as wiring capacitance between the plates. Dummies stay covered.
    for i in range(SIDE):
        for j in range(SIDE):
            x, y = corner(i, j)
            mim(cell, x, y, UNIT)
            if role[i, j] == "dummy":
                inner = (x + VIA_IN_CAPM, y + VIA_IN_CAPM, x + UNIT - VIA_IN_CAPM, y + UNIT - VIA_IN_CAPM)
                contact(cell, inner, (x, y, x + UNIT, y + UNIT))

    # STRAPS
    # The plate exit breaks the dummy ring at the bottom, and each top exit removes one layer of it.
    # Integrating units on either side of the plate band are joined around it instead.
    # Straps between integrating units are met3 only, as the pd network joins their top plates.
    removed = {((2, 0), (3, 0)): both, ((2, 6), (3, 6)): ("met4",), ((4, 6), (5, 6)): ("met3",),
               ((2, 1), (3, 1)): both}
    for (i, j), kind in role.items():
        for neighbour in ((i + 1, j), (i, j + 1)):
            if role.get(neighbour) != kind or kind == "dac":
                continue
            gone = removed.get(((i, j), neighbour), ())
            wanted = both if kind == "dummy" else ("met3",)
            layers = [layer for layer in wanted if layer not in gone]
            if not layers:
                continue
            x0, y0, x1, y1 = strap(cell, (i, j), neighbour, layers)
            if kind == "dummy" and len(layers) == 2:
                if neighbour[0] > i:
                    via3_array(cell, x0 + VIA_OUT_CAPM, y0 + VIA_IN_METAL, x1 - VIA_OUT_CAPM, y1 - VIA_IN_METAL)
                else:
                    via3_array(cell, x0 + VIA_IN_METAL, y0 + VIA_OUT_CAPM, x1 - VIA_IN_METAL, y1 - VIA_OUT_CAPM)

    # PD NETWORK
    network(cell, PD_JUNCTIONS, PD_RUNS)

    # DAC UNITS
    # plate_b runs over the plate_a band up to the first junction, so their coupling only adds to Cdac.
    vertical_band(cell, 2, Y0 - CLEAR - BAND, centre(3, 3)[1] + STRAP / 2, ("met3",))
    vertical_band(cell, 2, Y0 - CLEAR - BAND, crossing(2, 2)[1], ("met4",))
    vertical_band(cell, 3, centre(3, 3)[1] - STRAP / 2, centre(4, 4)[1] + STRAP / 2, ("met3",))
    stub(cell, (2, 2), "east", ("met3",))
    stub(cell, (3, 3), "west", ("met3",))
    stub(cell, (3, 3), "east", ("met3",))
    stub(cell, (4, 4), "west", ("met3",))
    network(cell, DAC_JUNCTIONS, DAC_RUNS)

    # SIDE ROW
    row = MARGIN + BASE[1] / 2
    placed = [(BASE[0], AXIS - BASE[1] / 2, BASE[1])]
    for squares, direction in ((LEFT, -1), (RIGHT, 1)):
        edge = AXIS + direction * BASE[1] / 2
        for net, size in squares:
            x = edge + ROW_GAP if direction > 0 else edge - ROW_GAP - size
            placed.append((net, x, size))
            edge = x + size if direction > 0 else x
    for net, x, size in placed:
        mim(cell, x, row - size / 2, size)
        rect(cell, "met3", x + size / 2 - PAD / 2, PAD, x + size / 2 + PAD / 2, row - size / 2)
        port(cell, ports, net, "met3", x + size / 2 - PAD / 2, 0, x + size / 2 + PAD / 2, PAD)

    # PLATE_B BAR
    # It runs level with the jog, and a finger drops to a via3 row at the top of each square.
    jog = Y0 - CLEAR
    ends = []
    for _, x, size in placed:
        middle, top = x + size / 2, row + size / 2
        half = span(max(1, int(size / CUT_EDGE))) / 2
        contact(cell, (middle - half, top - VIA_IN_CAPM - VIA, middle + half, top - VIA_IN_CAPM),
                (middle, top, middle, jog - BAND))
        ends += [middle - half - VIA_IN_PAD, middle + half + VIA_IN_PAD]
    rect(cell, "met4", min(ends), jog - BAND, max(ends), jog)

    # PLATE_B PORT
    # A minimum-width wire in the middle of the gap keeps its coupling to bit_a2 small.
    gap = AXIS + BASE[1] / 2, AXIS + BASE[1] / 2 + ROW_GAP
    middle = sum(gap) / 2
    rect(cell, "met4", middle - WIRE / 2, PAD, middle + WIRE / 2, jog - BAND)
    port(cell, ports, "plate_b", "met4", gap[0], 0, gap[1], PAD)

    # PLATE EXIT
    # The jog keeps 1.34 um from both the base square and the ring, then drops into the base at its corner.
    base_top = MARGIN + BASE[1]
    base_left = AXIS - BASE[1] / 2
    rect(cell, "met3", column_channel(2) - BAND / 2, jog - BAND, base_left + STRAP, jog)
    rect(cell, "met3", base_left, base_top, base_left + STRAP, jog)

    # OTA EXITS
    # pd leaves from its top run near the axis, and out two channels away from it.
    exits = (("pd", "met4", 2, crossing(2, SIDE - 2)[1]), ("out", "met3", 4, centre(4, SIDE - 2)[1] + STRAP / 2))
    for net, layer, k, start in exits:
        vertical_band(cell, k, start, HEIGHT - PAD, (layer,))
        x = column_channel(k)
        port(cell, ports, net, layer, x - STRAP / 2, HEIGHT - PAD, x + STRAP / 2, HEIGHT)

    # DUMMY SUPPLY
    y = centre(0, 3)[1]
    rect(cell, "met3", PAD, y - STRAP / 2, X0, y + STRAP / 2)
    rect(cell, "met3", X0 + SPAN, y - STRAP / 2, WIDTH - PAD, y + STRAP / 2)
    port(cell, ports, "vss", "met3", 0, y - STRAP / 2, PAD, y + STRAP / 2)
    port(cell, ports, "vss", "met3", WIDTH - PAD, y - STRAP / 2, WIDTH, y + STRAP / 2)

    return cell, ports


if __name__ == "__main__":
    write_cell(draw_capacitors)
