import argparse
import math
from pathlib import Path

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
}
TEXT = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# implant and threshold layer of each model
MODELS = {
    "nfet_01v8": ("nsdm", False),
    "pfet_01v8": ("psdm", False),
    "nfet_01v8_lvt": ("nsdm", True),
    "pfet_01v8_lvt": ("psdm", True),
}

# cut between two metals: size, spacing, inset from the pad edge
METALS = ["li1", "met1", "met2", "met3", "met4"]
CUTS = {
    "li1": ("mcon", 0.17, 0.19, 0.06),
    "met1": ("via", 0.15, 0.17, 0.085),
    "met2": ("via2", 0.2, 0.2, 0.085),
    "met3": ("via3", 0.2, 0.2, 0.09),
}

# DEVICE GEOMETRY
LICON = 0.17
ENDCAP = 0.13          # poly past the diffusion
BAR_GAP = 0.35         # diffusion to gate bar, so that fingers left off the bar clear it
BAR = 0.37             # gate bar height, licon centred
STRIP = 0.33           # met1 over each source or drain
IMPLANT = 0.125
LVTN = 0.18
TAP = 0.41


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    """Adds a rectangle on a named layer and returns it as (layer, x0, y0, x1, y1)."""
    x0, y0, x1, y1 = map(snap, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (layer, x0, y0, x1, y1)


def _places(low, high, size, space, inset):
    room = high - low - 2 * inset
    count = int(math.floor((room + space) / (size + space) + 1e-6))
    if count < 1:
        return []
    spare = room - count * size - (count - 1) * space
    start = snap(low + inset + math.floor(spare / 2 / GRID + 1e-6) * GRID)
    return [snap(start + index * (size + space)) for index in range(count)]


def cuts(cell, layer, x0, y0, x1, y1, size, space, inset_x, inset_y=None):
    """Fills a box with a centred array of square cuts and returns their count."""
    inset_y = inset_x if inset_y is None else inset_y
    columns = _places(x0, x1, size, space, inset_x)
    rows = _places(y0, y1, size, space, inset_y)
    for x in columns:
        for y in rows:
            rect(cell, layer, x, y, x + size, y + size)
    return len(columns) * len(rows)


def via(cell, x0, y0, x1, y1, low="met1", high="met2"):
    """Stacks cuts from one metal up to another over a box, with a pad of the box on every metal."""
    first, last = METALS.index(low), METALS.index(high)
    for metal in METALS[first:last + 1]:
        rect(cell, metal, x0, y0, x1, y1)
    for metal in METALS[first:last]:
        layer, size, space, inset = CUTS[metal]
        if not cuts(cell, layer, x0, y0, x1, y1, size, space, inset):
            raise ValueError(f"no {layer} fits in ({x0}, {y0}, {x1}, {y1})")
    return (high, snap(x0), snap(y0), snap(x1), snap(y1))


def label(cell, layer, text, x0, y0, x1, y1):
    """Marks a port: a pin shape over the metal and its name at the centre."""
    number, datatype = PIN[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))
    number, texttype = TEXT[layer]
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=texttype))
    return (layer, snap(x0), snap(y0), snap(x1), snap(y1))


def tap(cell, kind, x0, y, x1):
    """Draws a horizontal substrate ("p") or n-well ("n") tap strip from y up and returns its met1."""
    rect(cell, "tap", x0, y, x1, y + TAP)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 - IMPLANT, y - IMPLANT, x1 + IMPLANT, y + TAP + IMPLANT)
    cuts(cell, "licon", x0, y, x1, y + TAP, LICON, 0.17, 0.12)
    rect(cell, "li1", x0 + 0.04, y + 0.12, x1 - 0.04, y + 0.29)
    cuts(cell, "mcon", x0 + 0.04, y + 0.12, x1 - 0.04, y + 0.29, 0.17, 0.19, 0.06, 0)
    return rect(cell, "met1", x0 + 0.04, y + 0.04, x1 - 0.04, y + 0.37)


def rail(cell, kind, width, band):
    """A met1 supply rail across the cell over a substrate ("p") or n-well ("n") tap strip
    centred in the band (y0, y1), returned as a port piece."""
    y0, y1 = band
    tap(cell, kind, 0.3, (y0 + y1 - TAP) / 2, width - 0.3)
    return rect(cell, "met1", 0, y0, width, y1)


# GATE CONTACTS

def _gate_level(edge, side):
    """Bottom of the gate contact band beside a diffusion edge."""
    return edge + BAR_GAP if side == "top" else edge - BAR_GAP - BAR


def gate_bar(cell, spans, edge, side, metal=True, reach=()):
    """Joins poly fingers (x0, x1) in a bar beside the diffusion edge, contacted over each finger, and returns its met1.

    With metal=False the bar stops at li1, so that met1 strips can cross it, and its li1 is
    returned, widened to the x of reach.
    """
    y = _gate_level(edge, side)
    centres = [(x0 + x1) / 2 for x0, x1 in spans]
    for x0, x1 in spans:
        rect(cell, "poly", x0, edge, x1, y + BAR if side == "top" else y)
    left = min(min(x0 for x0, _ in spans), centres[0] - LICON / 2 - 0.08)
    right = max(max(x1 for _, x1 in spans), centres[-1] + LICON / 2 + 0.08)
    rect(cell, "poly", left, y, right, y + BAR)
    rect(cell, "npc", min(left, centres[0] - 0.185), y, max(right, centres[-1] + 0.185), y + BAR)
    for centre in centres:
        rect(cell, "licon", centre - LICON / 2, y + 0.1, centre + LICON / 2, y + 0.27)
        if metal:
            rect(cell, "mcon", centre - LICON / 2, y + 0.1, centre + LICON / 2, y + 0.27)
    if not metal:
        xs = centres + list(reach)
        return rect(cell, "li1", min(xs) - 0.165, y + 0.02, max(xs) + 0.165, y + 0.35)
    rect(cell, "li1", centres[0] - 0.165, y + 0.02, centres[-1] + 0.165, y + 0.35)
    return rect(cell, "met1", centres[0] - 0.165, y + 0.02, centres[-1] + 0.165, y + 0.35)


class Mos:
    """One diffusion island of vertical fingers, with every source and drain contacted up to met1.

    Columns are the source and drain regions from left to right, one more than the fingers.
    """

    def __init__(self, cell, model, x, y, width, length, fingers, sd=0.5):
        implant, low_vt = MODELS[model.removeprefix("sky130_fd_pr__")]
        self.cell, self.width, self.length = cell, width, length
        self.y0, self.y1 = snap(y), snap(y + width)
        self.columns, self.fingers = [], []
        cursor = x
        for index in range(fingers + 1):
            self.columns.append((snap(cursor), snap(cursor + sd)))
            cursor += sd
            if index < fingers:
                self.fingers.append((snap(cursor), snap(cursor + length)))
                cursor += length
        self.x0, self.x1 = snap(x), snap(cursor)

        rect(cell, "diff", self.x0, self.y0, self.x1, self.y1)
        rect(cell, implant, self.x0 - IMPLANT, self.y0 - IMPLANT, self.x1 + IMPLANT, self.y1 + IMPLANT)
        if low_vt:
            rect(cell, "lvtn", self.x0 - LVTN, self.y0 - LVTN, self.x1 + LVTN, self.y1 + LVTN)
        for x0, x1 in self.fingers:
            rect(cell, "poly", x0, self.y0 - ENDCAP, x1, self.y1 + ENDCAP)

        # SOURCE AND DRAIN CONTACTS
        self.lis, self.strips = [], []
        for x0, x1 in self.columns:
            centre = (x0 + x1) / 2
            rows = _places(self.y0, self.y1, LICON, 0.17, 0.1)
            for y in rows:
                rect(cell, "licon", centre - LICON / 2, y, centre + LICON / 2, y + LICON)
            bottom, top = rows[0] - 0.08, rows[-1] + LICON + 0.08
            self.lis.append(rect(cell, "li1", centre - LICON / 2, bottom, centre + LICON / 2, top))
            cuts(cell, "mcon", centre - LICON / 2, bottom, centre + LICON / 2, top, 0.17, 0.19, 0, 0.06)
            self.strips.append(rect(cell, "met1", centre - STRIP / 2, bottom, centre + STRIP / 2, top))

    def centre(self, column):
        return (self.columns[column][0] + self.columns[column][1]) / 2

    def bar(self, fingers=None, side="top"):
        """Contacts the given fingers (all by default) through one gate bar and returns its met1."""
        fingers = range(len(self.fingers)) if fingers is None else fingers
        return gate_bar(self.cell, [self.fingers[index] for index in fingers], self.y1 if side == "top" else self.y0, side)

    def tie(self, finger, column, side="top"):
        """Ties a finger's gate to a source or drain column in li1, for a dummy."""
        cell = self.cell
        edge = self.y1 if side == "top" else self.y0
        y = _gate_level(edge, side)
        x0, x1 = self.fingers[finger]
        centre = (x0 + x1) / 2
        head = max(self.length, 0.33) / 2
        rect(cell, "poly", x0, edge, x1, y + BAR if side == "top" else y)
        rect(cell, "poly", centre - head, y, centre + head, y + BAR)
        rect(cell, "npc", centre - 0.185, y, centre + 0.185, y + BAR)
        rect(cell, "licon", centre - LICON / 2, y + 0.1, centre + LICON / 2, y + 0.27)

        other = self.centre(column)
        rect(cell, "li1", min(centre, other) - 0.165, y + 0.02, max(centre, other) + 0.165, y + 0.35)
        _, _, bottom, _, top = self.lis[column]
        if side == "top":
            rect(cell, "li1", other - LICON / 2, top - 0.1, other + LICON / 2, y + 0.1)
        else:
            rect(cell, "li1", other - LICON / 2, y + 0.25, other + LICON / 2, bottom + 0.1)


def mos(cell, model, x, y, w, l, nf=1, gate="top", sd=0.5):
    """Draws a transistor of total width w in nf fingers with its gate contacted on one side, as (Mos, gate met1)."""
    device = Mos(cell, model, x, y, w / nf, l, nf, sd)
    return device, device.bar(side=gate)


def label_ports(cell, ports):
    """Labels every piece of every port of a cell, and returns the cell."""
    for name, pieces in ports.items():
        for layer, x0, y0, x1, y1 in pieces:
            label(cell, layer, name, x0, y0, x1, y1)
    return cell


def write_cell(draw):
    """Draws one cell whose script returns it with its ports, labels them and writes the
    library to --out (build/gds/NAME.gds by default)."""
    write_top(lambda library: label_ports(*draw(library)))


def write_top(draw):
    """Draws a cell that labels its own ports, with every cell below it, and writes the
    library to --out (build/gds/NAME.gds by default)."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--out")
    args = parser.parse_args()

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = draw(library)
    names = [each.name for each in library.cells]
    if len(names) != len(set(names)):
        raise ValueError(f"two cells share a name: {sorted(names)}")
    out = Path(args.out) if args.out else Path(__file__).resolve().parent.parent / "build" / "gds" / f"{cell.name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{cell.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, written to {out}")
