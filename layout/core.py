# Drawn core of the blellip filter

import argparse
import pathlib
import re

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
GRID = 0.005

# SKY130 layers (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16), MET5: (72, 16)}

# Unit capacitor tile
UNIT = 5.0
PITCH_X = 6.84
PITCH_Y = 6.5
PLATE_IN = 2.64
PLATE_TAB = 3.0
TOP_TRACK = {"vg": -1.6, "s": 1.6}
UNIT_VIA3_X = (-1.5, -0.5, 0.5, 1.5)
UNIT_VIA3_Y = (-0.5, 0.5)

# Switch cell: source and drain as long as the schematic's ad = 0.29 w
SD = 0.29
CELL_H = 4.44

# Summing node and spines of each integrator side, from the array outward. The top-plate spines lie
# outermost, beside the top of their switch column, so that no bottom-plate track or switch line of
# a switched group passes them; the bottom-plate spines sit under a met4 VREF shield.
SIDES = {
    "int1": {
        "P": {"vg": "VG1N", "spines": ["VREF", "O1P", "K1LP", "K4LP", "IJLP", "XP", "O2N", "LEVP", "VG1N", "S1P"]},
        "N": {"vg": "VG1P", "spines": ["VREF", "O1N", "K1LN", "K4LN", "IJLN", "XN", "O2P", "LEVN", "VG1P", "S1N"]},
    },
    "int2": {
        "P": {"vg": "VG2N", "spines": ["VREF", "O2P", "K5LP", "K6LP", "XN", "LEV2N", "O1P", "VG2N", "S2P", "S3P"]},
        "N": {"vg": "VG2P", "spines": ["VREF", "O2N", "K5LN", "K6LN", "XP", "LEV2P", "O1N", "VG2P", "S2N", "S3N"]},
    },
}
TOP_NETS = {"VG1N", "VG1P", "VG2N", "VG2P", "S1P", "S1N", "S2P", "S2N", "S3P", "S3N"}

# Bottom-plate track of each group under its row, in um from the tile centre. The tracks of the
# switched groups lie under the summing-node track, where their coupling moves no charge over a period.
GROUPS = {
    "int1": {
        "CA": {"cap": {"P": "xcap", "N": "xcan"}, "top": "vg", "slot": 1.5},
        "K1": {"cap": {"P": "xk1p", "N": "xk1n"}, "top": "s", "slot": -1.0},
        "K4": {"cap": {"P": "xk4p", "N": "xk4n"}, "top": "s", "slot": -2.0},
        "IJ": {"cap": {"P": "xcip", "N": "xcin"}, "top": "s", "slot": 0.0},
    },
    "int2": {
        "CB": {"cap": {"P": "xcbp", "N": "xcbn"}, "top": "vg", "slot": 1.5},
        "K5": {"cap": {"P": "xk5p", "N": "xk5n"}, "top": "s", "slot": -1.0},
        "K6": {"cap": {"P": "xk6p", "N": "xk6n"}, "top": "s", "slot": -2.0},
        "K3": {"cap": {"P": "xk3p", "N": "xk3n"}, "top": "s", "slot": -1.0},
        "J3": {"cap": {"P": "xcj3p", "N": "xcj3n"}, "top": "s", "slot": 0.0},
    },
}

# Switch columns, bottom to top, by instance name
COLUMNS = {
    ("int1", "P"): ["xsk1pi", "xsk1pr", "xsk4pi", "xsk4pr", "xsipi", "xsipr", "xs1pr", "xs1pv"],
    ("int1", "N"): ["xsk1ni", "xsk1nr", "xsk4ni", "xsk4nr", "xsini", "xsinr", "xs1nr", "xs1nv"],
    ("int2", "P"): ["xsk5pi", "xsk5pr", "xsk6po", "xsk6pr", "xs2pr", "xs2pv", "xs3pv"],
    ("int2", "N"): ["xsk5ni", "xsk5nr", "xsk6no", "xsk6nr", "xs2nr", "xs2nv", "xs3nv"],
}
HOLD = {"P": ("xshp", "xchp"), "N": ("xshn", "xchn")}

PHASE_PITCH = 0.9
PHASE_GAP = 1.3
M3_PITCH = 1.5
M4_PITCH = 2.0
PHASE_SPINES = ["VSS", "VDD", "PHI1", "PHI1B", "PHI2", "PHI2B", "PHI1E", "PHI1EB", "PHI2E", "PHI2EB"]
BUS = ["VREF", "O1P", "O1N", "O2P", "O2N", "XP", "XN", "LEVP", "LEVN", "LEV2P", "LEV2N",
       "VSS", "VDD", "PHI1", "PHI1B", "PHI2", "PHI2B", "PHI1E", "PHI1EB", "PHI2E", "PHI2EB"]


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            raise ValueError(f"empty box on {layer} at {x0}, {y0}")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, net, x, y, size=0.3):
        pin = PIN[layer]
        self.box(pin, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=pin[0], texttype=pin[1]))

    # Vias with their landing pads
    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)
        self.square(MET1, x, y, 0.32)
        self.square(MET2, x, y, 0.32)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.2)
        self.square(MET2, x, y, 0.4)
        self.square(MET3, x, y, 0.5)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.2)
        self.square(MET3, x, y, 0.5)
        self.square(MET4, x, y, 0.5)

    def stack(self, x, y, low, high):
        order = [MET1, MET2, MET3, MET4]
        for layer in order[order.index(low):order.index(high)]:
            {MET1: self.via1, MET2: self.via2, MET3: self.via3}[layer](x, y)


class Mirror:
    """Maps a cell's local coordinates into the top cell, mirrored in x when flip is set."""

    def __init__(self, draw, x0, y0, flip):
        self.draw, self.x0, self.y0, self.flip = draw, x0, y0, flip

    def x(self, x):
        return self.x0 - x if self.flip else self.x0 + x

    def y(self, y):
        return self.y0 + y

    def box(self, layer, x0, y0, x1, y1):
        self.draw.box(layer, self.x(x0), self.y(y0), self.x(x1), self.y(y1))

    def square(self, layer, x, y, size):
        self.draw.square(layer, self.x(x), self.y(y), size)


# Netlist

def read_core(path):
    """Devices of subcircuit core: capacitors and switch instances with their nets."""
    text = path.read_text()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    inside = False
    ports, caps, switches = [], {}, {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == "core":
            inside = True
            ports = words[2:]
            continue
        if inside and words[0].lower() == ".ends":
            break
        if not inside:
            continue
        name = words[0]
        params = dict(re.findall(r"(\w+)=([\w.]+)", line))
        if "sky130_fd_pr__cap_mim_m3_1" in words:
            caps[name] = {"top": words[1], "bottom": words[2], "w": float(params["w"]),
                          "l": float(params["l"]), "m": int(params.get("m", 1))}
        elif words[-1] in ("tgate", "holdgate"):
            switches[name] = {"pins": dict(zip("A B G GB VDD VSS".split(), words[1:7])),
                              "kind": words[-1]}
        else:
            raise ValueError(f"{path}: no drawing for {line.strip()}")
    if not ports:
        raise ValueError(f"{path}: no subcircuit core")
    return ports, caps, switches


def read_switch_sizes(path):
    """Widths and lengths of the devices inside tgate and holdgate."""
    sizes = {}
    current = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
        elif words[0].lower() == ".ends":
            current = None
        elif current in ("tgate", "holdgate") and words[0].startswith("x"):
            params = dict(re.findall(r"(\w+)=([\w.]+)", line))
            kind = "n" if "nfet" in line else "p"
            sizes.setdefault(current, {})[kind] = (float(params["w"]), float(params["l"]))
    return sizes


# Capacitor array placement

def int1_pattern():
    """Group of each P position (pr, c) of INT1; the other half is its point mirror."""
    rows, cols = 10, 16
    grid = {}
    # Switched units spread four to a row, never side by side
    special = {0: [2, 6, 10, 14], 1: [5, 9, 13, 1], 2: [8, 12, 0, 4], 3: [11, 15, 3], 4: [14, 2, 6]}
    k4 = {(0, 10), (2, 4), (4, 6)}
    for pr, columns in special.items():
        for c in columns:
            grid[(pr, c)] = "K4" if (pr, c) in k4 else "K1"
    grid[(0, 0)] = "IJ"
    grid[(rows - 1, cols - 1)] = "spare"
    for pr in (1, 3):
        grid[(pr, 0)] = "spare"
    return complete(grid, rows, cols, "CA", skip={(0, 0)})


def int2_pattern():
    rows, cols = 10, 17
    grid = {}
    # K5 and K6 alternate in the outer rows
    special = {0: [2, 6, 10, 14], 1: [4, 8, 12, 16], 2: [1, 5, 9, 13], 3: [3, 7, 11, 15]}
    for pr, columns in special.items():
        for k, c in enumerate(columns):
            grid[(pr, c)] = ("K5", "K6")[(k + pr) % 2]

    # K3 and the small test capacitor at the spine end of the middle pair
    # Their node floats in phi2, so its track must not cross the summing node's plates: spread over
    # the row, it coupled 70 fF to INT2's summing node and passed the input to the held output.
    placed = [(4, 0), (4, 1), (4, 2), (4, 3), (5, 0), (5, 1), (5, 2)]
    for position in placed:
        grid[position] = "K3"
    grid[(5, 3)] = "J3"
    grid[(0, 0)] = "CB"
    grid[(rows - 1, cols - 1)] = "spare"
    for pr in (1, 3):
        grid[(pr, 0)] = "spare"
    return complete(grid, rows, cols, "CB", skip={(0, 0), (5, 3), *placed})


def complete(grid, rows, cols, fill, skip):
    """Mirror the first half through the centre, and fill what is left with the main group."""
    full = dict(grid)
    for (pr, c), group in grid.items():
        if (pr, c) in skip or (rows - 1 - pr, cols - 1 - c) in grid:
            continue
        full[(rows - 1 - pr, cols - 1 - c)] = group
    for pr in range(rows):
        for c in range(cols):
            full.setdefault((pr, c), fill)
    return full


# Rows go P N N P P N N P ..., so the P rows are symmetric about the centre, and each N row is
# the mirror image of the P row beside it
P_ROWS = [0, 3, 4, 7, 8, 11, 12, 15, 16, 19]


def n_row(row):
    return row + 1 if row % 2 == 0 else row - 1


# Capacitor tiles

def draw_plate(draw, x, y, flip):
    """Met3 bottom plate of a tile, wider on the tab side that holds the via2."""
    left, right = (-PLATE_TAB, PLATE_IN) if not flip else (-PLATE_IN, PLATE_TAB)
    draw.box(MET3, x + left, y - PLATE_IN, x + right, y + PLATE_IN)


def draw_unit(draw, x, y, flip, top_y, bottom_y, size=UNIT):
    """One capacitor: plate, capm, via3 and met4; via4 to the row track at top_y; via2 to bottom_y."""
    tab = -1 if not flip else 1
    if size == UNIT:
        draw_plate(draw, x, y, flip)
        draw.box(CAPM, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        draw.box(MET4, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        unit_via3(draw, x, y)
        if top_y is not None:
            for vx in (-0.8, 0.8):
                draw.square(VIA4, x + vx, y + top_y, 0.8)
    else:
        # The small capacitor sits under its track, so that its met4 never crosses its own plate
        half = size / 2
        cy = UNIT / 2 - half if top_y > 0 else -UNIT / 2 + half
        lo, hi = (-PLATE_TAB, half + 0.14) if not flip else (-half - 0.14, PLATE_TAB)
        draw.box(MET3, x + lo, y - PLATE_IN, x + hi, y + PLATE_IN)
        draw.box(CAPM, x - half, y + cy - half, x + half, y + cy + half)
        draw.box(MET4, x - half, y + cy - half, x + half, y + cy + half)
        vy = cy - 0.8 if top_y > 0 else cy + 0.8
        for vx in (-0.9, 0.0, 0.9):
            draw.square(VIA3, x + vx, y + vy, 0.2)
        draw.square(VIA4, x, y + top_y, 0.8)
    if bottom_y is not None:
        draw.square(VIA2, x + tab * 2.75, y + bottom_y, 0.2)


def draw_dummy(draw, x, y):
    draw.box(CAPM, x - UNIT / 2, y - UNIT / 2, x + UNIT / 2, y + UNIT / 2)
    unit_via3(draw, x, y)


def unit_via3(draw, x, y):
    # Magic reads a via3 on capm as a 0.32 um contact, which must not touch the via4 above
    for vx in UNIT_VIA3_X:
        for vy in UNIT_VIA3_Y:
            draw.square(VIA3, x + vx, y + vy, 0.2)


class Array:
    """One integrator's capacitor array with its ring of dummies and its row tracks."""

    def __init__(self, name, pattern, rows, cols, caps):
        self.name, self.pattern, self.rows, self.cols = name, pattern, rows, cols
        self.caps = caps

    def tile(self, c, r):
        return self.x0 + c * PITCH_X, self.y0 + r * PITCH_Y

    def place(self, x_band_left, y0):
        # x_band_left is the outer edge of the left dummy column's met3
        self.x0 = x_band_left + PLATE_TAB + PITCH_X
        self.y0 = y0
        self.left = x_band_left
        self.right = self.tile(self.cols, 0)[0] + PLATE_TAB
        self.bottom = self.tile(0, -1)[1] - PLATE_IN
        self.top = self.tile(0, self.rows * 2)[1] + PLATE_IN

    def units(self):
        """Every active tile: (column, row, side, group)."""
        out = []
        for (pr, c), group in self.pattern.items():
            row = P_ROWS[pr]
            out.append((c, row, "P", group))
            out.append((self.cols - 1 - c, n_row(row), "N", group))
        return out

    def draw(self, draw, counts):
        groups = GROUPS[self.name]
        tracks = {}
        for c, row, side, group in self.units():
            x, y = self.tile(c, row)
            flip = side == "N"
            if group == "spare":
                self.draw_spare(draw, c, row, flip)
                continue
            info = groups[group]
            cap = self.caps[info["cap"][side]]
            top_net = SIDES[self.name][side]["vg"] if info["top"] == "vg" else cap["top"]
            if cap["top"] != top_net:
                raise ValueError(f"{info['cap'][side]}: top plate {cap['top']} is not on {top_net}")
            top_y = TOP_TRACK[info["top"]]
            draw_unit(draw, x, y, flip, top_y, info["slot"], size=cap["w"])
            counts[info["cap"][side]] = counts.get(info["cap"][side], 0) + 1
            for net, ty, layer in ((top_net, top_y, MET5), (cap["bottom"], info["slot"], MET2)):
                key = (row, side, net, ty, layer)
                farther = max if side == "P" else min
                tracks[key] = farther(tracks.get(key, x), x)
        self.draw_ring(draw)
        return tracks

    def draw_spare(self, draw, c, row, flip):
        """A spare tile is a dummy joined to the nearest dummy column."""
        x, y = self.tile(c, row)
        draw_dummy(draw, x, y)
        draw.box(MET4, x - UNIT / 2, y - UNIT / 2, x + UNIT / 2, y + UNIT / 2)
        if c == 0:
            xe = self.tile(-1, row)[0]
            draw.box(MET3, xe, y - PLATE_IN, x + PLATE_IN, y + PLATE_IN)
            draw.box(MET4, xe, y - UNIT / 2, x, y + UNIT / 2)
            gap = (xe + UNIT / 2 + x - UNIT / 2) / 2
        elif c == self.cols - 1:
            xe = self.tile(self.cols, row)[0]
            draw.box(MET3, x - PLATE_IN, y - PLATE_IN, xe, y + PLATE_IN)
            draw.box(MET4, x, y - UNIT / 2, xe, y + UNIT / 2)
            gap = (xe - UNIT / 2 + x + UNIT / 2) / 2
        else:
            raise ValueError(f"{self.name}: spare at column {c} is not beside the ring")
        for vy in (-1.5, -0.5, 0.5, 1.5):
            draw.square(VIA3, gap, y + vy, 0.2)

    def draw_ring(self, draw):
        rows = self.rows * 2
        x_left, _ = self.tile(-1, 0)
        x_right, _ = self.tile(self.cols, 0)
        _, y_bottom = self.tile(0, -1)
        _, y_top = self.tile(0, rows)
        # Met3 of the ring, one piece
        draw.box(MET3, self.left, y_bottom - PLATE_IN, x_left + PLATE_IN, y_top + PLATE_IN)
        draw.box(MET3, x_right - PLATE_IN, y_bottom - PLATE_IN, self.right, y_top + PLATE_IN)
        draw.box(MET3, self.left, y_bottom - PLATE_IN, self.right, y_bottom + PLATE_IN)
        draw.box(MET3, self.left, y_top - PLATE_IN, self.right, y_top + PLATE_IN)
        # Met4 of the ring over the dummy capacitors
        half = UNIT / 2
        draw.box(MET4, x_left - half, y_bottom - half, x_left + half, y_top + half)
        draw.box(MET4, x_right - half, y_bottom - half, x_right + half, y_top + half)
        draw.box(MET4, x_left - half, y_bottom - half, x_right + half, y_bottom + half)
        draw.box(MET4, x_left - half, y_top - half, x_right + half, y_top + half)
        for r in range(-1, rows + 1):
            for c in (-1, self.cols):
                draw_dummy(draw, *self.tile(c, r))
        for c in range(self.cols):
            for r in (-1, rows):
                draw_dummy(draw, *self.tile(c, r))
        # Ring met3 to met4 in the gaps between dummies
        for r in range(-1, rows):
            gy = self.tile(0, r)[1] + PITCH_Y / 2
            for c in (-1, self.cols):
                gx = self.tile(c, 0)[0]
                for vx in (-1.0, 0.0, 1.0):
                    draw.square(VIA3, gx + vx, gy, 0.2)
        for c in range(-1, self.cols):
            gx = self.tile(c, 0)[0] + PITCH_X / 2
            for r in (-1, rows):
                gy = self.tile(0, r)[1]
                for vy in (-1.0, 0.0, 1.0):
                    draw.square(VIA3, gx, gy + vy, 0.2)


# Switches

def draw_mos(cell, w, l, y0, kind):
    """One device with horizontal gate; returns the centres of its lower S/D, gate and upper S/D."""
    y_gate = y0 + SD
    cell.box(DIFF, 0, y0, w, y0 + 2 * SD + l)
    cell.box(POLY, -0.25, y_gate, w + 0.13, y_gate + l)
    centre = y_gate + l / 2
    cell.box(POLY, -0.58, centre - 0.135, -0.25, centre + 0.135)
    cell.square(LICON, -0.415, centre, 0.17)
    cell.box(NPC, -0.6, centre - 0.185, -0.23, centre + 0.185)
    cell.box(LI, -0.6, centre - 0.085, -0.23, centre + 0.085)
    cell.square(MCON, -0.415, centre, 0.17)
    implant = NSDM if kind == "n" else PSDM
    cell.box(implant, -0.125, y0 - 0.125, w + 0.125, y0 + 2 * SD + l + 0.125)
    low = y0 + SD / 2
    high = y_gate + l + SD / 2
    for yc in (low, high):
        contacts(cell, w, yc)
    return low, centre, high


def contacts(cell, w, yc):
    """A row of licons and mcons along a diffusion strip, with li and a met1 line over them."""
    n = int((w - 0.24 - 0.17) / 0.34 + 1e-6) + 1
    for k in range(n):
        cell.square(LICON, 0.12 + 0.085 + k * 0.34, yc, 0.17)
    cell.box(LI, 0.04, yc - 0.085, 0.12 + (n - 1) * 0.34 + 0.17 + 0.08, yc + 0.085)
    m = int((w - 0.24 - 0.17) / 0.36 + 1e-6) + 1
    for k in range(m):
        cell.square(MCON, 0.12 + 0.085 + k * 0.36, yc, 0.17)
    cell.box(MET1, 0.04, yc - 0.15, w - 0.04, yc + 0.15)


def draw_tap(cell, w, y0, kind):
    cell.box(TAP, 0, y0, w, y0 + 0.41)
    implant = PSDM if kind == "p" else NSDM
    cell.box(implant, -0.125, y0 - 0.125, w + 0.125, y0 + 0.41 + 0.125)
    contacts(cell, w, y0 + 0.205)
    return y0 + 0.205


def draw_switch(draw, x0, y0, flip, sizes):
    """A transmission gate: NMOS over a p-tap, PMOS in its n-well above. Returns pin positions."""
    (wn, ln), (wp, lp) = sizes["n"], sizes["p"]
    cell = Mirror(draw, x0, y0, flip)
    vss = draw_tap(cell, wn, 0.0, "p")
    yn0 = 0.81
    a_n, g_n, b_n = draw_mos(cell, wn, ln, yn0, "n")
    yn1 = yn0 + 2 * SD + ln
    well = yn1 + 0.36
    yp0 = well + 0.2
    b_p, g_p, a_p = draw_mos(cell, wp, lp, yp0, "p")
    yp1 = yp0 + 2 * SD + lp
    vdd = draw_tap(cell, wp, yp1 + 0.4, "n")
    cell.box(NWELL, -0.2, well, wp + 0.2, yp1 + 0.81 + 0.2)
    cell.box(LVTN, -0.18, yn0 - 0.18, max(wn, wp) + 0.18, yp1 + 0.18)
    # Join B of both devices, and A through met2 past the PMOS
    cell.box(MET1, 0.04, b_n - 0.15, min(wn, wp) - 0.04, b_p + 0.15)
    xj = max(wn, wp) + 0.6
    cell.box(MET1, 0.04, a_p - 0.15, xj + 0.16, a_p + 0.15)
    cell.box(MET1, 0.04, a_n - 0.15, xj + 0.16, a_n + 0.15)
    cell.box(MET1, 0.04, b_p - 0.15, xj + 0.16, b_p + 0.15)
    for yv in (a_n, a_p):
        draw.via1(cell.x(xj), cell.y(yv))
    cell.box(MET2, xj - 0.16, a_n, xj + 0.16, a_p)
    return {
        "A": (cell.x(xj + 0.16), cell.y(a_n)), "B": (cell.x(xj + 0.16), cell.y(b_p)),
        "G": (cell.x(-0.27), cell.y(g_n)), "GB": (cell.x(-0.27), cell.y(g_p)),
        "VSS": (cell.x(0.04), cell.y(vss)), "VDD": (cell.x(0.04), cell.y(vdd)),
        "right": cell.x(xj + 0.16), "top": cell.y(yp1 + 0.81 + 0.2),
    }


def line(draw, layer, x0, y, x1, width=0.3):
    draw.box(layer, x0, y - width / 2, x1, y + width / 2)


def column(draw, x_gates, y0, flip, names, switches, sizes, spines, phases, wires):
    """Stack switches; gate and supply lines run to the phase spines, A and B to the signal spines."""
    top = y0
    for k, name in enumerate(names):
        inst = switches[name]
        pins = draw_switch(draw, x_gates, y0 + k * CELL_H, flip, sizes[inst["kind"]])
        for pin in ("G", "GB", "VDD", "VSS"):
            net = inst["pins"][pin]
            x, y = pins[pin]
            line(draw, MET1, x, y, phases[net])
            draw.via1(phases[net], y)
            wires.setdefault(net, []).append(y)
        for pin in ("A", "B"):
            net = inst["pins"][pin]
            x, y = pins[pin]
            sx, layer = spines[net]
            line(draw, MET1, x, y, sx)
            draw.stack(sx, y, MET1, layer)
            wires.setdefault(net, []).append(y)
        top = pins["top"]
    return top


# Top level

def build(spice, out):
    ports, caps, switches = read_core(spice)
    sizes = read_switch_sizes(spice)
    lib = gdstk.Library("blellip", unit=1e-6, precision=1e-9)
    cell = lib.new_cell("core")
    draw = Drawing(cell)

    arrays = {"int1": Array("int1", int1_pattern(), 10, 16, caps),
              "int2": Array("int2", int2_pattern(), 10, 17, caps)}

    # Place left to right: phase spines, switch column, spines, array, and the same mirrored
    wn, wp = sizes["tgate"]["n"][0], sizes["tgate"]["p"][0]
    column_width = max(wn, wp) + 0.76
    plan, groups = {}, {}
    x_end = -PHASE_GAP
    for name in ("int1", "int2"):
        nets = SIDES[name]["P"]["spines"]
        groups[(name, "P")], x_end = phase_spines(x_end + PHASE_GAP)
        x_gates = x_end + PHASE_GAP
        inner = x_gates + column_width + 1.0 + spine_span(nets)
        plan[(name, "P")] = (x_gates, spine_positions(nets, inner, -1))
        arrays[name].place(inner + 2.0, 0.0)
        nets = SIDES[name]["N"]["spines"]
        inner = arrays[name].right + 2.0
        x_gates = inner + spine_span(nets) + 1.0 + column_width
        plan[(name, "N")] = (x_gates, spine_positions(nets, inner, +1))
        groups[(name, "N")], x_end = phase_spines(x_gates + PHASE_GAP)

    # Switch columns under the arrays' spines, with the bus below them
    bus_top = 0.0
    y_columns = bus_top + 2.0
    wires = {}
    tops = []
    for (name, side), (x_gates, spines) in plan.items():
        phases = groups[(name, side)]
        tops.append(column(draw, x_gates, y_columns, side == "N", COLUMNS[(name, side)],
                           switches, sizes, spines, phases, wires.setdefault((name, side), {})))
    y_array = max(tops) + 2.5 + PLATE_IN + PITCH_Y
    counts = {}
    for name, array in arrays.items():
        array.place(array.left, y_array)
        tracks = array.draw(draw, counts)
        draw_tracks(draw, array, tracks, plan)

    # Spines from the array and the switches down to the bus
    bus = {net: bus_top - 1.0 - k * 1.0 for k, net in enumerate(BUS)}
    spans = {}
    for (name, side), (x_gates, spines) in plan.items():
        array = arrays[name]
        for net, (sx, layer) in spines.items():
            ys = list(wires[(name, side)].get(net, []))
            ys += array_rows(array, side, net)
            if net == "VREF":
                ys.append(array.top - PLATE_IN)
            if net in bus:
                ys.append(bus[net])
            if not ys:
                raise ValueError(f"{name} {side}: spine {net} connects nothing")
            width, reach = (1.2, 0.7) if layer == MET4 else (0.6, 0.3)
            draw.box(layer, sx - width / 2, min(ys) - reach, sx + width / 2, max(ys) + reach)
            if net in bus:
                draw.stack(sx, bus[net], MET1, layer)
                spans.setdefault(net, []).append(sx)
            if net in TOP_NETS and net.startswith("VG"):
                draw.label(layer, net, sx, min(ys))

    # VREF shield in met4 over the bottom-plate spines, under the top-plate tracks that cross them
    for (name, side), (x_gates, spines) in plan.items():
        array = arrays[name]
        top_spines = [sx for sx, layer in spines.values() if layer == MET4]
        y0 = array.tile(0, 0)[1] - PITCH_Y / 2
        y1 = array.tile(0, 2 * array.rows - 1)[1] + PITCH_Y / 2
        if side == "P":
            x0, x1 = max(top_spines) + 1.0, array.left + 0.1
        else:
            x0, x1 = array.right - 0.1, min(top_spines) - 1.0
        draw.box(MET4, x0, y0, x1, y1)
        vref = spines["VREF"][0]
        for r in range(2 * array.rows):
            draw.via3(vref, array.tile(0, r)[1])

    # Phase and supply spines down to the bus
    for key, group in groups.items():
        for net, sx in group.items():
            ys = list(wires[key].get(net, []))
            ys.append(bus[net])
            draw.box(MET2, sx - 0.2, min(ys) - 0.2, sx + 0.2, max(ys) + 0.2)
            draw.via1(sx, bus[net])
            spans.setdefault(net, []).append(sx)

    # Dummy rings to VSS
    for array in arrays.values():
        sx = array.tile(1, 0)[0] + PITCH_X / 2
        draw.box(MET3, sx - 0.3, bus["VSS"], sx + 0.3, array.bottom + 0.5)
        draw.stack(sx, bus["VSS"], MET1, MET3)
        spans["VSS"].append(sx)

    # Hold and VREF decoupling under the bus
    y_below = min(bus.values()) - 2.5
    draw_hold(draw, arrays["int2"], y_below, switches, sizes, caps, bus, spans)
    draw_decap(draw, arrays["int1"], y_below, caps, bus, spans)
    counts["xcref"] = 1
    for side in ("P", "N"):
        counts[HOLD[side][1]] = 1

    # Bus tracks over the span of their drops, labelled at their left end
    for net, xs in spans.items():
        y = bus[net]
        x0, x1 = min(xs) - 0.5, max(xs) + 0.5
        line(draw, MET1, x0, y, x1, width=0.4)
        if net in ports:
            draw.label(MET1, net, x0 + 0.2, y)

    check_counts(caps, counts)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    return cell


def phase_spines(x):
    spines = {net: x + k * PHASE_PITCH for k, net in enumerate(PHASE_SPINES)}
    return spines, max(spines.values())


def spine_steps(nets):
    layers = [MET4 if net in TOP_NETS else MET3 for net in nets]
    return [M4_PITCH if MET4 in pair else M3_PITCH for pair in zip(layers, layers[1:])]


def spine_span(nets):
    return sum(spine_steps(nets))


def spine_positions(nets, x_inner, outward):
    """Spine centres and layers, from the one beside the array outward (outward = -1 is to the left)."""
    x = x_inner
    out = {}
    for net, step in zip(nets, [0.0] + spine_steps(nets)):
        x += outward * step
        out[net] = (x, MET4 if net in TOP_NETS else MET3)
    return out


def array_rows(array, side, net):
    ys = []
    for c, row, s, group in array.units():
        if s != side or group == "spare":
            continue
        info = GROUPS[array.name][group]
        cap = array.caps[info["cap"][side]]
        y = array.tile(c, row)[1]
        top_net = SIDES[array.name][side]["vg"] if info["top"] == "vg" else cap["top"]
        if top_net == net:
            ys.append(y + TOP_TRACK[info["top"]])
        if cap["bottom"] == net:
            ys.append(y + info["slot"])
    return ys


def draw_tracks(draw, array, tracks, plan):
    """Row tracks from the farthest unit of their net out to the net's spine."""
    for (row, side, net, ty, layer), x_far in tracks.items():
        y = array.tile(0, row)[1] + ty
        sx, spine_layer = plan[(array.name, side)][1][net]
        out = -1 if side == "P" else 1
        if layer == MET5:
            if spine_layer != MET4:
                raise ValueError(f"{net}: top-plate spine must be met4")
            draw.box(MET5, sx + out * 0.8, y - 0.8, x_far - out * 1.6, y + 0.8)
            draw.square(VIA4, sx, y, 0.8)
        else:
            draw.box(MET2, sx + out * 0.2, y - 0.15, x_far + out * 2.55, y + 0.15)
            draw.via2(sx, y)


def draw_hold(draw, array, y_top, switches, sizes, caps, bus, spans):
    """Output track-and-hold: each gate below the bus, its hold capacitor below the gate."""
    centre = (array.left + array.right) / 2
    for k, side in enumerate(("P", "N")):
        gate, cap = HOLD[side]
        nets = switches[gate]["pins"]
        size = caps[cap]["w"]
        if caps[cap]["top"] != nets["B"] or caps[cap]["bottom"] != "VSS":
            raise ValueError(f"{cap}: expected {nets['B']} over VSS")
        x_spines = centre - 40 + k * 45
        local = {nets[pin]: x_spines + j * 0.9 for j, pin in enumerate(("G", "GB", "VSS", "VDD"))}
        x_gates = x_spines + 3 * 0.9 + 1.3
        y_cell = y_top - CELL_H
        pins = draw_switch(draw, x_gates, y_cell, False, sizes[switches[gate]["kind"]])
        low = {}
        for pin in ("G", "GB", "VDD", "VSS"):
            x, y = pins[pin]
            line(draw, MET1, x, y, local[nets[pin]])
            draw.via1(local[nets[pin]], y)
            low[nets[pin]] = y
        # A to its own spine up to the bus; B to the capacitor's top plate
        x_a = pins["right"] + 1.0
        local[nets["A"]] = x_a
        xa, ya = pins["A"]
        line(draw, MET1, xa, ya, x_a)
        draw.via1(x_a, ya)
        low[nets["A"]] = ya
        xb, yb = pins["B"]
        x_b = x_a + 1.0
        line(draw, MET1, xb, yb, x_b)
        draw.stack(x_b, yb, MET1, MET4)
        cx0 = x_spines - 1.0
        cy1 = y_cell - 4.5
        plate(draw, cx0, cy1 - size, size, pitch=2.0)
        draw.box(MET4, x_b - 0.3, cy1 - 1.0, x_b + 0.3, yb + 0.2)
        draw.label(MET4, caps[cap]["top"], cx0 + size / 2, cy1 - size / 2)
        # Bottom plate to the VSS spine through a met3 tab
        y_tab = y_cell - 3.0
        sx = local["VSS"]
        draw.box(MET3, sx - 0.3, cy1, sx + 0.3, y_tab + 0.2)
        draw.via2(sx, y_tab)
        low["VSS"] = y_tab
        for net, sx in local.items():
            draw.box(MET2, sx - 0.2, low[net] - 0.2, sx + 0.2, bus[net] + 0.2)
            draw.via1(sx, bus[net])
            spans.setdefault(net, []).append(sx)


def plate(draw, x0, y0, size, pitch):
    """A single MIM plate with a via3 grid to its met4."""
    draw.box(MET3, x0 - 0.14, y0 - 0.14, x0 + size + 0.14, y0 + size + 0.14)
    draw.box(CAPM, x0, y0, x0 + size, y0 + size)
    draw.box(MET4, x0, y0, x0 + size, y0 + size)
    n = int((size - 0.28 - 0.2) / pitch) + 1
    margin = (size - (n - 1) * pitch) / 2
    for i in range(n):
        for j in range(n):
            draw.square(VIA3, x0 + margin + i * pitch, y0 + margin + j * pitch, 0.2)


def draw_decap(draw, array, y_top, caps, bus, spans):
    cap = caps["xcref"]
    if cap["top"] != "VREF" or cap["bottom"] != "VSS":
        raise ValueError("xcref: expected VREF over VSS")
    size = cap["w"]
    x0 = (array.left + array.right) / 2 - size / 2
    y1 = y_top - 1.0
    plate(draw, x0, y1 - size, size, pitch=3.0)
    # Top plate up to the VREF track, bottom plate up to the VSS track
    xv = x0 + size / 2
    draw.box(MET4, xv - 0.3, y1 - 1.0, xv + 0.3, bus["VREF"] + 0.2)
    draw.stack(xv, bus["VREF"], MET1, MET4)
    spans["VREF"].append(xv)
    xs = x0 + 5.0
    draw.box(MET3, xs - 0.3, y1 + 0.14 - 0.5, xs + 0.3, bus["VSS"] + 0.2)
    draw.stack(xs, bus["VSS"], MET1, MET3)
    spans["VSS"].append(xs)


def check_counts(caps, counts):
    for name, cap in caps.items():
        want = cap["m"]
        if counts.get(name, 0) != want:
            raise ValueError(f"{name}: drew {counts.get(name, 0)} of {want} units")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spice", type=pathlib.Path, default=ROOT / "circuits" / "core.spice")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "layout" / "core.gds")
    args = parser.parse_args()
    print(f"core: reading {args.spice}")
    build(args.spice, args.out)
    print(f"core: wrote {args.out}")


if __name__ == "__main__":
    main()
