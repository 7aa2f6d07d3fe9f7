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
POLYRES = (66, 13)
RPM = (86, 20)
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16), MET5: (72, 16)}

# Design rules, named as in the kit's rule deck (rule in brackets), at the value this script uses
LICON_WIDTH = 0.17                 # licon.1
LICON_SPACING = 0.17               # licon.2
DIFF_ENCLOSURE_LICON = 0.12        # licon.5c, with room for li.5
POLY_ENCLOSURE_LICON = 0.08        # licon.8a
POLY_ENCLOSURE_LICON_END = 0.05    # licon.8
NPC_ENCLOSURE_LICON = 0.1          # licon.15
LI_ENCLOSURE_LICON = 0.08          # li.5
MCON_WIDTH = 0.17                  # ct.1
MCON_SPACING = 0.19                # ct.2
MET1_ENCLOSURE_MCON = 0.06         # m1.5
POLY_EXTENSION_DIFF = 0.13         # poly.8
POLY_SPACING_DIFF = 0.25           # poly.4, with the gate contact's licon.14 of 0.19
IMPLANT_ENCLOSURE_DIFF = 0.125     # nsd.5a, psd.5a
LVTN_ENCLOSURE_GATE = 0.18         # lvtn.4b
NWELL_ENCLOSURE_DIFF = 0.2         # difftap.8, 0.18
NWELL_SPACING_DIFF = 0.36          # difftap.9, 0.34
TAP_SPACING_DIFF = 0.4             # difftap.3 and the implants' spacing
VIA_WIDTH = 0.15                   # via.1a
VIA_ENCLOSURE_MET1 = 0.085         # via.5a
VIA_ENCLOSURE_MET2 = 0.085         # m2.5
VIA2_WIDTH = 0.2                   # via2.1a
VIA2_ENCLOSURE_MET2 = 0.1          # via2.5, 0.085
MET3_PAD = 0.5                     # m3.6, a pad of 0.24 um2 at least
VIA3_WIDTH = 0.2                   # via3.1
MET4_PAD = 0.5                     # m4.4a, a pad of 0.24 um2 at least
VIA4_WIDTH = 0.8                   # via4.1
MET5_WIDTH = 1.6                   # m5.1
MET5_ENCLOSURE_VIA4 = 0.4          # m5.3, 0.31
MET4_WIDE_SPACING = 0.4            # m4.5ab, beside met4 of 3 um or more
CAPM_WIDTH = 5.0                   # the unit, far above capm.1
LINE_WIDTH = 0.3                   # every met1 and met2 line, m1.1, m2.1 and the mcon and via enclosures
MET3_ENCLOSURE_CAPM = 0.14         # capm.3

# res_high_po ends as the kit's device generator draws them, from each end of the resistor body
RES_HEAD = 2.08                    # poly beyond the body, round the contact slot
RES_SLOT = 2.0                     # licon.1c, the slot's length
RES_SLOT_WIDTH = 0.19              # licon.1b
RES_RPM_END = 2.28                 # rpm beyond the body
RES_RPM_SIDE = 0.29                # rpm beside the poly
RES_RPM_WIDTH = 1.27               # rpm.1a
RES_PSDM_END = 2.19
RES_PSDM_SIDE = 0.11
RES_NPC_END = 2.175
RES_NPC_SIDE = 0.095
RES_MCON_PITCH = 0.36
RES_MCON_START = 0.095             # first mcon's centre beyond the slot's inner end
RES_MET1_INNER = 0.055             # met1 back over the body from the slot's inner end
RES_MET1_OUTER = 0.05              # met1 beyond the slot's outer end
RES_MCON_ROWS = {0.35: (0.0,), 0.69: (-0.18, 0.18)}
RES_CLEARANCE = 0.8                # rpm.3 and rpm.7 to the diffusion and poly of the cells beside

# Unit capacitor tile
UNIT = CAPM_WIDTH
PITCH_X = 6.84
PITCH_Y = 6.5
PLATE_IN = UNIT / 2 + MET3_ENCLOSURE_CAPM
PLATE_TAB = 3.0
TOP_TRACK = {"vg": -1.6, "s": 1.6}
UNIT_VIA3_X = (-1.5, -0.5, 0.5, 1.5)
UNIT_VIA3_Y = (-0.5, 0.5)
UNIT_VIA4_X = (-0.8, 0.8)
UNIT_VIA2_X = 2.75
BRIDGE_WIDTH = 2.0

# Mesh in the gaps between tiles, clear of the units' met4 by the wide spacing
GUARD_WIDTH = 0.5

# Switch cell: source and drain as long as the schematic's ad = 0.29 w
SOURCE_LENGTH = 0.29
TAP_HEIGHT = LICON_WIDTH + 2 * DIFF_ENCLOSURE_LICON
CELL_H = 4.44

# Summing node and spines of each integrator side, from the array outward. The top-plate spines lie
# outermost, beside the top of their switch column, so that no bottom-plate track or switch line of a switched
# group passes them; the bottom-plate spines sit under a met4 VREF shield. K3's node lies outermost of all, with
# a VREF guard between it and the spines that join INT2 in phi1.
SIDES = {
    "int1": {
        "P": {"vg": "VG1N",
              "spines": ["VREF", "O2N", "O1P", "K1ALP", "K1BLP", "K4LP", "IJLP", "K1RP", "XP", "LEVP", "VG1N",
                         "S1P"]},
        "N": {"vg": "VG1P",
              "spines": ["VREF", "O2P", "O1N", "K1ALN", "K1BLN", "K4LN", "IJLN", "K1RN", "XN", "LEVN", "VG1P",
                         "S1N"]},
    },
    "int2": {
        "P": {"vg": "VG2N",
              "spines": ["VREF", "O2P", "K5LP", "K6LP", "XN", "LEV2N", "O1P", "VG2N", "S2P", "GUARD", "S3P"]},
        "N": {"vg": "VG2P",
              "spines": ["VREF", "O2N", "K5LN", "K6LN", "XP", "LEV2P", "O1N", "VG2P", "S2N", "GUARD", "S3N"]},
    },
}
TOP_NETS = {"VG1N", "VG1P", "VG2N", "VG2P", "S1P", "S1N", "S2P", "S2N", "S3P", "S3N", "GUARD"}
SPINE_NET = {"GUARD": "VREF"}

# Bottom-plate track of each group under its row, in um from the tile centre. The tracks of the
# switched groups lie under the summing-node track, where their coupling moves no charge over a period, and
# those of the integrating capacitors between the two top-plate tracks.
GROUPS = {
    "int1": {
        "CA": {"cap": {"P": "xcap", "N": "xcan"}, "top": "vg", "slot": 0.0},
        "K1A": {"cap": {"P": "xk1ap", "N": "xk1an"}, "top": "s", "slot": -1.0},
        "K1B": {"cap": {"P": "xk1bp", "N": "xk1bn"}, "top": "s", "slot": -1.0},
        "K4": {"cap": {"P": "xk4p", "N": "xk4n"}, "top": "s", "slot": -2.0},
        "IJ": {"cap": {"P": "xcip", "N": "xcin"}, "top": "s", "slot": 1.5},
    },
    "int2": {
        "CB": {"cap": {"P": "xcbp", "N": "xcbn"}, "top": "vg", "slot": 0.0},
        "K5": {"cap": {"P": "xk5p", "N": "xk5n"}, "top": "s", "slot": -1.0},
        "K6": {"cap": {"P": "xk6p", "N": "xk6n"}, "top": "s", "slot": -2.0},
        "K3": {"cap": {"P": "xk3p", "N": "xk3n"}, "top": "s", "slot": -1.0},
        "J3": {"cap": {"P": "xcj3p", "N": "xcj3n"}, "top": "s", "slot": 1.5},
    },
}

# K3 and the INT2 injection share one floating node a side
FLOATING = {"K3", "J3"}

# Switch columns, bottom to top, by instance name
COLUMNS = {
    ("int1", "P"): ["xsk1pb", "xsk1pbr", "xsk1pa", "xsk1par", "xsk4pi", "xsk4pr", "xsipi", "xsipr", "xs1pr", "xs1pv"],
    ("int1", "N"): ["xsk1nb", "xsk1nbr", "xsk1na", "xsk1nar", "xsk4ni", "xsk4nr", "xsini", "xsinr", "xs1nr", "xs1nv"],
    ("int2", "P"): ["xsk5pi", "xsk5pr", "xsk6po", "xsk6pr", "xs2pr", "xs2pv", "xs3pv"],
    ("int2", "N"): ["xsk5ni", "xsk5nr", "xsk6no", "xsk6nr", "xs2nr", "xs2nv", "xs3nv"],
}
HOLD = {"P": ("xshp", "xchp"), "N": ("xshn", "xchn")}

# K1A's resistor of each side, drawn under the INT1 array beside its spines
RESISTORS = {"P": "xrk1p", "N": "xrk1n"}
RESISTOR_GAP = 1.5

PHASE_PITCH = 0.9
PHASE_GAP = 1.3
M3_PITCH = 1.5
M4_PITCH = 2.0
PHASE_SPINES = ["VSS", "VDD", "PHI1", "PHI1B", "PHI2", "PHI2B", "PHI1E", "PHI1EB", "PHI2E", "PHI2EB"]

# Bus tracks, top down. VREF lies between the integrator outputs and the input, and VSS below the input.
BUS = ["O1P", "O1N", "O2P", "O2N", "VREF", "XP", "XN", "VSS", "LEVP", "LEVN", "LEV2P", "LEV2N",
       "VDD", "PHI1", "PHI1B", "PHI2", "PHI2B", "PHI1E", "PHI1EB", "PHI2E", "PHI2EB"]


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def net_of(spine):
    return SPINE_NET.get(spine, spine)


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
        self.square(VIA1, x, y, VIA_WIDTH)
        self.square(MET1, x, y, VIA_WIDTH + 2 * VIA_ENCLOSURE_MET1)
        self.square(MET2, x, y, VIA_WIDTH + 2 * VIA_ENCLOSURE_MET2)

    def via2(self, x, y):
        self.square(VIA2, x, y, VIA2_WIDTH)
        self.square(MET2, x, y, VIA2_WIDTH + 2 * VIA2_ENCLOSURE_MET2)
        self.square(MET3, x, y, MET3_PAD)

    def via3(self, x, y):
        self.square(VIA3, x, y, VIA3_WIDTH)
        self.square(MET3, x, y, MET3_PAD)
        self.square(MET4, x, y, MET4_PAD)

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
        parameters = dict(re.findall(r"(\w+)=([\w.]+)", line))
        if "sky130_fd_pr__cap_mim_m3_1" in words:
            caps[name] = {"top": words[1], "bottom": words[2], "w": float(parameters["w"]),
                          "l": float(parameters["l"]), "m": int(parameters.get("m", 1))}
        elif words[-1] in ("tgate", "holdgate", "widegate"):
            switches[name] = {"pins": dict(zip("A B G GB VDD VSS".split(), words[1:7])), "kind": words[-1]}
        elif "sky130_fd_pr__res_high_po" in words:
            switches[name] = {"pins": dict(zip("A B VSS".split(), words[1:4])), "kind": "resistor",
                              "w": float(parameters["w"]), "l": float(parameters["l"])}
        else:
            raise ValueError(f"{path}: no drawing for {line.strip()}")
    if not ports:
        raise ValueError(f"{path}: no subcircuit core")
    return ports, caps, switches


def read_switch_sizes(path):
    """Widths, lengths and finger counts of the devices inside tgate, holdgate and widegate."""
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
        elif current in ("tgate", "holdgate", "widegate") and words[0].startswith("x"):
            parameters = dict(re.findall(r"(\w+)=([\w.]+)", line))
            kind = "n" if "nfet" in line else "p"
            size = (float(parameters["w"]), float(parameters["l"]))
            known = sizes.setdefault(current, {})
            if kind in known and known[kind] != size:
                raise ValueError(f"{path}: the fingers of {current} differ in size")
            known[kind] = size
            fingers = sizes.setdefault(f"{current}_fingers", {})
            fingers[kind] = fingers.get(kind, 0) + 1
    return sizes


# Capacitor array placement

# Rows go P N N P P N N P ..., so the P rows are symmetric about the centre, and each N row is
# the mirror image of the P row beside it
P_ROWS = [0, 3, 4, 7, 8, 11, 12, 15, 16, 19]


def n_row(row):
    return row + 1 if row % 2 == 0 else row - 1


def partner_row(row):
    """The row of the same side that shares a pair with this one: 7 for 8, 10 for 9."""
    return row + 1 if row % 2 else row - 1


def int1_pattern():
    """Group of each P position (pr, c) of INT1; the other half is its point mirror."""
    rows, columns = 10, 16
    grid = {}

    # Switched units spread four to a row, never side by side
    # K1A takes the K1 units of the odd row pairs and K1B those of the even ones, so that no row holds both.
    special = {0: [2, 6, 10, 14], 1: [5, 9, 13, 1], 2: [8, 12, 0, 4], 3: [11, 15, 3], 4: [14, 2, 6]}
    k4 = {(0, 10), (2, 4), (4, 6)}
    for pr, places in special.items():
        for c in places:
            grid[(pr, c)] = "K4" if (pr, c) in k4 else ("K1A" if pr % 2 else "K1B")
    grid[(0, 0)] = "IJ"
    grid[(rows - 1, columns - 1)] = "spare"
    for pr in (1, 3):
        grid[(pr, 0)] = "spare"

    # One spare without its mirror, for an odd C_A
    grid[(5, 0)] = "spare"
    return complete(grid, rows, columns, "CA", skip={(0, 0), (5, 0)})


# Row pair of INT2 that holds K3, as P row indices
K3_ROW = 4


def int2_pattern():
    rows, columns = 10, 17
    grid = {}

    # K5 and K6 alternate in the three outer rows of each half
    special = {0: [2, 6, 10, 14], 1: [1, 4, 7, 10, 13, 16], 2: [0, 3, 6, 9, 12, 15]}
    for pr, places in special.items():
        for k, c in enumerate(places):
            grid[(pr, c)] = ("K5", "K6")[(k + pr) % 2]

    # K3 and the INT2 injection at the spine end of one row, with no mirror
    # Their node floats in phi2, so no summing-node track may cross their plates: the C_B units of the
    # same row join those of the next row of their side instead of a track.
    floating = [(K3_ROW, c) for c in range(8)]
    for position in floating[:7]:
        grid[position] = "K3"
    grid[floating[7]] = "J3"
    grid[(0, 0)] = "CB"
    grid[(rows - 1, columns - 1)] = "spare"
    for pr in (1, 3):
        grid[(pr, 0)] = "spare"
    return complete(grid, rows, columns, "CB", skip={(0, 0), *floating})


def complete(grid, rows, columns, fill, skip):
    """Mirror the first half through the centre, and fill what is left with the main group."""
    full = dict(grid)
    for (pr, c), group in grid.items():
        if (pr, c) in skip or (rows - 1 - pr, columns - 1 - c) in grid:
            continue
        full[(rows - 1 - pr, columns - 1 - c)] = group
    for pr in range(rows):
        for c in range(columns):
            full.setdefault((pr, c), fill)
    return full


# Capacitor tiles

def draw_plate(draw, x, y, flip, bottom_y):
    """Met3 bottom plate of a tile, with a tab that holds the via2 at bottom_y.

    The tab is only as tall as its pad, because a bottom plate that shows beside the capm under a top-plate
    track of another branch couples the two: full-height tabs under the K1 tracks added 10 fF to C_A.
    """
    draw.box(MET3, x - PLATE_IN, y - PLATE_IN, x + PLATE_IN, y + PLATE_IN)
    if bottom_y is not None:
        tab = -1 if not flip else 1
        y_tab = y + bottom_y
        draw.box(MET3, x + tab * PLATE_IN, y_tab - MET3_PAD / 2, x + tab * PLATE_TAB, y_tab + MET3_PAD / 2)


def draw_unit(draw, x, y, flip, top_y, bottom_y):
    """One capacitor: plate, capm, via3 and met4; via4 to the row track at top_y; via2 to the track at bottom_y."""
    draw_plate(draw, x, y, flip, bottom_y)
    draw.box(CAPM, x - UNIT / 2, y - UNIT / 2, x + UNIT / 2, y + UNIT / 2)
    draw.box(MET4, x - UNIT / 2, y - UNIT / 2, x + UNIT / 2, y + UNIT / 2)
    unit_via3(draw, x, y)
    if top_y is not None:
        for dx in UNIT_VIA4_X:
            draw.square(VIA4, x + dx, y + top_y, VIA4_WIDTH)
    if bottom_y is not None:
        tab = -1 if not flip else 1
        draw.square(VIA2, x + tab * UNIT_VIA2_X, y + bottom_y, VIA2_WIDTH)


def draw_dummy(draw, x, y):
    draw.box(CAPM, x - UNIT / 2, y - UNIT / 2, x + UNIT / 2, y + UNIT / 2)
    unit_via3(draw, x, y)


def unit_via3(draw, x, y):
    # Magic reads a via3 on capm as a 0.32 um contact, which must not touch the via4 above
    for dx in UNIT_VIA3_X:
        for dy in UNIT_VIA3_Y:
            draw.square(VIA3, x + dx, y + dy, VIA3_WIDTH)


class Array:
    """One integrator's capacitor array with its ring of dummies and its row tracks."""

    def __init__(self, name, pattern, rows, columns, caps):
        self.name, self.pattern, self.rows, self.columns = name, pattern, rows, columns
        self.caps = caps
        self.floating = {(row, side) for _, row, side, group in self.units() if group in FLOATING}

    def tile(self, c, r):
        return self.x0 + c * PITCH_X, self.y0 + r * PITCH_Y

    def place(self, x_band_left, y0):
        # x_band_left is the outer edge of the left dummy column's met3
        self.x0 = x_band_left + PLATE_TAB + PITCH_X
        self.y0 = y0
        self.left = x_band_left
        self.right = self.tile(self.columns, 0)[0] + PLATE_TAB
        self.bottom = self.tile(0, -1)[1] - PLATE_IN
        self.top = self.tile(0, self.rows * 2)[1] + PLATE_IN

    def units(self):
        """Every active tile: (column, row, side, group)."""
        out = []
        for (pr, c), group in self.pattern.items():
            row = P_ROWS[pr]
            out.append((c, row, "P", group))
            out.append((self.columns - 1 - c, n_row(row), "N", group))
        return out

    def floating_rows(self):
        """Rows that hold K3's node, by side."""
        return self.floating

    def bridged(self, row, side, group):
        """A main-group unit in a row of K3 joins the unit of the next row of its side, not a track."""
        return group not in FLOATING and (row, side) in self.floating_rows()

    def top_offset(self, row, side, kind):
        """Track heights beside a row of K3.

        K3's own track runs on the side of its row that faces the other side's row, whose plates join the other
        summing node, and the summing-node track of its partner row on the far side of that row.
        """
        half = abs(TOP_TRACK[kind])
        if kind == "s" and (row, side) in self.floating_rows():
            return half if partner_row(row) < row else -half
        if kind == "vg":
            for floating, floating_side in self.floating_rows():
                if floating_side == side and partner_row(floating) == row:
                    return half if row > floating else -half
        return TOP_TRACK[kind]

    def top_net(self, side, group):
        info = GROUPS[self.name][group]
        cap = self.caps[info["cap"][side]]
        top_net = SIDES[self.name][side]["vg"] if info["top"] == "vg" else cap["top"]
        if cap["top"] != top_net:
            raise ValueError(f"{info['cap'][side]}: top plate {cap['top']} is not on {top_net}")
        return top_net

    def draw(self, draw, counts):
        groups = GROUPS[self.name]
        tracks = {}
        bridges = []
        for c, row, side, group in self.units():
            x, y = self.tile(c, row)
            flip = side == "N"
            if group == "spare":
                self.draw_spare(draw, c, row, flip)
                continue
            info = groups[group]
            cap = self.caps[info["cap"][side]]
            top_net = self.top_net(side, group)
            counts[info["cap"][side]] = counts.get(info["cap"][side], 0) + 1
            if self.bridged(row, side, group):
                draw_unit(draw, x, y, flip, None, None)
                self.draw_bridge(draw, c, row, side, group)
                bridges.append((c, min(row, partner_row(row))))
                continue
            top_y = self.top_offset(row, side, info["top"])
            draw_unit(draw, x, y, flip, top_y, info["slot"])
            for net, offset, layer in ((top_net, top_y, MET5), (cap["bottom"], info["slot"], MET2)):
                key = (row, side, net, offset, layer)
                farther = max if side == "P" else min
                tracks[key] = farther(tracks.get(key, x), x)
        self.draw_ring(draw)
        self.draw_mesh(draw, bridges)
        return tracks

    def draw_bridge(self, draw, c, row, side, group):
        """Join both plates of a unit to those of the same group in the partner row, across the gap."""
        other = partner_row(row)
        found = [g for cc, r, s, g in self.units() if (cc, r, s) == (c, other, side)]
        if found != [group]:
            raise ValueError(f"{self.name}: {group} at column {c}, row {row} has no {group} in row {other} to join")
        x, y = self.tile(c, row)
        y_other = self.tile(c, other)[1]
        draw.box(MET4, x - BRIDGE_WIDTH / 2, y, x + BRIDGE_WIDTH / 2, y_other)
        draw.box(MET3, x - BRIDGE_WIDTH / 2, y, x + BRIDGE_WIDTH / 2, y_other)

    def draw_mesh(self, draw, bridges):
        """Met4 on VSS in every gap between tiles, joined to the ring.

        It lies between every pair of top plates and under every top-plate track where that track crosses a
        gap, so a track sees no bottom plate of another branch, and it guards K3's node from the summing nodes
        beside it. The gaps that a bridge crosses keep the wide spacing from it.
        """
        rows = self.rows * 2
        x_left = self.tile(-1, 0)[0]
        x_right = self.tile(self.columns, 0)[0]
        y_bottom = self.tile(0, -1)[1]
        y_top = self.tile(0, rows)[1]
        for c in range(self.columns - 1):
            x_gap = self.tile(c, 0)[0] + PITCH_X / 2
            draw.box(MET4, x_gap - GUARD_WIDTH / 2, y_bottom, x_gap + GUARD_WIDTH / 2, y_top)
        for r in range(rows - 1):
            y_gap = self.tile(0, r)[1] + PITCH_Y / 2
            crossing = sorted(self.tile(c, 0)[0] for c, low in bridges if low == r)
            clear = BRIDGE_WIDTH / 2 + MET4_WIDE_SPACING
            edges = [x_left] + [x for x_bridge in crossing for x in (x_bridge - clear, x_bridge + clear)] + [x_right]
            for x0, x1 in zip(edges[::2], edges[1::2]):
                draw.box(MET4, x0, y_gap - GUARD_WIDTH / 2, x1, y_gap + GUARD_WIDTH / 2)

    def draw_spare(self, draw, c, row, flip):
        """A spare tile is a dummy joined to the nearest dummy column."""
        x, y = self.tile(c, row)
        draw_dummy(draw, x, y)
        draw.box(MET4, x - UNIT / 2, y - UNIT / 2, x + UNIT / 2, y + UNIT / 2)
        if c == 0:
            x_ring = self.tile(-1, row)[0]
            draw.box(MET3, x_ring, y - PLATE_IN, x + PLATE_IN, y + PLATE_IN)
            draw.box(MET4, x_ring, y - UNIT / 2, x, y + UNIT / 2)
            gap = (x_ring + UNIT / 2 + x - UNIT / 2) / 2
        elif c == self.columns - 1:
            x_ring = self.tile(self.columns, row)[0]
            draw.box(MET3, x - PLATE_IN, y - PLATE_IN, x_ring, y + PLATE_IN)
            draw.box(MET4, x, y - UNIT / 2, x_ring, y + UNIT / 2)
            gap = (x_ring - UNIT / 2 + x + UNIT / 2) / 2
        else:
            raise ValueError(f"{self.name}: spare at column {c} is not beside the ring")
        for dy in (-1.5, -0.5, 0.5, 1.5):
            draw.square(VIA3, gap, y + dy, VIA3_WIDTH)

    def draw_ring(self, draw):
        rows = self.rows * 2
        x_left, _ = self.tile(-1, 0)
        x_right, _ = self.tile(self.columns, 0)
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
            for c in (-1, self.columns):
                draw_dummy(draw, *self.tile(c, r))
        for c in range(self.columns):
            for r in (-1, rows):
                draw_dummy(draw, *self.tile(c, r))

        # Ring met3 to met4 in the gaps between dummies
        for r in range(-1, rows):
            y_gap = self.tile(0, r)[1] + PITCH_Y / 2
            for c in (-1, self.columns):
                x_gap = self.tile(c, 0)[0]
                for dx in (-1.0, 0.0, 1.0):
                    draw.square(VIA3, x_gap + dx, y_gap, VIA3_WIDTH)
        for c in range(-1, self.columns):
            x_gap = self.tile(c, 0)[0] + PITCH_X / 2
            for r in (-1, rows):
                y_gap = self.tile(0, r)[1]
                for dy in (-1.0, 0.0, 1.0):
                    draw.square(VIA3, x_gap, y_gap + dy, VIA3_WIDTH)


# Switches

def draw_mos(cell, w, l, y0, kind):
    """One device with horizontal gate; returns the centres of its lower source or drain, gate and upper one."""
    y_gate = y0 + SOURCE_LENGTH
    cell.box(DIFF, 0, y0, w, y0 + 2 * SOURCE_LENGTH + l)
    cell.box(POLY, -POLY_SPACING_DIFF, y_gate, w + POLY_EXTENSION_DIFF, y_gate + l)

    # Gate contact beside the diffusion
    centre = y_gate + l / 2
    head = LICON_WIDTH + 2 * POLY_ENCLOSURE_LICON
    x_licon = -POLY_SPACING_DIFF - head / 2
    cell.box(POLY, -POLY_SPACING_DIFF - head, centre - LICON_WIDTH / 2 - POLY_ENCLOSURE_LICON_END,
             -POLY_SPACING_DIFF, centre + LICON_WIDTH / 2 + POLY_ENCLOSURE_LICON_END)
    cell.square(LICON, x_licon, centre, LICON_WIDTH)
    npc = LICON_WIDTH / 2 + NPC_ENCLOSURE_LICON
    cell.box(NPC, x_licon - npc, centre - npc, x_licon + npc, centre + npc)
    cell.box(LI, x_licon - npc, centre - LICON_WIDTH / 2, x_licon + npc, centre + LICON_WIDTH / 2)
    cell.square(MCON, x_licon, centre, MCON_WIDTH)

    implant = NSDM if kind == "n" else PSDM
    cell.box(implant, -IMPLANT_ENCLOSURE_DIFF, y0 - IMPLANT_ENCLOSURE_DIFF, w + IMPLANT_ENCLOSURE_DIFF,
             y0 + 2 * SOURCE_LENGTH + l + IMPLANT_ENCLOSURE_DIFF)
    low = y0 + SOURCE_LENGTH / 2
    high = y_gate + l + SOURCE_LENGTH / 2
    for y_centre in (low, high):
        contacts(cell, w, y_centre)
    return low, centre, high


def contacts(cell, w, y_centre):
    """A row of licons and mcons along a diffusion strip, with li and a met1 line over them."""
    first = DIFF_ENCLOSURE_LICON + LICON_WIDTH / 2
    room = w - 2 * DIFF_ENCLOSURE_LICON - LICON_WIDTH
    count = int(room / (LICON_WIDTH + LICON_SPACING) + 1e-6) + 1
    for k in range(count):
        cell.square(LICON, first + k * (LICON_WIDTH + LICON_SPACING), y_centre, LICON_WIDTH)
    li_left = DIFF_ENCLOSURE_LICON - LI_ENCLOSURE_LICON
    li_right = first + (count - 1) * (LICON_WIDTH + LICON_SPACING) + LICON_WIDTH / 2 + LI_ENCLOSURE_LICON
    cell.box(LI, li_left, y_centre - LICON_WIDTH / 2, li_right, y_centre + LICON_WIDTH / 2)
    count = int(room / (MCON_WIDTH + MCON_SPACING) + 1e-6) + 1
    for k in range(count):
        cell.square(MCON, first + k * (MCON_WIDTH + MCON_SPACING), y_centre, MCON_WIDTH)
    cell.box(MET1, li_left, y_centre - LINE_WIDTH / 2, w - li_left, y_centre + LINE_WIDTH / 2)


def draw_tap(cell, w, y0, kind):
    cell.box(TAP, 0, y0, w, y0 + TAP_HEIGHT)
    implant = PSDM if kind == "p" else NSDM
    cell.box(implant, -IMPLANT_ENCLOSURE_DIFF, y0 - IMPLANT_ENCLOSURE_DIFF, w + IMPLANT_ENCLOSURE_DIFF,
             y0 + TAP_HEIGHT + IMPLANT_ENCLOSURE_DIFF)
    contacts(cell, w, y0 + TAP_HEIGHT / 2)
    return y0 + TAP_HEIGHT / 2


def draw_switch(draw, x0, y0, flip, sizes):
    """A transmission gate: NMOS over a p-tap, PMOS in its n-well above. Returns pin positions."""
    (n_width, n_length), (p_width, p_length) = sizes["n"], sizes["p"]
    cell = Mirror(draw, x0, y0, flip)
    vss = draw_tap(cell, n_width, 0.0, "p")
    y_nmos = TAP_HEIGHT + TAP_SPACING_DIFF
    a_n, g_n, b_n = draw_mos(cell, n_width, n_length, y_nmos, "n")
    y_nmos_top = y_nmos + 2 * SOURCE_LENGTH + n_length
    well = y_nmos_top + NWELL_SPACING_DIFF
    y_pmos = well + NWELL_ENCLOSURE_DIFF
    b_p, g_p, a_p = draw_mos(cell, p_width, p_length, y_pmos, "p")
    y_pmos_top = y_pmos + 2 * SOURCE_LENGTH + p_length
    y_tap = y_pmos_top + TAP_SPACING_DIFF
    vdd = draw_tap(cell, p_width, y_tap, "n")
    cell.box(NWELL, -NWELL_ENCLOSURE_DIFF, well, p_width + NWELL_ENCLOSURE_DIFF,
             y_tap + TAP_HEIGHT + NWELL_ENCLOSURE_DIFF)
    cell.box(LVTN, -LVTN_ENCLOSURE_GATE, y_nmos - LVTN_ENCLOSURE_GATE, max(n_width, p_width) + LVTN_ENCLOSURE_GATE,
             y_pmos_top + LVTN_ENCLOSURE_GATE)

    # Join B of both devices, and A through met2 past the PMOS
    line_half = LINE_WIDTH / 2
    edge = DIFF_ENCLOSURE_LICON - LI_ENCLOSURE_LICON
    cell.box(MET1, edge, b_n - line_half, min(n_width, p_width) - edge, b_p + line_half)
    x_join = max(n_width, p_width) + 0.6
    pad = (VIA_WIDTH + 2 * VIA_ENCLOSURE_MET1) / 2
    for y in (a_p, a_n, b_p):
        cell.box(MET1, edge, y - line_half, x_join + pad, y + line_half)
    for y in (a_n, a_p):
        draw.via1(cell.x(x_join), cell.y(y))
    cell.box(MET2, x_join - pad, a_n, x_join + pad, a_p)
    x_gate = -POLY_SPACING_DIFF - (LICON_WIDTH / 2 + POLY_ENCLOSURE_LICON) + MCON_WIDTH / 2 + MET1_ENCLOSURE_MCON
    return {
        "A": (cell.x(x_join + pad), cell.y(a_n)), "B": (cell.x(x_join + pad), cell.y(b_p)),
        "G": (cell.x(x_gate), cell.y(g_n)), "GB": (cell.x(x_gate), cell.y(g_p)),
        "VSS": (cell.x(edge), cell.y(vss)), "VDD": (cell.x(edge), cell.y(vdd)),
        "right": cell.x(x_join + pad), "top": cell.y(y_tap + TAP_HEIGHT + NWELL_ENCLOSURE_DIFF),
    }


def draw_fingers(cell, w, l, fingers, y0, kind):
    """Gate fingers across one diffusion, joined by a poly comb on the left. Returns the strip centres, bottom up,
    and the gate contact's height."""
    pitch = SOURCE_LENGTH + l
    height = SOURCE_LENGTH + fingers * pitch
    cell.box(DIFF, 0, y0, w, y0 + height)
    head = LICON_WIDTH + 2 * POLY_ENCLOSURE_LICON
    gates = [y0 + SOURCE_LENGTH + k * pitch for k in range(fingers)]
    for y_gate in gates:
        cell.box(POLY, -POLY_SPACING_DIFF, y_gate, w + POLY_EXTENSION_DIFF, y_gate + l)

    # Contact every finger on the comb, and join the contacts in li
    x_licon = -POLY_SPACING_DIFF - head / 2
    centres = [y_gate + l / 2 for y_gate in gates]
    reach = LICON_WIDTH / 2 + POLY_ENCLOSURE_LICON_END
    cell.box(POLY, -POLY_SPACING_DIFF - head, min(gates[0], centres[0] - reach), -POLY_SPACING_DIFF,
             max(gates[-1] + l, centres[-1] + reach))
    for centre in centres:
        cell.square(LICON, x_licon, centre, LICON_WIDTH)
    npc = LICON_WIDTH / 2 + NPC_ENCLOSURE_LICON
    cell.box(NPC, x_licon - npc, centres[0] - npc, x_licon + npc, centres[-1] + npc)
    cell.box(LI, x_licon - LICON_WIDTH / 2 - LI_ENCLOSURE_LICON, centres[0] - LICON_WIDTH / 2,
             x_licon + LICON_WIDTH / 2 + LI_ENCLOSURE_LICON, centres[-1] + LICON_WIDTH / 2)
    gate = centres[len(centres) // 2]
    cell.square(MCON, x_licon, gate, MCON_WIDTH)

    implant = NSDM if kind == "n" else PSDM
    cell.box(implant, -IMPLANT_ENCLOSURE_DIFF, y0 - IMPLANT_ENCLOSURE_DIFF, w + IMPLANT_ENCLOSURE_DIFF,
             y0 + height + IMPLANT_ENCLOSURE_DIFF)
    strips = [y0 + SOURCE_LENGTH / 2 + k * pitch for k in range(fingers + 1)]
    for y_centre in strips:
        contacts(cell, w, y_centre)
    return strips, gate


def strip_via(draw, cell, x, y):
    """A via1 on a source or drain strip, its met1 pad no taller than the strip's line."""
    draw.square(VIA1, cell.x(x), cell.y(y), VIA_WIDTH)
    half = VIA_WIDTH / 2 + VIA_ENCLOSURE_MET1
    cell.box(MET1, x - half, y - LINE_WIDTH / 2, x + half, y + LINE_WIDTH / 2)


def draw_widegate(draw, x0, y0, flip, sizes, fingers):
    """A transmission gate of several fingers a device, NMOS over a p-tap, PMOS in its n-well above.

    The even strips of both devices are A and the odd ones B, each set joined by a met2 bar over the diffusion.
    """
    (n_width, n_length), (p_width, p_length) = sizes["n"], sizes["p"]
    cell = Mirror(draw, x0, y0, flip)
    vss = draw_tap(cell, n_width, 0.0, "p")
    y_nmos = TAP_HEIGHT + TAP_SPACING_DIFF
    n_strips, g_n = draw_fingers(cell, n_width, n_length, fingers["n"], y_nmos, "n")
    y_nmos_top = y_nmos + SOURCE_LENGTH + fingers["n"] * (SOURCE_LENGTH + n_length)
    well = y_nmos_top + NWELL_SPACING_DIFF
    y_pmos = well + NWELL_ENCLOSURE_DIFF
    p_strips, g_p = draw_fingers(cell, p_width, p_length, fingers["p"], y_pmos, "p")
    y_pmos_top = y_pmos + SOURCE_LENGTH + fingers["p"] * (SOURCE_LENGTH + p_length)
    y_tap = y_pmos_top + TAP_SPACING_DIFF
    vdd = draw_tap(cell, p_width, y_tap, "n")
    top = y_tap + TAP_HEIGHT + NWELL_ENCLOSURE_DIFF
    cell.box(NWELL, -NWELL_ENCLOSURE_DIFF, well, p_width + NWELL_ENCLOSURE_DIFF, top)
    cell.box(LVTN, -LVTN_ENCLOSURE_GATE, y_nmos - LVTN_ENCLOSURE_GATE, max(n_width, p_width) + LVTN_ENCLOSURE_GATE,
             y_pmos_top + LVTN_ENCLOSURE_GATE)

    # Join the strips of each terminal
    width = min(n_width, p_width)
    bars = {"A": width - 0.7, "B": width - 1.7}
    strips = n_strips + p_strips
    for pin, x_bar in bars.items():
        own = [y for k, y in enumerate(n_strips) if k % 2 == (pin == "B")]
        own += [y for k, y in enumerate(p_strips) if k % 2 == (pin == "B")]
        for y in own:
            strip_via(draw, cell, x_bar, y)
        pad = VIA_WIDTH / 2 + VIA_ENCLOSURE_MET2
        cell.box(MET2, x_bar - pad, min(own) - pad, x_bar + pad, max(own) + pad)

    # Leave A from the top strip and B from the one below it, each along its own strip
    edge = DIFF_ENCLOSURE_LICON - LI_ENCLOSURE_LICON
    x_gate = -POLY_SPACING_DIFF - (LICON_WIDTH / 2 + POLY_ENCLOSURE_LICON) + MCON_WIDTH / 2 + MET1_ENCLOSURE_MCON
    x_head = -POLY_SPACING_DIFF - (LICON_WIDTH + 2 * POLY_ENCLOSURE_LICON) / 2
    for y in (g_n, g_p):
        half = MCON_WIDTH / 2 + MET1_ENCLOSURE_MCON
        cell.box(MET1, x_head - half, y - LINE_WIDTH / 2, x_head + half, y + LINE_WIDTH / 2)
    if len(strips) < 2:
        raise ValueError("a wide gate needs at least one finger a device")
    return {
        "A": (cell.x(width - edge), cell.y(p_strips[-1])), "B": (cell.x(width - edge), cell.y(p_strips[-2])),
        "G": (cell.x(x_gate), cell.y(g_n)), "GB": (cell.x(x_gate), cell.y(g_p)),
        "VSS": (cell.x(edge), cell.y(vss)), "VDD": (cell.x(edge), cell.y(vdd)),
        "right": cell.x(width - edge), "top": cell.y(top),
    }


def draw_resistor(draw, x0, y0, flip, width, length):
    """A res_high_po lying along x, its heads as the kit's generator draws them. Returns pin positions."""
    if width not in RES_MCON_ROWS:
        raise ValueError(f"no drawing for a res_high_po {width} um wide")
    rows = RES_MCON_ROWS[width]
    cell = Mirror(draw, x0, y0, flip)
    half = length / 2
    rpm_side = max(RES_RPM_SIDE, (RES_RPM_WIDTH - width) / 2)
    centre_x = RES_RPM_END + half
    centre_y = RES_CLEARANCE + width / 2 + rpm_side
    def box(layer, x_half, y_half):
        cell.box(layer, centre_x - x_half, centre_y - y_half, centre_x + x_half, centre_y + y_half)

    box(POLY, half + RES_HEAD, width / 2)
    box(POLYRES, half, width / 2)
    box(RPM, half + RES_RPM_END, width / 2 + rpm_side)
    box(PSDM, half + RES_PSDM_END, width / 2 + RES_PSDM_SIDE)
    box(NPC, half + RES_NPC_END, width / 2 + RES_NPC_SIDE)

    # Contact slot, li and met1 at each head
    heads = {}
    for pin, sign in (("A", -1), ("B", 1)):
        inner = centre_x + sign * half
        outer = inner + sign * RES_SLOT
        cell.box(LICON, inner, centre_y - RES_SLOT_WIDTH / 2, outer, centre_y + RES_SLOT_WIDTH / 2)
        cell.box(LI, inner - sign * LI_ENCLOSURE_LICON, centre_y - width / 2, inner + sign * RES_HEAD,
                 centre_y + width / 2)
        count = int((RES_SLOT - MCON_WIDTH) / RES_MCON_PITCH + 1e-6) + 1
        first = inner + sign * RES_MCON_START
        for k in range(count):
            for offset in rows:
                cell.square(MCON, first + sign * k * RES_MCON_PITCH, centre_y + offset, MCON_WIDTH)
        metal_half = max(rows) + MCON_WIDTH / 2 + MET1_ENCLOSURE_MCON
        cell.box(MET1, inner - sign * RES_MET1_INNER, centre_y - metal_half, inner + sign * (RES_SLOT + RES_MET1_OUTER),
                 centre_y + metal_half)
        heads[pin] = (cell.x(inner + sign * RES_SLOT / 2), cell.y(centre_y))
    top = centre_y + width / 2 + rpm_side + RES_CLEARANCE
    return {**heads, "top": cell.y(top)}


def line(draw, layer, x0, y, x1, width=0.3):
    draw.box(layer, x0, y - width / 2, x1, y + width / 2)


def column(draw, x_gates, y0, flip, names, switches, sizes, spines, phases, wires):
    """Stack switches; gate and supply lines run to the phase spines, A and B to the signal spines."""
    y = y0
    top = y0
    for name in names:
        instance = switches[name]
        kind = instance["kind"]
        if kind == "widegate":
            pins = draw_widegate(draw, x_gates, y, flip, sizes[kind], sizes[f"{kind}_fingers"])
        else:
            pins = draw_switch(draw, x_gates, y, flip, sizes[kind])
        for pin in ("G", "GB", "VDD", "VSS"):
            net = instance["pins"][pin]
            x, y_pin = pins[pin]
            line(draw, MET1, x, y_pin, phases[net])
            draw.via1(phases[net], y_pin)
            wires.setdefault(net, []).append(y_pin)
        for pin in ("A", "B"):
            net = instance["pins"][pin]
            x, y_pin = pins[pin]
            x_spine, layer = spines[net]
            line(draw, MET1, x, y_pin, x_spine)
            draw.stack(x_spine, y_pin, MET1, layer)
            wires.setdefault(net, []).append(y_pin)
        top = pins["top"]
        if kind == "widegate":
            y = top + TAP_SPACING_DIFF
        else:
            y += CELL_H
    return top


# Top level

def build(spice, out):
    ports, caps, switches = read_core(spice)
    sizes = read_switch_sizes(spice)
    library = gdstk.Library("blellip", unit=1e-6, precision=1e-9)
    cell = library.new_cell("core")
    draw = Drawing(cell)

    arrays = {"int1": Array("int1", int1_pattern(), 10, 16, caps),
              "int2": Array("int2", int2_pattern(), 10, 17, caps)}

    # Place left to right: phase spines, switch column, spines, array, and the same mirrored
    n_width, p_width = sizes["tgate"]["n"][0], sizes["tgate"]["p"][0]
    column_width = max(n_width, p_width) + 0.76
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

    # K1A's resistors under the INT1 array, the far head crossing the near one on met2
    for side, name in RESISTORS.items():
        instance = switches[name]
        x_gates, spines = plan[("int1", side)]
        x_inner = spines["VREF"][0]
        x0 = x_inner + RESISTOR_GAP if side == "P" else x_inner - RESISTOR_GAP
        pins = draw_resistor(draw, x0, bus_top + 0.5, side == "N", instance["w"], instance["l"])
        for pin, low in (("A", MET1), ("B", MET2)):
            net = instance["pins"][pin]
            x, y_pin = pins[pin]
            x_spine, layer = spines[net]
            if low == MET2:
                draw.via1(x, y_pin)
            line(draw, low, x, y_pin, x_spine)
            draw.stack(x_spine, y_pin, low, layer)
            wires[("int1", side)].setdefault(net, []).append(y_pin)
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
        for spine, (x_spine, layer) in spines.items():
            net = net_of(spine)
            ys = list(wires[(name, side)].get(spine, []))
            ys += array_rows(array, side, spine)
            if spine in ("VREF", "GUARD"):
                ys.append(array.top - PLATE_IN)
            if net in bus:
                ys.append(bus[net])
            if not ys:
                raise ValueError(f"{name} {side}: spine {spine} connects nothing")
            width, reach = (1.2, 0.7) if layer == MET4 else (0.6, 0.3)
            draw.box(layer, x_spine - width / 2, min(ys) - reach, x_spine + width / 2, max(ys) + reach)
            if net in bus:
                draw.stack(x_spine, bus[net], MET1, layer)
                spans.setdefault(net, []).append(x_spine)
            if spine.startswith("VG"):
                draw.label(layer, net, x_spine, min(ys))

    # VREF shield in met4 over the bottom-plate spines, under the top-plate tracks that cross them
    for (name, side), (x_gates, spines) in plan.items():
        array = arrays[name]
        top_spines = [x_spine for x_spine, layer in spines.values() if layer == MET4]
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
        for net, x_spine in group.items():
            ys = list(wires[key].get(net, []))
            ys.append(bus[net])
            draw.box(MET2, x_spine - 0.2, min(ys) - 0.2, x_spine + 0.2, max(ys) + 0.2)
            draw.via1(x_spine, bus[net])
            spans.setdefault(net, []).append(x_spine)

    # Dummy rings to VSS
    for array in arrays.values():
        x_spine = array.tile(1, 0)[0] + PITCH_X / 2
        draw.box(MET3, x_spine - 0.3, bus["VSS"], x_spine + 0.3, array.bottom + 0.5)
        draw.stack(x_spine, bus["VSS"], MET1, MET3)
        spans["VSS"].append(x_spine)

    # Hold and VREF decoupling under the bus
    y_below = min(bus.values()) - 2.5
    draw_hold(draw, arrays["int2"], y_below, switches, sizes, caps, bus, spans)
    draw_decap(draw, arrays["int1"], y_below, caps, bus, spans)
    counts["xcref"] = 1
    for side in ("P", "N"):
        counts[HOLD[side][1]] = 1

    # Bus tracks over the span of their drops, labelled at their left end
    for net, x_vss in spans.items():
        y = bus[net]
        x0, x1 = min(x_vss) - 0.5, max(x_vss) + 0.5
        line(draw, MET1, x0, y, x1, width=0.4)
        if net in ports:
            draw.label(MET1, net, x0 + 0.2, y)

    check_counts(caps, counts)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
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
    """Heights of the row tracks that reach a spine."""
    ys = []
    for c, row, s, group in array.units():
        if s != side or group == "spare" or array.bridged(row, s, group):
            continue
        info = GROUPS[array.name][group]
        cap = array.caps[info["cap"][side]]
        y = array.tile(c, row)[1]
        if array.top_net(side, group) == net:
            ys.append(y + array.top_offset(row, side, info["top"]))
        if cap["bottom"] == net:
            ys.append(y + info["slot"])
    return ys


def draw_tracks(draw, array, tracks, plan):
    """Row tracks from the farthest unit of their net out to the net's spine."""
    for (row, side, net, offset, layer), x_far in tracks.items():
        y = array.tile(0, row)[1] + offset
        x_spine, spine_layer = plan[(array.name, side)][1][net]
        out = -1 if side == "P" else 1
        if layer == MET5:
            if spine_layer != MET4:
                raise ValueError(f"{net}: top-plate spine must be met4")
            reach = VIA4_WIDTH / 2 + MET5_ENCLOSURE_VIA4
            draw.box(MET5, x_spine + out * reach, y - MET5_WIDTH / 2, x_far - out * (UNIT_VIA4_X[1] + reach),
                     y + MET5_WIDTH / 2)
            draw.square(VIA4, x_spine, y, VIA4_WIDTH)
        else:
            draw.box(MET2, x_spine + out * 0.2, y - 0.15, x_far + out * (UNIT_VIA2_X - VIA2_WIDTH), y + 0.15)
            draw.via2(x_spine, y)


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
        local = {nets[pin]: x_spines + j * PHASE_PITCH for j, pin in enumerate(("G", "GB", "VSS", "VDD"))}
        x_gates = x_spines + 3 * PHASE_PITCH + PHASE_GAP
        y_cell = y_top - CELL_H
        pins = draw_switch(draw, x_gates, y_cell, False, sizes[switches[gate]["kind"]])
        low = {}
        for pin in ("G", "GB", "VDD", "VSS"):
            x, y = pins[pin]
            line(draw, MET1, x, y, local[nets[pin]])
            draw.via1(local[nets[pin]], y)
            low[nets[pin]] = y

        # A to its own spine up to the bus; B to the capacitor's top plate
        x_a_spine = pins["right"] + 1.0
        local[nets["A"]] = x_a_spine
        x_a_pin, y_a_pin = pins["A"]
        line(draw, MET1, x_a_pin, y_a_pin, x_a_spine)
        draw.via1(x_a_spine, y_a_pin)
        low[nets["A"]] = y_a_pin
        x_b_pin, y_b_pin = pins["B"]
        x_top_join = x_a_spine + 1.0
        line(draw, MET1, x_b_pin, y_b_pin, x_top_join)
        draw.stack(x_top_join, y_b_pin, MET1, MET4)
        x_plate = x_spines - 1.0
        y_plate_top = y_cell - 4.5
        plate(draw, x_plate, y_plate_top - size, size, pitch=2.0)
        draw.box(MET4, x_top_join - 0.3, y_plate_top - 1.0, x_top_join + 0.3, y_b_pin + 0.2)
        draw.label(MET4, caps[cap]["top"], x_plate + size / 2, y_plate_top - size / 2)

        # Bottom plate to the VSS spine through a met3 tab
        y_tab = y_cell - 3.0
        x_spine = local["VSS"]
        draw.box(MET3, x_spine - 0.3, y_plate_top, x_spine + 0.3, y_tab + 0.2)
        draw.via2(x_spine, y_tab)
        low["VSS"] = y_tab
        for net, x_spine in local.items():
            draw.box(MET2, x_spine - 0.2, low[net] - 0.2, x_spine + 0.2, bus[net] + 0.2)
            draw.via1(x_spine, bus[net])
            spans.setdefault(net, []).append(x_spine)


def plate(draw, x0, y0, size, pitch):
    """A single MIM plate with a via3 grid to its met4."""
    enclosure = MET3_ENCLOSURE_CAPM
    draw.box(MET3, x0 - enclosure, y0 - enclosure, x0 + size + enclosure, y0 + size + enclosure)
    draw.box(CAPM, x0, y0, x0 + size, y0 + size)
    draw.box(MET4, x0, y0, x0 + size, y0 + size)
    count = int((size - 2 * MET3_ENCLOSURE_CAPM - VIA3_WIDTH) / pitch) + 1
    margin = (size - (count - 1) * pitch) / 2
    for i in range(count):
        for j in range(count):
            draw.square(VIA3, x0 + margin + i * pitch, y0 + margin + j * pitch, VIA3_WIDTH)


def draw_decap(draw, array, y_top, caps, bus, spans):
    cap = caps["xcref"]
    if cap["top"] != "VREF" or cap["bottom"] != "VSS":
        raise ValueError("xcref: expected VREF over VSS")
    size = cap["w"]
    x0 = (array.left + array.right) / 2 - size / 2
    y1 = y_top - 1.0
    plate(draw, x0, y1 - size, size, pitch=3.0)

    # Top plate up to the VREF track, bottom plate up to the VSS track
    x_vref = x0 + size / 2
    draw.box(MET4, x_vref - 0.3, y1 - 1.0, x_vref + 0.3, bus["VREF"] + 0.2)
    draw.stack(x_vref, bus["VREF"], MET1, MET4)
    spans["VREF"].append(x_vref)
    x_vss = x0 + 5.0
    draw.box(MET3, x_vss - 0.3, y1 + MET3_ENCLOSURE_CAPM - MET3_PAD, x_vss + 0.3, bus["VSS"] + 0.2)
    draw.stack(x_vss, bus["VSS"], MET1, MET3)
    spans["VSS"].append(x_vss)


def check_counts(caps, counts):
    for name, cap in caps.items():
        want = cap["m"]
        if counts.get(name, 0) != want:
            raise ValueError(f"{name}: drew {counts.get(name, 0)} of {want} units")


def main():
    parser = argparse.ArgumentParser(description="Draw the core from its netlist")
    parser.add_argument("--spice", type=pathlib.Path, default=ROOT / "circuits" / "core.spice")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "layout" / "core.gds")
    options = parser.parse_args()
    print(f"core: reading {options.spice}")
    build(options.spice, options.out)
    print(f"core: wrote {options.out}")


if __name__ == "__main__":
    main()
