import gdstk

from capacitors import draw_capacitors
from devices import label_ports, rect, snap, via, write_top
from ota import draw_ota
from switches import draw_switches

# FLOORPLAN
# The DAC switches sit under the capacitor array and the OTA above it. Supplies come
# up two met2 trunks on the west side, and the summing node goes round the east side.
VSS_TRUNK = (1.0, 3.0)
AVDD_TRUNK = (4.0, 6.0)
ARRAY_X = 8.0
SWITCHES_X = ARRAY_X + 12.1     # plate_a of the switches right under that of the array
ARRAY_Y = 31.0
OTA_GAP = 5.0
OTA_X = ARRAY_X + 14.0          # out leaves the OTA west of the array's out pad
EAST_TRUNK = 2.0                # array edge to the summing-node trunk
TRUNK = 1.0

# The plate nets cross between the switches and the array on met2 tracks, met3 up and
# down. Nets on lower tracks leave the switches further right, so no two met3 legs meet.
TRACK = 0.6
TRACK_PITCH = 1.2
FIRST_TRACK = 23.0
TRACKS = ["sum", "pedestal_a", "bit_a0", "bit_a2", "bit_a1", "bit_a3"]


def shifted(ports, dx, dy):
    return {net: [(layer, snap(x0 + dx), snap(y0 + dy), snap(x1 + dx), snap(y1 + dy))
                  for layer, x0, y0, x1, y1 in pieces] for net, pieces in ports.items()}


def place(cell, child, x, y, ports):
    cell.add(gdstk.Reference(child, (x, y)))
    return shifted(ports, x, y)


def draw_integrator(library):
    cell = library.new_cell("integrator")
    ota_cell, ota_ports = draw_ota(library)
    array_cell, array_ports = draw_capacitors(library)
    switch_cell, switch_ports = draw_switches(library)

    (_, _), (_, array_height) = array_cell.bounding_box()
    (_, _), (array_width, _) = array_cell.bounding_box()
    ota_y = snap(ARRAY_Y + array_height + OTA_GAP)
    ota = place(cell, ota_cell, OTA_X, ota_y, ota_ports)
    array = place(cell, array_cell, ARRAY_X, ARRAY_Y, array_ports)
    switches = place(cell, switch_cell, SWITCHES_X, 0, switch_ports)
    pins = {}

    # PLATE NETS
    top = switches["plate_a"][0][4]
    _, x0, _, x1, _ = switches["plate_a"][0]
    rect(cell, "met3", x0, top, x1, ARRAY_Y)

    # plate_b joins the array on met4, over the summing-node leg
    _, x0, _, x1, _ = switches["plate_b"][0]
    _, bx0, by0, bx1, _ = array["plate_b"][0]
    via(cell, x0, top, x1, top + 1.5, "met3", "met4")
    rect(cell, "met4", x0, top, bx1, top + 1.5)
    rect(cell, "met4", bx0, top, bx1, by0)

    east = snap(ARRAY_X + array_width + EAST_TRUNK)
    for index, net in enumerate(TRACKS):
        y0 = snap(FIRST_TRACK + index * TRACK_PITCH - TRACK / 2)
        y1 = snap(y0 + TRACK)
        _, sx0, _, sx1, _ = switches[net][0]
        rect(cell, "met3", sx0, top, sx1, y1)
        via(cell, sx0, y0, sx1, y1, "met2", "met3")
        if net == "sum":
            rect(cell, "met2", sx0, y0, east + TRUNK, y1)
            via(cell, east, y0, east + TRUNK, y1, "met2", "met4")
            continue
        _, ax0, ay0, ax1, _ = array[net][0]
        rect(cell, "met2", min(sx0, ax0), y0, max(sx1, ax1), y1)
        via(cell, ax0, y0, ax1, y1, "met2", "met3")
        rect(cell, "met3", ax0, y0, ax1, ay0)

    # SUMMING NODE
    array_top = snap(ARRAY_Y + array_height)
    _, px0, _, px1, _ = array["pd"][0]
    rect(cell, "met4", east, FIRST_TRACK - TRACK / 2, east + TRUNK, array_top + 2.0)
    rect(cell, "met4", px0, array_top + 1.0, east + TRUNK, array_top + 2.0)
    rect(cell, "met4", px0, array_top, px1, array_top + 2.0)
    pins["pd"] = [("met4", east, array_top - 10.0, snap(east + TRUNK), array_top - 9.0)]

    # OTA OUTPUT
    _, ox0, oy0, ox1, oy1 = ota["out"][0]
    _, ax0, _, ax1, ay1 = array["out"][0]
    rect(cell, "met2", ox0, oy0, ax1, oy1)
    via(cell, ax0, oy0, ax1, oy1, "met2", "met3")
    rect(cell, "met3", ax0, ay1, ax1, oy1)
    pins["out"] = [("met3", ax0, snap(ay1 + 2.0), ax1, snap(ay1 + 3.0))]

    # OTA INPUTS AND BIASES
    for net in ("inp", "inn", "vbp", "vbpc", "vbn", "vbnc"):
        _, x0, y0, x1, y1 = ota[net][0]
        rect(cell, "met1", 0, y0, x1, y1)
        pins[net] = [("met1", 0, y0, 1.0, y1)]

    # SUPPLIES
    for net, (left, right) in (("vss", VSS_TRUNK), ("avdd", AVDD_TRUNK)):
        low, high = switches[net][0], ota[net][0]
        rect(cell, "met2", left, low[2], right, high[4])
        for _, x0, y0, x1, y1 in (low, high):
            rect(cell, "met1", left, y0, x0, y1)
            via(cell, left, y0, right, y1, "met1", "met2")
        pins[net] = [("met2", left, snap(low[4] + 5.0), right, snap(low[4] + 6.0))]

    _, x0, y0, x1, y1 = array["vss"][0]
    rect(cell, "met3", VSS_TRUNK[0], y0, x1, y1)
    via(cell, VSS_TRUNK[0], y0, VSS_TRUNK[1], y1, "met2", "met3")

    _, x0, y0, x1, y1 = switches["dvdd"][0]
    rect(cell, "met1", 0, y0, x0, y1)
    pins["dvdd"] = [("met1", 0, y0, 1.0, y1)]

    # CONTROLS
    for net in ("p1e", "p2e", "p1", "p1b", "p2", "p2b", "ah", "ahb", "al", "alb",
                "tq3", "tq2", "tq1", "tq0", "vref"):
        pins[net] = switches[net]

    return label_ports(cell, pins)


if __name__ == "__main__":
    write_top(draw_integrator)
