import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "vmps_steer.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met4": (71, 5)}

# SHEET AND VIA RESISTANCES
# Typical values of the kit's Magic extraction, ohm per square and ohm per cut.
SHEET = {"li": 12.8, "met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047, "met5": 0.029}
CUT = {"mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}

# UNIT GEOMETRY
GATE_L = 0.25
STRIP = 0.55
PITCH = STRIP + GATE_L
UNIT_W = 2.0
UNIT = 4 * PITCH

# TRACKS ABOVE THE UNITS
FEED_Y = [5.2 + 2.6 * k for k in range(4)]  # bottom edges, 1.2 um wide and 1.4 um apart against coupling
FEED_W = 1.2
ROW_Y = [15.0 + 3.2 * k for k in range(4)]  # met5 jumpers of the centre tap
ROW_W = 1.6
GATE_LINE = 0.34
GATE_PITCH = 0.7
G_LINE_Y = [14.9 + GATE_PITCH * k for k in range(20)]  # centres
TOP_ROW = 29.2

# OUTPUT BUSES
# In each half one output runs on met4 over the units and the other on met3 under them,
# and the two trade places at the centre, so that out_p and out_n see the same wiring.
# Each half bus carries up to 2 mA and each pin column 4 mA. At 2.5 and 2.7 mA/um they
# keep a factor of 2.5 from the kit's 6.8 mA/um for met3 and met4 (Tj 90 C), and the via3
# landings keep a factor of 2 with nine cuts for 2 mA and sixteen for 4 mA (0.48 mA a cut).
OVER = ("out_p", "out_n")  # over the units, left half and right half
OVER_Y = (0.6, 1.4)
UNDER_Y = (-1.8, -1.0)
PIN_W = 1.5
DROP = 2.4  # under bus to the met3 link of the first output
# The out strips keep mcons only where their stack lands, so that little met1 runs beside
# the feed strips. The li adds about 15 ohm to each drain, which moves no weight.
OVER_MCONS = (0.9, 1.1)
UNDER_MCONS = (0.0, 0.7)

# TRACKS BELOW THE UNITS
TAP_Y = -3.5
GB_CONTACT_Y = -2.4  # gb gates reach their met1 on poly, below the under bus
GB_LINE_Y = [-7.2 - GATE_PITCH * k for k in range(20)]
BOTTOM_ROW = -21.4

LEFT_FEEDS = ["xi_p", "xi_n", "xq_p", "xq_n"]
RIGHT_FEEDS = ["xq_p", "xq_n", "xi_p", "xi_n"]
COLUMN_W = 1.2
TRACK = 1 / (1 / SHEET["met2"] + 1 / SHEET["met3"] + 1 / SHEET["met4"]) / FEED_W  # ohm per um
COLUMN_PITCH = 1.8
DUMMY_GAP = 0.4
CENTRE_GAP = 15.0


def sequence():
    left, right = [], []
    for segment in range(9, 2, -1):
        left += [("i", segment), ("q", segment)] * 2
    left += [("i", 0), ("q", 0), ("i", 1)]
    right += [("q", 1), ("i", 2), ("q", 2)]
    for segment in range(3, 10):
        right += [("i", segment), ("q", segment)] * 2
    return left, right


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("vmps_steer")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.label_index = {name: self.layout.layer(*spec) for name, spec in LABELS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        grid = lambda value: round(value / 0.005) * 5
        box = db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
        self.top.shapes(self.index[layer]).insert(box)

    def square(self, layer, cx, cy, size):
        self.rect(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def cuts(self, layer, cx, cy, size, space, nx, ny):
        step = size + space
        for i in range(nx):
            for j in range(ny):
                self.square(layer, cx + (i - (nx - 1) / 2) * step, cy + (j - (ny - 1) / 2) * step, size)

    def label(self, layer, text, x, y):
        self.top.shapes(self.label_index[layer]).insert(
            db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# DEVICES
def strip_contacts(d, cx, y1, y2, reach=None):
    """Contacts along a strip, with mcons only between the bounds of reach if given."""
    count = int((y2 - y1 - 0.12 + 0.19) // 0.36)
    start = (y1 + y2) / 2 - (count - 1) * 0.18
    for k in range(count):
        y = start + 0.36 * k
        d.square("licon", cx, y, 0.17)
        if reach is None or reach[0] <= y <= reach[1]:
            d.square("mcon", cx, y, 0.17)
    d.rect("li", cx - 0.125, start - 0.165, cx + 0.125, start + 0.36 * (count - 1) + 0.165)


def poly_contact(d, cx, cy):
    d.square("licon", cx, cy, 0.17)
    d.rect("npc", cx - 0.185, cy - 0.185, cx + 0.185, cy + 0.185)
    d.rect("li", cx - 0.125, cy - 0.165, cx + 0.125, cy + 0.165)
    d.square("mcon", cx, cy, 0.17)


def unit_row(d, x0, count, side=None):
    """Units of one half side by side on one diffusion; returns the strip centres and the right edge."""
    right = x0 + count * UNIT + STRIP
    d.rect("diff", x0, 0, right, UNIT_W)
    strips = [x0 + k * PITCH + STRIP / 2 for k in range(4 * count + 1)]
    for k, cx in enumerate(strips):
        reach = None
        if side is not None and k % 2 == 0:
            net = "out_p" if k % 4 == 0 else "out_n"
            reach = OVER_MCONS if net == OVER[side] else UNDER_MCONS
        strip_contacts(d, cx, 0, UNIT_W, reach)
    for unit in range(count):
        ux = x0 + unit * UNIT
        for gate in range(4):
            gx = ux + gate * PITCH + STRIP
            if gate % 2 == 0:
                d.rect("poly", gx, -0.13, gx + GATE_L, 2.72)
            else:
                d.rect("poly", gx, -0.72, gx + GATE_L, UNIT_W + 0.13)
        d.rect("poly", ux + STRIP, 2.35, ux + 2 * PITCH + STRIP + GATE_L, 2.72)
        d.rect("poly", ux + PITCH + STRIP, -0.72, ux + 3 * PITCH + STRIP + GATE_L, -0.35)
        poly_contact(d, strips[4 * unit + 2], 2.535)
        if side is None:
            poly_contact(d, strips[4 * unit + 3], -0.535)
        else:
            cx = strips[4 * unit + 3]
            d.rect("poly", cx - 0.185, GB_CONTACT_Y - 0.185, cx + 0.185, -0.35)
            poly_contact(d, cx, GB_CONTACT_Y)
    return strips, right


def dummy(d, x0):
    """A unit with every terminal on vss, so that LVS drops it."""
    unit_row(d, x0, 1)
    d.rect("met1", x0, -0.72, x0 + UNIT + STRIP, 2.72)


def ptap(d, x0, width=0.6):
    d.rect("tap", x0, 0, x0 + width, UNIT_W)
    d.rect("psdm", x0 - 0.13, -0.13, x0 + width + 0.13, UNIT_W + 0.13)
    strip_contacts(d, x0 + width / 2, 0, UNIT_W)


def stack(d, cx, cy, top):
    """Vias from a met1 strip up to a bus on met3 or met4."""
    d.cuts("via1", cx, cy, 0.15, 0.17, 1, 2)
    d.rect("met2", cx - 0.145, cy - 0.4, cx + 0.145, cy + 0.4)
    d.cuts("via2", cx, cy, 0.2, 0.2, 1, 2)
    d.rect("met3", cx - 0.2, cy - 0.4, cx + 0.2, cy + 0.4)
    if top == "met4":
        d.cuts("via3", cx, cy, 0.2, 0.2, 1, 2)


def strip_ohm(mcons):
    """li and mcon resistance of an out strip with mcons between the bounds of mcons.

    The drain current enters the li evenly along the strip, so a branch that carries the
    share f of it over a length l adds f^2 r l / 3.
    """
    ys = [0.28 + 0.36 * k for k in range(5) if mcons[0] <= 0.28 + 0.36 * k <= mcons[1]]
    per_um = SHEET["li"] / 0.25
    return sum((length / 1.77) ** 2 * per_um * length / 3
               for length in (ys[0] - 0.115, 1.885 - ys[-1])) + CUT["mcon"] / len(ys)


def driver(d, gate_x, base, sign, net_in, net_out_y):
    """Segment inverter: nfet 0.42/0.15 near the array, pfet 1/0.15 in the nwell beyond."""
    y = lambda offset: base + sign * offset
    g = gate_x
    d.rect("diff", g - 0.625, y(1.3), g + 0.625, y(1.72))
    d.rect("diff", g - 0.625, y(2.7), g + 0.625, y(3.7))
    d.rect("poly", g - 0.075, y(1.17), g + 0.075, y(3.83))
    d.rect("poly", g - 0.55, y(2.0), g + 0.075, y(2.37))
    for side in (-0.35, 0.35):
        d.square("licon", g + side, y(1.51), 0.17)
        d.rect("li", g + side - 0.125, y(1.345), g + side + 0.125, y(1.675))
        d.cuts("licon", g + side, y(3.2), 0.17, 0.19, 1, 2)
    d.rect("li", g - 0.475, y(2.855), g - 0.225, y(4.55))
    d.rect("li", g + 0.225, y(1.345), g + 0.475, y(3.545))

    # input
    d.square("licon", g - 0.3, y(2.185), 0.17)
    d.rect("npc", g - 0.55, y(2.0), g - 0.05, y(2.37))
    d.rect("li", g - 0.425, y(2.02), g - 0.175, y(2.35))
    d.square("mcon", g - 0.3, y(2.185), 0.17)
    d.rect("met1", g - 0.445, y(2.0), g - 0.155, y(2.37))
    d.label("met1", net_in, g - 0.3, y(2.185))

    # source to vss rail
    d.square("mcon", g - 0.35, y(1.51), 0.17)
    d.rect("met1", g - 0.495, y(0.2), g - 0.205, y(1.675))
    d.cuts("via1", g - 0.35, y(0.4), 0.15, 0.17, 1, 1)

    # output down to its gate line
    d.square("mcon", g + 0.35, y(1.51), 0.17)
    d.rect("met1", g + 0.205, net_out_y - sign * 0.175, g + 0.495, y(1.675))
    d.square("via1", g + 0.35, net_out_y, 0.15)

    # substrate tap under the source
    d.rect("tap", g - 0.6, y(0.2), g - 0.1, y(0.7))
    d.rect("psdm", g - 0.725, y(0.075), g + 0.025, y(0.825))
    d.square("licon", g - 0.35, y(0.45), 0.17)
    d.rect("li", g - 0.475, y(0.285), g - 0.225, y(1.345))

    # well tap to vsteer rail
    d.rect("tap", g - 0.6, y(4.1), g - 0.1, y(4.6))
    d.square("licon", g - 0.35, y(4.35), 0.17)
    d.square("mcon", g - 0.35, y(4.35), 0.17)
    d.rect("met1", g - 0.495, y(4.1), g - 0.205, y(5.5))
    d.square("via1", g - 0.35, y(5.3), 0.15)


def driver_row(d, base, sign, x1, x2):
    y = lambda offset: base + sign * offset
    d.rect("met2", x1, y(0), x2, y(0.8))
    d.rect("met2", x1, y(4.9), x2, y(5.7))


def write_feeds(path, landings, taps, x_centre):
    """Copy of the schematic with each feed as the drawn resistor ladder.

    Extraction is capacitance only, so this copy is how the feeds' resistance gets simulated.
    """
    schematic = (ROOT / "cells" / "vmps_steer.spice").read_text().splitlines()
    node = {}
    resistors = []
    for net, ends in taps.items():
        for side, (x_tap, r_tap, per_um, landing) in zip("lr", ends):
            points = sorted((entry for entry in landings
                             if entry[0] == net and (entry[1] < x_centre) == (side == "l")),
                            key=lambda entry: abs(entry[1] - x_tap))
            resistors.append((f"{net}_{side}0", net, r_tap))
            previous, x_previous = f"{net}_{side}0", x_tap
            for k, (_, x, devices) in enumerate(points, start=1):
                track = f"{net}_{side}{k}"
                resistors.append((track, previous, per_um * abs(x - x_previous)))
                resistors.append((track + "_s", track, landing))
                for device in devices:
                    node[device, net] = track + "_s"
                previous, x_previous = track, x
    lines = []
    for line in schematic:
        fields = line.split()
        if fields and fields[0][:1] == "X" and len(fields) > 4:
            for position in (1, 3):
                fields[position] = node.get((fields[0], fields[position]), fields[position])
            line = " ".join(fields)
        if line == ".ends":
            lines.append("* FEED LADDERS FROM THE DRAWN WIDTHS AND VIAS")
            lines += [f"RF{k} {a} {b} {max(value, 1e-3):.4g}" for k, (a, b, value) in enumerate(resistors)]
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path} with {len(resistors)} feed resistors")


def main():
    d = Drawing()
    left, right = sequence()
    half = len(left)
    half_w = half * UNIT + STRIP

    # PLACEMENT
    x_vsteer = 0.0
    x_vss = x_vsteer + 1.4
    x_tap_left = x_vss + 1.3
    x_dummy_left = x_tap_left + 0.6 + 0.5
    x_left = x_dummy_left + UNIT + STRIP + DUMMY_GAP
    x_gap = x_left + half_w
    x_right = x_gap + CENTRE_GAP
    x_centre = (x_gap + x_right) / 2
    x_end = x_right + half_w
    x_dummy_right = x_end + DUMMY_GAP
    x_tap_right = x_dummy_right + UNIT + STRIP + 0.5
    x_vss_right = x_tap_right + 0.6 + 0.5
    x_vsteer_right = x_vss_right + 1.3
    width = x_vsteer_right + 0.8

    strips_left, _ = unit_row(d, x_left, half, 0)
    strips_right, _ = unit_row(d, x_right, half, 1)
    d.rect("nsdm", x_dummy_left - 0.125, -0.125, x_gap + DUMMY_GAP + UNIT + STRIP + 0.125, UNIT_W + 0.125)
    d.rect("nsdm", x_right - DUMMY_GAP - UNIT - STRIP - 0.125, -0.125, x_dummy_right + UNIT + STRIP + 0.125,
           UNIT_W + 0.125)

    # DUMMIES AND SUBSTRATE TAPS
    for x in (x_dummy_left, x_gap + DUMMY_GAP, x_right - DUMMY_GAP - UNIT - STRIP, x_dummy_right):
        dummy(d, x)
    x_tap_centre = x_centre - 0.3
    for x in (x_tap_left, x_tap_centre, x_tap_right):
        ptap(d, x)
    # A tap row under the gb bars keeps every unit within the latch-up distance of a
    # substrate tap; it reaches vss through the plates at both ends and in the centre.
    d.rect("tap", x_tap_left, TAP_Y - 0.225, x_tap_right + 0.6, TAP_Y + 0.225)
    d.rect("psdm", x_tap_left - 0.13, TAP_Y - 0.355, x_tap_right + 0.73, TAP_Y + 0.355)
    d.rect("li", x_tap_left, TAP_Y - 0.175, x_tap_right + 0.6, TAP_Y + 0.175)
    x = x_tap_left + 0.3
    while x < x_tap_right + 0.3:
        d.square("licon", x, TAP_Y, 0.17)
        x += 4.0
    plates = ((x_vss, x_dummy_left + 0.2), (x_dummy_right + UNIT, x_vss_right + 0.8),
              (x_gap + DUMMY_GAP, x_right - DUMMY_GAP))
    for x1, x2 in plates:
        d.rect("met1", x1, TAP_Y - 0.225, x2, 2.72)
        x = max(x1, x_tap_left) + 0.3
        while x < min(x2, x_tap_right + 0.6) - 0.3:
            d.square("mcon", x, TAP_Y, 0.17)
            x += 0.5

    # UNIT CONNECTIONS
    feeds = {name: [] for name in LEFT_FEEDS}
    outs = {"out_p": [], "out_n": []}
    gate_taps = {}
    landings = []  # (net, x, schematic devices on that strip)
    count = {}
    for side, (units, strips, tracks) in enumerate(((left, strips_left, LEFT_FEEDS),
                                                    (right, strips_right, RIGHT_FEEDS))):
        names = []
        for position, (path, segment) in enumerate(units):
            s = strips[4 * position: 4 * position + 5]
            index = count[path, segment] = count.get((path, segment), -1) + 1
            stem = f"X{path.upper()}{segment}U{index}"
            names.append(stem)
            for cx, net, devices in ((s[1], f"x{path}_p", ("PP", "PN")), (s[3], f"x{path}_n", ("NN", "NP"))):
                y0 = FEED_Y[tracks.index(net)]
                d.rect("met1", cx - 0.145, 0.115, cx + 0.145, y0 + FEED_W)
                d.cuts("via1", cx, y0 + FEED_W / 2, 0.15, 0.17, 1, 2)
                feeds[net].append(cx)
                landings.append((net, cx, [stem + device for device in devices]))
            gate_taps.setdefault(f"{path}_g{segment}", []).append(s[2])
            gate_taps.setdefault(f"{path}_gb{segment}", []).append(s[3])
        for k, cx in enumerate(strips):
            if k % 2:
                continue
            net = "out_p" if k % 4 == 0 else "out_n"
            if net == OVER[side]:
                y = sum(OVER_Y) / 2
                d.rect("met1", cx - 0.145, min(OVER_MCONS[0] - 0.145, y - 0.32),
                       cx + 0.145, max(OVER_MCONS[1] + 0.145, y + 0.32))
                stack(d, cx, y, "met4")
            else:
                y = sum(UNDER_Y) / 2
                d.rect("met1", cx - 0.145, y - 0.4, cx + 0.145, UNDER_MCONS[1] + 0.145)
                stack(d, cx, y, "met3")
            outs[net].append(cx)
            unit = k // 4
            if net == "out_n":
                devices = [names[unit] + "PN", names[unit] + "NN"]
            else:
                devices = [names[unit - 1] + "NP"] if unit > 0 else []
                devices += [names[unit] + "PP"] if unit < len(names) else []
            landings.append((net, cx, devices))

    # GATE LINES AND SEGMENT DRIVERS
    order = [f"{path}_g{segment}" for segment in range(10) for path in ("i", "q")]
    top_slots = [strips_left[4 * k] for k in range(half - 10, half)] + [strips_right[4 * k] for k in range(10)]
    bottom_slots = [strips_left[4 * k + 1] for k in range(half - 10, half)] + \
                   [strips_right[4 * k + 1] for k in range(10)]
    driver_row(d, TOP_ROW, 1, x_vsteer, width)
    driver_row(d, BOTTOM_ROW, -1, x_vsteer, width)
    d.rect("nwell", x_vsteer, TOP_ROW + 2.52, width, TOP_ROW + 4.85)
    d.rect("nwell", x_vsteer, BOTTOM_ROW - 4.85, width, BOTTOM_ROW - 2.52)
    for base, sign in ((TOP_ROW, 1), (BOTTOM_ROW, -1)):
        x1, x2 = min(top_slots + bottom_slots) - 1.2, max(top_slots + bottom_slots) + 1.2
        d.rect("nsdm", x1, base + sign * 1.175, x2, base + sign * 1.845)
        d.rect("psdm", x1, base + sign * 2.575, x2, base + sign * 3.9)
        d.rect("nsdm", x1, base + sign * 3.9, x2, base + sign * 4.725)
    for rank, name in enumerate(order):
        path, segment = name.split("_g")
        for line_y, slot, sign, base, gate_net, logic in (
                (G_LINE_Y[rank], top_slots[rank], 1, TOP_ROW, name, f"{path}_sb{segment}"),
                (GB_LINE_Y[rank], bottom_slots[rank], -1, BOTTOM_ROW, f"{path}_gb{segment}", f"{path}_s{segment}")):
            taps = gate_taps[gate_net]
            x1, x2 = min(taps + [slot]) - 0.3, max(taps + [slot]) + 0.3
            d.rect("met2", x1, line_y - GATE_LINE / 2, x2, line_y + GATE_LINE / 2)
            for cx in taps:
                if sign > 0:
                    d.rect("met1", cx - 0.145, 2.37, cx + 0.145, line_y + 0.175)
                else:
                    d.rect("met1", cx - 0.145, line_y - 0.175, cx + 0.145, GB_CONTACT_Y + 0.165)
                d.square("via1", cx, line_y, 0.15)
            driver(d, slot - 0.35, base, sign, logic, line_y)

    # SUPPLY STRAPS
    for x in (x_vss, x_vss_right):
        d.rect("met1", x, BOTTOM_ROW - 0.8, x + 0.8, TOP_ROW + 0.8)
        for y in (TOP_ROW + 0.4, BOTTOM_ROW - 0.4):
            d.cuts("via1", x + 0.4, y, 0.15, 0.17, 2, 2)
    for x in (x_vsteer, x_vsteer_right):
        d.rect("met1", x, BOTTOM_ROW - 5.7, x + 0.8, TOP_ROW + 5.7)
        for y in (TOP_ROW + 5.3, BOTTOM_ROW - 5.3):
            d.cuts("via1", x + 0.4, y, 0.15, 0.17, 2, 2)
    d.rect("met1", x_centre - 0.3, BOTTOM_ROW - 0.8, x_centre + 0.3, -0.5)
    d.cuts("via1", x_centre, BOTTOM_ROW - 0.4, 0.15, 0.17, 1, 2)
    d.label("met2", "vss", x_vss + 0.4, TOP_ROW + 0.4)
    d.label("met2", "vsteer", x_vsteer + 0.4, TOP_ROW + 5.3)

    # FEEDS AND CENTRE TAP
    # Each track is met2, met3 and met4 on one footprint, strapped between the units.
    # In the gap, a track on a higher row ends (left) or starts (right) further out than
    # the one below it, so the met4 columns rise past it; met5 rows carry each feed
    # from its left-hand track to its right-hand one.
    first = x_centre - 3.5 * COLUMN_PITCH
    column_a = {net: first + (3 - LEFT_FEEDS.index(net)) * COLUMN_PITCH for net in LEFT_FEEDS}
    column_b = {net: first + (4 + RIGHT_FEEDS.index(net)) * COLUMN_PITCH for net in LEFT_FEEDS}
    boundaries = strips_left[::4] + strips_right[::4]
    top_edge = TOP_ROW + 5.7
    resistance = {}
    taps = {}
    for k, net in enumerate(LEFT_FEEDS):
        a, b = column_a[net], column_b[net]
        row = ROW_Y[k]
        y_left = FEED_Y[LEFT_FEEDS.index(net)]
        y_right = FEED_Y[RIGHT_FEEDS.index(net)]
        taps_left = [x for x in feeds[net] if x < x_centre]
        taps_right = [x for x in feeds[net] if x > x_centre]
        for x1, x2, y, end in ((min(taps_left) - 0.6, a + COLUMN_W / 2, y_left, a),
                               (b - COLUMN_W / 2, max(taps_right) + 0.6, y_right, b)):
            for layer in ("met2", "met3", "met4"):
                d.rect(layer, x1, y, x2, y + FEED_W)
            for x in [end] + [x for x in boundaries if x1 + 0.5 < x < x2 - 0.5]:
                d.cuts("via2", x, y + FEED_W / 2, 0.2, 0.2, 1, 2)
                d.cuts("via3", x, y + FEED_W / 2, 0.2, 0.2, 1, 2)
        d.rect("met5", a - 0.8, row, b + 0.8, row + ROW_W)
        d.square("via4", a, row + ROW_W / 2, 0.8)
        d.square("via4", b, row + ROW_W / 2, 0.8)
        d.rect("met4", a - COLUMN_W / 2, y_left, a + COLUMN_W / 2, top_edge)
        d.rect("met4", b - COLUMN_W / 2, y_right, b + COLUMN_W / 2, row + ROW_W)
        d.label("met4", net, a, top_edge - 0.6)

        column = SHEET["met4"] / COLUMN_W
        landing = CUT["via1"] / 2
        tap_left = column * (row + ROW_W / 2 - y_left - FEED_W / 2)
        tap_right = (2 * CUT["via4"] + SHEET["met5"] * (b - a) / ROW_W
                     + column * (row + ROW_W / 2 - y_right - FEED_W / 2))
        resistance[net] = (tap_left + TRACK * (a - min(taps_left)) + landing,
                           tap_right + TRACK * (max(taps_right) - b) + landing)
        taps[net] = ((a, tap_left, TRACK, landing), (b, tap_right, TRACK, landing))

    # OUTPUT BUSES
    # The first output's pin column leaves its left over bus on met4, crosses the second's
    # under bus and turns on met3 below it to its own right under bus. The second rises on
    # met4 at x_rise to its right over bus.
    first, second = OVER
    over_mid = sum(OVER_Y) / 2
    under_mid = sum(UNDER_Y) / 2
    left_of = lambda net: [x for x in outs[net] if x < x_centre]
    right_of = lambda net: [x for x in outs[net] if x > x_centre]
    x_rise = x_centre + 2.8
    x_join = x_rise + 2.4
    x_pin = {first: x_centre, second: x_centre - 4.5}
    bottom_edge = BOTTOM_ROW - 5.7
    drop_y = UNDER_Y[0] - DROP

    d.rect("met4", min(left_of(first)) - 0.6, OVER_Y[0], x_centre + 0.6, OVER_Y[1])
    d.rect("met4", x_rise - 0.6, OVER_Y[0], max(right_of(second)) + 0.6, OVER_Y[1])
    d.rect("met3", min(left_of(second)) - 0.3, UNDER_Y[0], x_rise + 0.6, UNDER_Y[1])
    d.rect("met3", x_join - 0.6, UNDER_Y[0], max(right_of(first)) + 0.3, UNDER_Y[1])

    def landing(x, y, cuts):
        size = 0.4 * cuts + 0.2
        d.square("met3", x, y, size)
        d.square("met4", x, y, size)
        d.cuts("via3", x, y, 0.2, 0.2, cuts, cuts)

    # crossover
    d.rect("met4", x_pin[first] - PIN_W / 2, bottom_edge, x_pin[first] + PIN_W / 2, OVER_Y[1])
    landing(x_centre, drop_y, 3)
    d.rect("met3", x_centre, drop_y - 0.6, x_join + 0.6, drop_y + 0.6)
    d.rect("met3", x_join - 0.6, drop_y - 0.6, x_join + 0.6, UNDER_Y[1])
    d.rect("met4", x_rise - 0.6, UNDER_Y[0], x_rise + 0.6, OVER_Y[1])
    landing(x_rise, under_mid, 3)

    # pins
    d.rect("met4", x_pin[second] - PIN_W / 2, bottom_edge, x_pin[second] + PIN_W / 2, UNDER_Y[1])
    landing(x_pin[second], under_mid, 4)
    for net in OVER:
        d.label("met4", net, x_pin[net], bottom_edge + 0.6)

    # Bus resistance is in series with the units' drains and moves no weight; it is
    # printed and laddered only to keep track of it.
    over = SHEET["met4"] / (OVER_Y[1] - OVER_Y[0])
    under = SHEET["met3"] / (UNDER_Y[1] - UNDER_Y[0])
    over_landing = strip_ohm(OVER_MCONS) + (CUT["via1"] + CUT["via2"] + CUT["via3"]) / 2
    under_landing = strip_ohm(UNDER_MCONS) + (CUT["via1"] + CUT["via2"]) / 2
    taps[first] = ((x_centre, SHEET["met4"] * (over_mid - drop_y) / PIN_W, over, over_landing),
                   (x_join, CUT["via3"] / 9 + SHEET["met3"] * (x_join - x_centre + under_mid - drop_y) / 1.2,
                    under, under_landing))
    taps[second] = ((x_pin[second], CUT["via3"] / 16, under, under_landing),
                    (x_rise, CUT["via3"] / 16 + under * (x_rise - x_pin[second]) + CUT["via3"] / 9
                     + SHEET["met4"] * (over_mid - under_mid) / 1.2, over, over_landing))
    for net in OVER:
        (x_left, r_left, per_left, land_left), (x_right, r_right, per_right, land_right) = taps[net]
        resistance[net] = (r_left + per_left * (x_left - min(left_of(net))) + land_left,
                           r_right + per_right * (max(right_of(net)) - x_right) + land_right)

    d.write(GDS)
    if len(sys.argv) > 2 and sys.argv[1] == "--feeds":
        write_feeds(Path(sys.argv[2]), landings, taps, x_centre)

    # FEED RESISTANCE
    print("sheet ohm/sq: " + ", ".join(f"{layer} {value}" for layer, value in SHEET.items()))
    print("via ohm/cut: " + ", ".join(f"{layer} {value}" for layer, value in CUT.items()))
    print("feed   left_ohm  right_ohm  (centre tap to the farthest unit's landing)")
    for net in ("xi_p", "xi_n", "xq_p", "xq_n", "out_p", "out_n"):
        left_ohm, right_ohm = resistance[net]
        print(f"{net:6} {left_ohm:8.2f} {right_ohm:9.2f}")
    print(f"wrote {GDS.relative_to(ROOT)}, {width:.1f} x {top_edge - (BOTTOM_ROW - 5.7):.1f} um")


if __name__ == "__main__":
    sys.exit(main())
