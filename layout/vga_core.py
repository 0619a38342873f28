import argparse
import math
import os
import sys
from pathlib import Path

KLAYOUT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KLAYOUT))
sys.path[:0] = [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUTPUT = Path(__file__).resolve().parent.parent / "build" / "gds"

# SWITCH SIZES
FINGER = 20.0               # switch finger width, um
LENGTH = "0.45u"            # switch gate length
BYPASS_FINGERS = 50         # the single compared bypass switch

# ATTENUATOR SIZES
# Equal to circuits/vga_attenuator.spice, in um, so a change there must be copied here by hand.
SERIES_12DB_WIDTH = 4.420   # 12 dB series arm
SECTIONS = [
    {"bypass": 29, "arm": 5, "series": (66.465, 1.270), "shunt_a": (9.020, 1.280),
     "shunt_b": (1.720, 1.250), "mid_a": (4.0, 1), "mid_b": (6.0, 1), "comp_cap": 23.465,
     "series_cap": None, "shunt_cap_a": 8.595, "shunt_cap_b": 8.595},
    {"bypass": 27, "arm": 3, "series": (15.925, 1.270), "shunt_a": (6.250, 1.270),
     "shunt_b": (2.090, 1.245), "mid_a": (11.0, 1), "mid_b": (7.0, 1), "comp_cap": 23.355,
     "series_cap": None, "shunt_cap_a": 17.860, "shunt_cap_b": 17.860},
    {"bypass": 28, "arm": 3, "series": (SERIES_12DB_WIDTH, 1.285), "shunt_a": (4.695, 1.270),
     "shunt_b": (4.995, 1.285), "mid_a": (10.0, 6), "mid_b": (10.0, 6), "comp_cap": 22.595,
     "series_cap": None, "shunt_cap_a": 3.620, "shunt_cap_b": 3.620},
]
DRIVES = [  # rppd lengths at w = 0.5 um
    {"comp_up": 47.87, "comp_down": 28.61, "true_up": 87.92, "true_down": 212.30},
    {"comp_up": 47.87, "comp_down": 28.61, "true_up": 87.92, "true_down": 212.30},
    {"comp_up": 49.31, "comp_down": 29.48, "true_up": 90.56, "true_down": 218.68},
]
FEED_WIDTH = 0.5
GATE_FEED = 38.2            # bypass and arm gates
MIDPOINT_FEED = 76.8        # each half's feed of a midpoint gate
PULL_DOWN = {"w": "0.5u", "l": "53.5u", "b": "9"}    # rhigh, 1.6 Mohm
HOLDS = {"n0": (1.0, 7.43), "n1": (0.5, 19.0), "n2": (0.5, 19.0), "at": (1.0, 7.43)}   # w, l to vss
INPUT_CAP = 75.0
INPUT_CAPS = 4              # a row
INPUT_ROWS = 1
SHUNT_CAP_LENGTH = 13.0     # shunt arm capacitors, in the band between the axis and the bars
DRIVER_PMOS = {"w": "4u", "l": "0.45u", "ng": "2"}
DRIVER_NMOS = {"w": "2u", "l": "0.45u", "ng": "1"}

# INPUT STAGE SIZES
# Equal to circuits/vga_input_stage.spice, so a change there must be copied here by hand.
STAGE_SIZES = {
    "hbt": {"Nx": "4"},
    "emitter": {"w": "7.27u", "l": "0.76u"},      # 33 ohm, one per HBT
    "load": {"w": "4u", "l": "1.76u"},            # 125 ohm
    "feedback": {"w": "1.35u", "l": "2.16u"},     # 445 ohm
    "base_feed": {"w": "2u", "l": "11.41u"},      # 1.5 kohm from vb1
    "rail": {"w": "20u", "l": "9.45u"},           # 125 ohm from the header, shared
    "header": {"w": "10u", "l": "0.45u", "m": 40},  # PMOS, m fingers of w in one row
    "wake_p": {"w": "0.5u", "l": "0.45u", "ng": "1"},
    "wake_n": {"w": "1u", "l": "0.45u", "ng": "1"},
    "hold": {"w": "0.5u", "l": "20u", "ng": "1"},     # weak, about 150 kohm
    "boost": {"w": "10u", "l": "0.45u", "ng": "1"},   # across each base feed
    "clamp": {"w": "10u", "l": "0.45u", "ng": "1"},   # input to vss
    "input_cap": {"w": "75u", "l": "75u"},
    "feedback_cap": {"w": "36.5u", "l": "36.5u"},
    "rail_cap": {"w": "75u", "l": "75u"},          # one per half
}
STAGE_INPUT_CAPS = 4
STAGE_FEEDBACK_CAPS = 2
STAGE_ROW = "ABBA" * 5 + "AB"                      # A positive, B negative, 11 each

# INPUT STAGE FLOORPLAN
STAGE_GAP = 0.6           # between devices
STAGE_BUS = 3.0           # collector and base buses
STAGE_RING = 1.0          # ptap ring
STAGE_CAP_GAP = 2.0       # between MIM plates
STAGE_INPUT_ROWS = 1      # input block, each row above the last
STAGE_RISER = 2.0         # collector riser to its bus
STAGE_HEADER_BUS = 3.5    # header source and drain buses
STAGE_TRACK = 1.0         # power-down track pitch

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
THICKOX = (44, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), TOPMETAL1: (126, 25)}

# MOS ROW GEOMETRY OF THE KIT'S nmosHV
PITCH = 0.83                # gate pitch
STRAP = 0.30                # Metal1 over each diffusion strip, wider than the kit's 0.16
BUS = 6.0                   # height of the source and drain buses
RING = 0.8                  # ptap ring width


GRID = 0.005

METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
METAL_LAYERS = {"M1": 8, "M2": 10, "M3": 30, "M4": 50, "M5": 67, "TM1": 126, "TM2": 134}
MIN_WIDTH = {"M1": 0.16, "M2": 0.2, "M3": 0.2, "M4": 0.2, "M5": 0.2, "TM1": 1.64, "TM2": 2.0}
VIAS = [  # layer, size, space, enclosure
    (19, 0.19, 0.22, 0.05), (29, 0.19, 0.22, 0.05), (49, 0.19, 0.22, 0.05),
    (66, 0.19, 0.22, 0.05), (125, 0.42, 0.42, 0.42), (133, 0.9, 1.06, 0.5)]
ARRAY_SPACE = {19: 0.29, 29: 0.29, 49: 0.29, 66: 0.29}   # more than three rows and columns
MIRROR = db.DCplxTrans(1, 0, True, 0, 0)
TURN = db.DCplxTrans(1, 90, False, 0, 0)


layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def snap(value):
    return round(value / GRID) * GRID


def layer(pair):
    return layout.layer(*pair)


def box(cell, pair, left, bottom, right, top):
    left, bottom, right, top = (snap(value) for value in (left, bottom, right, top))
    cell.shapes(layer(pair)).insert(db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))


def pcell(cell, name, x, y, mirror=False, **parameters):
    device = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    rotation = db.DTrans.M0 if mirror else db.DTrans.R0
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(rotation, x, y)))
    return device


def stack(cell, left, bottom, right, top, bottom_layer="Metal1", top_layer="TopMetal1"):
    """A via stack filling the box, with Metal1 and the top layer drawn over the whole box."""
    # arrays past three vias need wider spacing, so count on the larger pitch
    columns = max(1, int((right - left - 0.1) / 0.48))
    rows = max(1, int((top - bottom - 0.1) / 0.48))
    top_columns = max(1, int((right - left - 0.8) / 1.0))
    top_rows = max(1, int((top - bottom - 0.8) / 1.0))
    device = layout.create_cell("via_stack", "SG13_dev", {
        "b_layer": bottom_layer, "t_layer": top_layer, "vn_columns": columns, "vn_rows": rows,
        "vt1_columns": top_columns, "vt1_rows": top_rows})
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans((left + right) / 2, (bottom + top) / 2)))
    box(cell, METAL1, left, bottom, right, top)
    if top_layer in ("Metal2", "TopMetal1"):
        box(cell, {"Metal2": METAL2, "TopMetal1": TOPMETAL1}[top_layer], left, bottom, right, top)


def ring(cell, left, bottom, right, top):
    """A ptap ring whose inner edge is the given box."""
    outer = (left - RING, bottom - RING, right + RING, top + RING)
    for pair in (ACTIV, METAL1):
        region = db.Region(db.DBox(*outer).to_itype(layout.dbu)) - db.Region(db.DBox(left, bottom, right, top).to_itype(layout.dbu))
        cell.shapes(layer(pair)).insert(region)
    grown = db.Region(db.DBox(outer[0] - 0.1, outer[1] - 0.1, outer[2] + 0.1, outer[3] + 0.1).to_itype(layout.dbu))
    cell.shapes(layer(PSD)).insert(grown - db.Region(db.DBox(left + 0.1, bottom + 0.1, right - 0.1, top - 0.1).to_itype(layout.dbu)))
    middle = RING / 2
    sides = [(left - middle, bottom - middle, right + middle, bottom - middle),
             (left - middle, top + middle, right + middle, top + middle),
             (left - middle, bottom + 0.2, left - middle, top - 0.2),
             (right + middle, bottom + 0.2, right + middle, top - 0.2)]
    for x0, y0, x1, y1 in sides:
        count = int(max(x1 - x0, y1 - y0) / 0.36)
        for index in range(count):
            x = snap(x0 + (x1 - x0) * (index + 0.5) / count)
            y = snap(y0 + (y1 - y0) * (index + 0.5) / count)
            box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def label(cell, pair, name, x, y):
    cell.shapes(layer(TEXT[pair])).insert(db.DText(name, db.DTrans(x, y)))


# SWITCH
def switch(cell, x, y, fingers, finger=FINGER, bus=BUS, top_layer="TopMetal1", widen=0.0):
    """One row of fingers at (x, y) with its buses stacked up to top_layer, widen past its right end.

    Returns the named points: drain bus (top), source bus (bottom), gate pad and the
    inner box that the ring must clear.
    """
    pcell(cell, "nmosHV", x, y, w=f"{fingers * finger:.2f}u", l=LENGTH, ng=fingers)
    length = fingers * PITCH + 0.30

    # strips, odd ones up to the drain bus, even ones down to the source bus
    # Metal1 alone, because Metal2 over the strips doubled the source-drain coupling
    for index in range(fingers + 1):
        centre = x + 0.15 + index * PITCH
        if index % 2:
            box(cell, METAL1, centre - STRAP / 2, y, centre + STRAP / 2, y + finger + 1.0)
        else:
            box(cell, METAL1, centre - STRAP / 2, y - 1.0, centre + STRAP / 2, y + finger)

    # gate bar under the row, contacted at its left end
    box(cell, GATPOLY, x - 2.0, y - 0.68, x + (fingers - 1) * PITCH + 0.79, y - 0.18)
    box(cell, CONT, x - 1.6, y - 0.51, x - 1.44, y - 0.35)
    box(cell, METAL1, x - 2.7, y - 0.6, x - 1.34, y - 0.26)
    stack(cell, x - 2.7, y - 0.6, x - 2.2, y - 0.26, top_layer="Metal2")
    box(cell, THICKOX, x - 2.1, y - 0.95, x + length + 0.27, y + finger + 0.52)

    drain = (x, y + finger + 1.0, x + length + widen, y + finger + 1.0 + bus)
    source = (x, y - 1.0 - bus, x + length + widen, y - 1.0)
    stack(cell, *drain, top_layer=top_layer)
    stack(cell, *source, top_layer=top_layer)
    return {"drain": drain, "source": source, "gate": (x - 2.45, y - 0.43),
            "inner": (x - 2.3, y - 1.0 - bus, x + length + widen + 0.3, y + finger + 1.0 + bus)}


def bypass_switch(fingers, finger):
    cell = layout.create_cell("vga_bypass_switch")
    points = switch(cell, 0.0, 0.0, fingers, finger)
    left, bottom, right, top = points["inner"]
    ring(cell, left - 1.5, bottom - 1.5, right + 1.5, top + 1.5)

    # ports, the drain led out left and the source right on TopMetal1
    outer_left = left - 1.5 - RING - 3.0
    outer_right = right + 1.5 + RING + 3.0
    drain = points["drain"]
    source = points["source"]
    box(cell, TOPMETAL1, outer_left, drain[1], drain[0] + 2.0, drain[3])
    box(cell, TOPMETAL1, source[2] - 2.0, source[1], outer_right, source[3])
    gate_x, gate_y = points["gate"]
    box(cell, METAL2, outer_left, gate_y - 0.17, gate_x, gate_y + 0.17)
    label(cell, TOPMETAL1, "d", outer_left + 1.0, (drain[1] + drain[3]) / 2)
    label(cell, TOPMETAL1, "s", outer_right - 1.0, (source[1] + source[3]) / 2)
    label(cell, METAL2, "g", outer_left + 0.2, gate_y)
    label(cell, METAL1, "vss", left - 1.5 - RING / 2, (bottom + top) / 2)
    return cell


def write(cell):
    OUTPUT.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(str(OUTPUT / f"{cell.name}.gds"), options)


# PLACEMENT HELPERS

def grid_box(left, bottom, right, top):
    return db.DBox(snap(left), snap(bottom), snap(right), snap(top))


def extent(device, layer, datatype=0):
    layout = device.layout()
    return db.Region(device.begin_shapes_rec(layout.layer(layer, datatype))).bbox().to_dtype(layout.dbu)


def pins(device, transform):
    layout = device.layout()
    region = db.Region(device.begin_shapes_rec(layout.layer(8, 2))).merged()
    return [transform * polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def cap_at(device, left, bottom):
    """Puts a cmim with the lower left corner of its MIM plate at (left, bottom)."""
    mim = extent(device, 36)
    return db.DCplxTrans(1, 0, False, snap(left - mim.left), snap(bottom - mim.bottom))


def upright_at(device, left, bottom):
    outline = extent(device, 111)
    return db.DCplxTrans(1, 0, False, snap(left - outline.left), snap(bottom - outline.bottom))


def turned_at(device, left, bottom):
    """Puts an rppd with its body along x and the lower left corner of its outline at (left, bottom)."""
    outline = TURN * extent(device, 111)
    return db.DCplxTrans(1, 90, False, snap(left - outline.left), snap(bottom - outline.bottom))


def hanging_at(device, left, top):
    """Puts a resistor upside down with the top left corner of its outline at (left, top)."""
    outline = db.DCplxTrans(1, 180, False, 0, 0) * extent(device, 111)
    return db.DCplxTrans(1, 180, False, snap(left - outline.left), snap(top - outline.top))


class Half:
    """Draws in the positive half's coordinates; the negative half is its mirror image about y = 0."""

    def __init__(self, cell, flipped):
        self.cell = cell
        self.layout = cell.layout()
        self.flip = MIRROR if flipped else db.DCplxTrans()

    def rect(self, metal, box):
        self.cell.shapes(self.layout.layer(METAL_LAYERS[metal], 0)).insert(self.flip * box)

    def stack(self, box, bottom, top):
        low, high = METALS.index(bottom), METALS.index(top)
        for metal in METALS[low:high + 1]:
            if min(box.width(), box.height()) < MIN_WIDTH[metal] - 1e-9:
                raise ValueError(f"stack {box} is narrower than {metal} allows")
            self.rect(metal, box)
        for index in range(low, high):
            layer, size, space, margin = VIAS[index]

            def fit(space):
                return (math.floor((box.width() - 2 * margin + space) / (size + space) + 1e-9),
                        math.floor((box.height() - 2 * margin + space) / (size + space) + 1e-9))

            columns, rows = fit(space)
            if columns > 3 and rows > 3 and layer in ARRAY_SPACE:
                space = ARRAY_SPACE[layer]
                columns, rows = fit(space)
            if columns < 1 or rows < 1:
                raise ValueError(f"stack {box} holds no via above {METALS[index]}")
            left = snap(box.center().x - (columns * (size + space) - space) / 2)
            bottom = snap(box.center().y - (rows * (size + space) - space) / 2)
            shapes = self.cell.shapes(self.layout.layer(layer, 0))
            for column in range(columns):
                for row in range(rows):
                    x, y = left + column * (size + space), bottom + row * (size + space)
                    shapes.insert(self.flip * grid_box(x, y, x + size, y + size))

    def place(self, device, transform):
        """Places a PCell and returns its Metal1 pins in this half's coordinates."""
        self.cell.insert(db.DCellInstArray(device.cell_index(), self.flip * transform))
        return pins(device, transform)

    def label(self, metal, box, name):
        text = db.DText(name, db.DTrans((self.flip * box).center()))
        self.cell.shapes(self.layout.layer(METAL_LAYERS[metal], 25)).insert(text)

    def shape(self, pair, box):
        self.cell.shapes(self.layout.layer(*pair)).insert(self.flip * box)

    def port(self, metal, box, name):
        layer, placed = METAL_LAYERS[metal], self.flip * box
        self.cell.shapes(self.layout.layer(layer, 0)).insert(placed)
        self.cell.shapes(self.layout.layer(layer, 2)).insert(placed)
        self.cell.shapes(self.layout.layer(layer, 2)).insert(db.DText(name, db.DTrans(placed.center())))


# ATTENUATOR FLOORPLAN
# Heights are those of the positive half, in um from the axis; the negative half is its mirror image.
SHUNT_Y = 14.0              # shunt arm bodies
BAR_Y = 16.2                # node bars start
SERIES_PAD = (18.5, 24.5)   # far end of each series arm
SERIES_Y = 25.4             # series arm bodies
ARM_PAD = (27.9, 33.9)      # near end of each series arm
ROW_Y = 48.3                # switch rows
ROW_BUS = 10.0              # tall buses for more vias, which the series resistance needs
RAIL = (80.8, 82.8)         # vss over the top of the rings
HOLD_Y = 84.1
CAP_Y = 25.0                # input block
SHUNT_CAP_Y = 1.5
COMP_CAP_Y = 85.5
SERIES_CAP_Y = 112.0        # clears the largest compensation MIM
BAR_TOP = 116.5
FEED_TOP = 162.5            # gate feed resistors end here
TRUE_BUS = (165.5, 166.5)
COMP_BUS = (168.0, 169.0)
CHANNEL = 11.0              # node bar to arm ring, holds the crossing lines
ROW_GAP = 10.0              # arm row to bypass row
ARM_WIDEN = 4.0             # bus past the arm row's end
BYPASS_WIDEN = 4.0
MIDPOINT_BUS = 2.0
RING_LEFT = 4.6             # row origin to the outer edge of its ring, gate side
RING_RIGHT = 2.6            # end of a row's buses to the outer edge of its ring
GATE_LINE = 2.45            # gate pad centre, left of the row origin

# DRIVER FLOORPLAN, above the positive half
PULL_TOP = 185.0            # top of the code pull-downs, which hang into the free corner
PULL_PITCH = 8.0
LOW_TRACK_Y = 186.5
DEVICE_Y = 199.5
HIGH_TRACK_Y = 204.5
TRACK_PITCH = 1.5
RESISTOR_PITCH = 3.0
RESISTOR_X = 110.0


def rppd(width, length):
    # Lengths are drawn on the 5 nm grid, so an arm of 1.269 um is drawn 1.27 um long.
    return layout.create_cell("rppd", "SG13_dev", {"w": f"{snap(width):.3f}u", "l": f"{snap(length):.3f}u", "b": "0"})


def cmim(size):
    return layout.create_cell("cmim", "SG13_dev", {"w": f"{size}u", "l": f"{size}u"})


def cmim_rect(width, length):
    return layout.create_cell("cmim", "SG13_dev", {"w": f"{snap(width):.3f}u", "l": f"{snap(length):.3f}u"})


def at(x, y):
    return db.DCplxTrans(1, 0, False, snap(x), snap(y))


def switch_row(name, fingers, finger, bus=BUS, top_layer="TopMetal1", widen=0.0):
    """A switch row with its own ptap ring, in a cell of its own."""
    cell = layout.create_cell(name)
    points = switch(cell, 0.0, 0.0, fingers, finger, bus, top_layer, widen)
    left, bottom, right, top = points["inner"]
    ring(cell, left - 1.5, bottom - 1.5, right + 1.5, top + 1.5)
    points["ring"] = (left - 1.5 - RING, bottom - 1.5 - RING, right + 1.5 + RING, top + 1.5 + RING)
    return cell, points


def draw_attenuator():
    top = layout.create_cell("vga_attenuator")
    halves = [Half(top, False), Half(top, True)]
    shared = halves[0]

    # NODE BARS AND SECTIONS ALONG X
    # Each node bar carries the shunt arms that land on that node, each over its midpoint switch.
    cap_left = [2.0 + index * (INPUT_CAP + 2.0) for index in range(INPUT_CAPS)]
    caps_right = cap_left[-1] + INPUT_CAP
    landing = {0: [("a", 0)], 1: [("b", 0), ("a", 1)], 2: [("b", 1), ("a", 2)], 3: [("b", 2)]}
    bars, slots, sections = [], [], []
    x = caps_right + 2.0
    for node in range(4):
        left = x
        cursor = left + (8.0 if node == 0 else 1.0)
        for kind, index in landing[node]:
            finger, count = SECTIONS[index]["mid_" + kind]
            shunt = SECTIONS[index]["shunt_" + kind]
            length = count * PITCH + 0.30
            width = max(length + RING_LEFT + RING_RIGHT, RING_LEFT + max(shunt[0], 3.0) + 2.0)
            slots.append({"kind": kind, "section": index, "node": node, "x": cursor + RING_LEFT, "finger": finger,
                          "count": count, "length": length, "shunt": shunt, "gate": cursor + RING_LEFT - GATE_LINE})
            cursor += width
        bars.append((left, cursor + 5.0))
        if cursor + 5.0 - left > 30.0:
            raise ValueError(f"node bar {node} is wider than TopMetal allows without a slit")
        if node == 3:
            break

        sizes = SECTIONS[node]
        start = bars[-1][1]
        arm_x = start + CHANNEL + RING_LEFT
        arm_length = sizes["arm"] * PITCH + 0.30
        bypass_x = arm_x + arm_length + ARM_WIDEN + ROW_GAP
        bypass_length = sizes["bypass"] * PITCH + 0.30
        right = max(bypass_x + bypass_length + BYPASS_WIDEN + RING_RIGHT, arm_x + sizes["series"][0] + 0.2,
                    bypass_x + 1.0 + sizes["comp_cap"] + 0.6)
        if sizes["series_cap"]:
            right = max(right, bypass_x + 6.0 + sizes["series_cap"] + 0.6)
        sections.append({"start": start, "arm_x": arm_x, "arm_length": arm_length, "bypass_x": bypass_x,
                         "bypass_length": bypass_length})
        x = right + 4.0
    cell_right = bars[-1][1]
    for number, section in enumerate(sections):
        section["end"] = bars[number + 1][0]
        section["gate_a"] = next(slot["gate"] for slot in slots if slot["section"] == number and slot["kind"] == "a")
        section["gate_b"] = next(slot["gate"] for slot in slots if slot["section"] == number and slot["kind"] == "b")
        section["lines"] = {name: section["start"] + offset for name, offset in
                            (("comp", 3.5), ("true_p", 5.0), ("true_n", 6.5), ("vss", 8.0))}

    rows = [(switch_row(f"vga_attenuator_arm{number}", sizes["arm"], FINGER, ROW_BUS, widen=ARM_WIDEN),
             switch_row(f"vga_attenuator_bypass{number}", sizes["bypass"], FINGER, ROW_BUS, widen=BYPASS_WIDEN))
            for number, sizes in enumerate(SECTIONS)]

    for half, suffix in zip(halves, "pn"):
        node_names = [f"n0{suffix}", f"n1{suffix}", f"n2{suffix}", f"at{suffix}"]

        # INPUT BLOCK
        # Rows of top plates joined in TopMetal2 to the input pin, bottom plates in one Metal5 plane to the n0 bar.
        # The upper rows lie over the drivers, which use Metal3 and below.
        middle = CAP_Y + INPUT_CAP / 2
        input_cap = cmim(INPUT_CAP)
        rows_y = [CAP_Y + row * (INPUT_CAP + 2.0) for row in range(INPUT_ROWS)]
        for bottom in rows_y:
            centre = bottom + INPUT_CAP / 2
            for left in cap_left:
                half.place(input_cap, cap_at(input_cap, left, bottom))
                half.stack(grid_box(left + 1.0, centre - 15.0, left + INPUT_CAP - 3.0, centre + 15.0), "TM1", "TM2")
            half.rect("TM2", grid_box(0.0, centre - 15.0, caps_right - 2.0, centre + 15.0))
        half.rect("TM2", grid_box(0.0, middle - 15.0, 3.0, rows_y[-1] + INPUT_CAP / 2 + 15.0))
        half.port("TM2", grid_box(0.0, middle - 15.0, 3.0, middle + 15.0), "in" + suffix)
        half.rect("M5", grid_box(cap_left[0] - 0.6, CAP_Y - 0.6, caps_right + 8.5, rows_y[-1] + INPUT_CAP + 0.6))
        half.stack(grid_box(caps_right + 3.0, middle - 5.0, caps_right + 8.0, middle + 5.0), "M5", "TM2")

        # NODE BARS, HOLDS AND VSS RAIL
        for node, (left, right) in enumerate(bars):
            half.rect("TM2", grid_box(left, BAR_Y, right, BAR_TOP))
            # TopMetal1 under the bar from the bypass lead to the next drain bus, and under the
            # far ends of the series arms, with TopVia2 all over
            lowest = ROW_Y - 1.0 - ROW_BUS if node > 0 else ROW_Y + FINGER + 1.0
            highest = ROW_Y + FINGER + 1.0 + ROW_BUS if node < 3 else ROW_Y - 1.0
            half.stack(grid_box(left, lowest, right, highest), "TM1", "TM2")
            if node > 0:
                half.stack(grid_box(left, BAR_Y, right, SERIES_PAD[1]), "TM1", "TM2")
            width, length = HOLDS[node_names[node][:-1]]
            hold_x = right - 4.5
            low, high = sorted(half.place(rppd(width, length), at(hold_x, HOLD_Y)), key=lambda pin: pin.center().y)
            half.rect("M1", grid_box(low.left, RAIL[1] - 0.5, low.right, low.top))
            half.rect("M1", grid_box(high.left, high.bottom, high.right, high.top + 3.5))
            half.stack(grid_box(hold_x - 1.0, high.top + 0.5, hold_x + 2.0, high.top + 3.5), "M1", "TM2")
            if node < 3:
                half.label("TM2", grid_box(left, BAR_Y, right, BAR_Y + 4.0), node_names[node])
            else:
                half.port("TM2", grid_box(right - 3.0, ROW_Y - 1.0 - ROW_BUS, right, ROW_Y - 1.0), node_names[node])
        half.rect("M1", grid_box(bars[0][0], RAIL[0], cell_right, RAIL[1]))

        # SHUNT ARMS, FROM EACH BAR DOWN TO ITS MIDPOINT SWITCH
        for slot in slots:
            x, (width, length) = slot["x"], slot["shunt"]
            low, high = sorted(half.place(rppd(width, length), at(x, SHUNT_Y)), key=lambda pin: pin.center().y)
            half.rect("M1", grid_box(low.left, SHUNT_Y - 2.2, low.right, low.top))
            half.stack(grid_box(x, SHUNT_Y - 2.2, x + width, SHUNT_Y - 1.0), "M1", "M2")
            lead = grid_box(x, slot["finger"] / 2 + 1.5, x + min(width, slot["length"]), SHUNT_Y - 1.0)
            half.rect("M2", lead)
            half.label("M2", lead, f"m{slot['kind']}{slot['section']}{suffix}")
            half.rect("M1", grid_box(high.left, high.bottom, high.right, BAR_Y + 3.0))
            half.stack(grid_box(x, BAR_Y, x + max(width, 3.0), BAR_Y + 3.0), "M1", "TM1" if slot["node"] else "TM2")

            # shunt arm capacitor beside the bar, bottom plate on the midpoint lead, top plate up to the bar
            bar_left, bar_right = bars[slot["node"]]
            device = cmim_rect(SECTIONS[slot["section"]]["shunt_cap_" + slot["kind"]], SHUNT_CAP_LENGTH)
            size = extent(device, 36)
            mim_left = bar_right + 1.5 if slot["kind"] == "a" else bar_left - 1.5 - size.width()
            half.place(device, cap_at(device, mim_left, SHUNT_CAP_Y))
            mim_right, mim_top = mim_left + size.width(), SHUNT_CAP_Y + size.height()
            lead_bottom = slot["finger"] / 2 + 1.5
            half.stack(grid_box(x, lead_bottom, x + min(width, slot["length"]), lead_bottom + 1.5), "M2", "M5")
            reach = (x, mim_left + 1.0) if slot["kind"] == "a" else (mim_right - 1.0, x + min(width, slot["length"]))
            half.rect("M5", grid_box(reach[0], lead_bottom, reach[1], lead_bottom + 1.5))
            riser = (bar_right - 3.0, bar_right - 1.0) if slot["kind"] == "a" else (bar_left + 1.0, bar_left + 3.0)
            across = (riser[0], mim_left + 3.0) if slot["kind"] == "a" else (mim_right - 3.0, riser[1])
            half.rect("TM1", grid_box(across[0], mim_top - 3.0, across[1], mim_top - 1.0))
            half.rect("TM1", grid_box(riser[0], mim_top - 3.0, riser[1], BAR_Y + 3.0))
            if not slot["node"]:
                half.stack(grid_box(riser[0], BAR_Y, riser[1], BAR_Y + 3.0), "TM1", "TM2")

        for number, (section, sizes) in enumerate(zip(sections, SECTIONS)):
            arm_x, bypass_x = section["arm_x"], section["bypass_x"]
            arm_length, bypass_length = section["arm_length"], section["bypass_length"]
            (arm_cell, arm_points), (bypass_cell, _) = rows[number]
            half.place(arm_cell, at(arm_x, ROW_Y))
            half.place(bypass_cell, at(bypass_x, ROW_Y))
            bar_a, bar_b = section["start"], section["end"]

            # vss strap from the axis up to the arm ring
            ring_left = arm_x + arm_points["ring"][0]
            ring_bottom = ROW_Y + arm_points["ring"][1]
            half.rect("M1", grid_box(bar_a + 1.0, -0.4, bar_a + 2.0, ring_bottom + RING))
            half.rect("M1", grid_box(bar_a + 1.0, ring_bottom, ring_left + 0.8, ring_bottom + RING))

            # SERIES ARM
            width, length = sizes["series"]
            low, high = sorted(half.place(rppd(width, length), at(arm_x, SERIES_Y)), key=lambda pin: pin.center().y)
            half.rect("M1", grid_box(low.left, SERIES_PAD[0], low.right, low.top))
            half.stack(grid_box(arm_x, SERIES_PAD[0], arm_x + max(width, 12.0), SERIES_PAD[1]), "M1", "TM1")
            half.stack(grid_box(arm_x + 0.5, SERIES_PAD[0], bar_b - 0.1, SERIES_PAD[1]), "TM1", "TM2")
            for metal in ("TM1", "TM2"):
                half.rect(metal, grid_box(arm_x, SERIES_PAD[0], bar_b + 1.0, SERIES_PAD[1]))
            half.rect("M1", grid_box(high.left, high.bottom, high.right, ARM_PAD[1]))
            arm_pad = grid_box(arm_x, ARM_PAD[0], arm_x + max(width, 12.0), ARM_PAD[1])
            half.stack(arm_pad, "M1", "TM1")
            half.rect("TM1", grid_box(arm_x, ARM_PAD[0], arm_x + arm_length + ARM_WIDEN, ROW_Y - 1.0))
            half.label("TM1", arm_pad, f"x{number}{suffix}")

            # BYPASS TO BAR B, BOTH DRAINS FROM BAR A
            # Both leads are TopMetal1 and TopMetal2 in parallel. Their TopVia2 arrays stop short of
            # the bars, whose own arrays would otherwise come too close.
            top_bus_right = bypass_x + bypass_length + BYPASS_WIDEN
            if sizes["series_cap"]:
                series_tap = bypass_x + sizes["comp_cap"] + 3.0    # 2 um right of the compensation MIM
                top_bus_right = max(top_bus_right, series_tap + 3.0)
            for left, right, bottom in ((bar_a - 1.0, top_bus_right, ROW_Y + FINGER + 1.0),
                                        (bypass_x, bar_b + 1.0, ROW_Y - 1.0 - ROW_BUS)):
                half.rect("TM1", grid_box(left, bottom, right, bottom + ROW_BUS))
                half.rect("TM2", grid_box(left, bottom, right, bottom + ROW_BUS))
                half.stack(grid_box(max(left, bar_a + 0.1), bottom, min(right, bar_b - 0.1), bottom + ROW_BUS), "TM1", "TM2")

            # GATE FEEDS AND THEIR BUSES
            lines = section["lines"]
            true_bus = grid_box(section["gate_a"] - 0.5, TRUE_BUS[0], section["gate_b"] + 0.5, TRUE_BUS[1])
            comp_bus = grid_box(lines["comp"] - 0.5, COMP_BUS[0], bypass_x - GATE_LINE + 0.5, COMP_BUS[1])
            half.rect("M3", true_bus)
            half.rect("M3", comp_bus)
            half.label("M3", true_bus, f"true{number}{suffix}")
            half.label("M3", comp_bus, f"comp{number}")
            feed(half, arm_x - GATE_LINE, ROW_Y - 0.6, GATE_FEED, TRUE_BUS, f"garm{number}{suffix}")
            feed(half, bypass_x - GATE_LINE, ROW_Y - 0.6, GATE_FEED, COMP_BUS, f"gbyp{number}{suffix}")
            feed(half, section["gate_a"], 0.0, MIDPOINT_FEED, TRUE_BUS, f"gmida{number}" if suffix == "p" else None)
            feed(half, section["gate_b"], 0.0, MIDPOINT_FEED, TRUE_BUS, f"gmidb{number}" if suffix == "p" else None)

            # CHARGE COMPENSATION, BOTTOM PLATE ON THE DRAIN BUS, TOP PLATE UP TO ITS BUS
            size = sizes["comp_cap"]
            half.place(cmim(size), cap_at(cmim(size), bypass_x + 1.0, COMP_CAP_Y))
            half.rect("M5", grid_box(bypass_x + 1.0, ROW_Y + FINGER + 2.0, bypass_x + bypass_length - 1.0, COMP_CAP_Y))
            half.rect("TM1", grid_box(bypass_x + 1.5, COMP_CAP_Y + size - 3.0, bypass_x + 3.5, TRUE_BUS[1] + 0.5))
            half.stack(grid_box(bypass_x + 1.5, TRUE_BUS[0] - 0.5, bypass_x + 3.5, TRUE_BUS[1] + 0.5), "M3", "TM1")

            # SERIES CAPACITOR, TOP PLATE ON THE DRAIN BUS, BOTTOM PLATE ON BAR B
            if sizes["series_cap"]:
                size = sizes["series_cap"]
                half.place(cmim(size), cap_at(cmim(size), bypass_x + 6.0, SERIES_CAP_Y))
                half.rect("TM1", grid_box(series_tap, ROW_Y + FINGER + 1.0, series_tap + 3.0, SERIES_CAP_Y + 3.0))
                half.rect("M5", grid_box(bypass_x + 6.0 + size, SERIES_CAP_Y + 0.5, bar_b + 5.0, BAR_TOP))
                half.stack(grid_box(bar_b + 1.0, SERIES_CAP_Y + 0.5, bar_b + 5.0, BAR_TOP), "M5", "TM2")

    # MIDPOINT SWITCHES ON THE AXIS
    rings = []
    for slot in slots:
        cell, points = switch_row(f"vga_attenuator_mid{slot['kind']}{slot['section']}", slot["count"], slot["finger"],
                                  MIDPOINT_BUS, "Metal2")
        shared.place(cell, at(slot["x"], -slot["finger"] / 2))
        rings.append((slot["x"] + points["ring"][0], slot["x"] + points["ring"][2]))
    for (_, right), (left, _) in zip(rings, rings[1:]):
        shared.rect("M1", grid_box(right - 0.4, -0.4, left + 0.4, 0.4))

    draw_drivers(shared, sections, cell_right)
    return top


def feed(half, x, bottom, length, bus, name):
    """A gate line from bottom up to its feed resistor, whose far end lands on bus."""
    body = FEED_TOP - length
    low, high = sorted(half.place(rppd(FEED_WIDTH, length), at(x - FEED_WIDTH / 2, body)), key=lambda pin: pin.center().y)
    half.rect("M1", grid_box(low.left, body - 2.0, low.right, low.top))
    half.stack(grid_box(x - 0.25, body - 2.0, x + 0.25, body - 0.9), "M1", "M2")
    line = grid_box(x - 0.25, bottom, x + 0.25, body - 0.9)
    half.rect("M2", line)
    if name:
        half.label("M2", line, name)
    half.rect("M1", grid_box(high.left, high.bottom, high.right, FEED_TOP + 2.0))
    half.stack(grid_box(x - 0.25, FEED_TOP + 0.9, x + 0.25, FEED_TOP + 2.0), "M1", "M2")
    half.rect("M2", grid_box(x - 0.25, FEED_TOP + 0.9, x + 0.25, bus[1]))
    half.stack(grid_box(x - 0.25, bus[0], x + 0.25, bus[1]), "M2", "M3")


def draw_drivers(shared, sections, cell_right):
    cell = shared.cell
    low_nets = ["vss", "code0", "code1", "code2", "compdrive0", "compdrive1", "compdrive2"]
    high_nets = ["vdd", "vss"] + [f"{name}{bit}" for name in ("compdrive", "compup", "compdown", "trueup", "truedown",
                                                                 "comp", "true", "true") for bit in range(3)]
    high_nets[-6:] = [f"true{bit}{suffix}" for suffix in "pn" for bit in range(3)]
    low = {net: LOW_TRACK_Y + TRACK_PITCH * index for index, net in enumerate(low_nets)}
    high = {net: HIGH_TRACK_Y + TRACK_PITCH * index for index, net in enumerate(high_nets)}

    def riser(x, y, track):
        shared.rect("M2", grid_box(x - 0.15, min(y, track - 0.3), x + 0.15, max(y, track + 0.3)))
        shared.stack(grid_box(x - 0.15, track - 0.3, x + 0.15, track + 0.3), "M2", "M3")

    def pin_riser(pin, track):
        x = pin.center().x
        shared.stack(grid_box(x - 0.15, pin.bottom, x + 0.15, pin.top), "M1", "M2")
        riser(x, pin.center().y, track)

    def gate_pad(x, y, track):
        box(cell, CONT, x - 0.08, y - 0.51, x + 0.08, y - 0.35)
        shared.rect("M1", grid_box(x - 0.15, y - 1.3, x + 0.15, y - 0.3))
        shared.stack(grid_box(x - 0.15, y - 1.3, x + 0.15, y - 0.8), "M1", "M2")
        riser(x, y - 1.05, track)

    def strip_riser(x, y, track):
        shared.rect("M1", grid_box(x - 0.08, y, x + 0.08, y + 0.8))
        shared.stack(grid_box(x - 0.15, y + 0.3, x + 0.15, y + 0.8), "M1", "M2")
        riser(x, y + 0.55, track)

    # RESISTOR ROWS ABOVE THE HIGH TRACKS
    resistors_y = HIGH_TRACK_Y + TRACK_PITCH * len(high_nets) + 2.0
    rows = []
    for bit, drive in enumerate(DRIVES):
        base = RESISTOR_X + 6.0 * bit
        true_up_n = base + 3.0 + drive["true_up"] + 4.0 + 1.0 * bit
        comp_down = base + 4.5 + drive["comp_up"] + (3.0 if bit == 2 else 2.0)
        rows += [[(base, drive["true_down"], f"truedown{bit}", f"true{bit}p")],
                 [(base + 1.5, drive["true_down"], f"truedown{bit}", f"true{bit}n")],
                 [(base + 3.0, drive["true_up"], f"trueup{bit}", f"true{bit}p"),
                  (true_up_n, drive["true_up"], f"trueup{bit}", f"true{bit}n")],
                 [(base + 4.5, drive["comp_up"], f"compup{bit}", f"comp{bit}"),
                  (comp_down, drive["comp_down"], f"compdown{bit}", f"comp{bit}")]]
    ends = []
    for number, row in enumerate(rows):
        y = resistors_y + RESISTOR_PITCH * number
        for left, length, near, far in row:
            device = rppd(FEED_WIDTH, length)
            start, end = sorted(shared.place(device, turned_at(device, left, y)), key=lambda pin: pin.center().x)
            pin_riser(start, high[near])
            pin_riser(end, high[far])
            ends += [start.center().x, end.center().x]
    ends.sort()
    if any(later - earlier < 1.0 for earlier, later in zip(ends, ends[1:])):
        raise ValueError("two driver resistor ends share a riser column")
    track_right = max(ends[-1], cell_right - 4.0) + 1.0

    # CODE PULL-DOWNS BELOW THE LOW TRACKS
    # The folded rhigh has both pins at one end, turned up to the tracks. The pins are too short for a via,
    # so each gets a Metal1 pad above it.
    pull_down = layout.create_cell("rhigh", "SG13_dev", PULL_DOWN)
    for bit in range(3):
        ends = sorted(shared.place(pull_down, hanging_at(pull_down, 4.0 + PULL_PITCH * bit, PULL_TOP)),
                      key=lambda pin: pin.center().x)
        for pin, net in zip(ends, (f"code{bit}", "vss")):
            x = pin.center().x
            pad = grid_box(x - 0.15, pin.bottom, x + 0.15, pin.top + 0.3)
            shared.stack(pad, "M1", "M2")
            riser(x, pad.center().y, low[net])

    # INVERTERS AND DRIVERS
    pmos_x = [24.0 + 3.5 * index for index in range(9)]
    nmos_x = [64.5 + 3.0 * index for index in range(9)]
    y = DEVICE_Y

    def driver(kind, x, parameters, poly_right, gate, strips):
        pcell(cell, kind, x, y, **parameters)
        box(cell, GATPOLY, x + 0.34, y - 0.68, x + poly_right, y - 0.18)
        gate_pad(x + (0.34 + poly_right) / 2, y, low[gate])
        for strip, net in enumerate(strips):
            strip_riser(x + 0.15 + PITCH * strip, y + 2.0, high[net])

    for bit in range(3):
        inverter, compensation, true = (f"compdrive{bit}", f"code{bit}"), f"code{bit}", f"compdrive{bit}"
        for offset, (drain, gate) in enumerate((inverter, (f"compup{bit}", compensation), (f"trueup{bit}", true))):
            driver("pmosHV", pmos_x[3 * bit + offset], DRIVER_PMOS, 1.62, gate, ("vdd", drain, "vdd"))
        for offset, (drain, gate) in enumerate((inverter, (f"compdown{bit}", compensation), (f"truedown{bit}", true))):
            driver("nmosHV", nmos_x[3 * bit + offset], DRIVER_NMOS, 0.79, gate, ("vss", drain))

    # wells, thick oxide and taps
    # Each group gets a tap at both ends, because one tap left the far devices outside the
    # 20 um latch-up distance.
    box(cell, NWELL, pmos_x[0] - 4.0, y - 1.3, pmos_x[-1] + 5.0, y + 2.95)
    box(cell, THICKOX, pmos_x[0] - 0.62, y - 0.95, pmos_x[-1] + 2.58, y + 2.62)
    box(cell, THICKOX, nmos_x[0] - 0.27, y - 0.95, nmos_x[-1] + 1.4, y + 2.52)
    tap_x = nmos_x[-1] + 3.0
    for name, x, net in (("ntap1", pmos_x[0] - 3.0, "vdd"), ("ntap1", pmos_x[-1] + 3.5, "vdd"),
                         ("ptap1", nmos_x[0] - 3.0, "vss"), ("ptap1", tap_x, "vss")):
        pcell(cell, name, x, y, w="1u", l="2u")
        shared.stack(grid_box(x + 0.2, y + 1.2, x + 0.8, y + 1.8), "M1", "M2")
        riser(x + 0.5, y + 1.5, high[net])

    # low and high tracks of one net joined beside the devices
    for index, net in enumerate(["compdrive0", "compdrive1", "compdrive2", "vss"]):
        x = tap_x + 3.0 + 1.5 * index
        riser(x, low[net], high[net])
        shared.stack(grid_box(x - 0.15, low[net] - 0.3, x + 0.15, low[net] + 0.3), "M2", "M3")

    # TRACKS, PORTS AND LINES DOWN TO THE HALVES
    for tracks in (low, high):
        for net, track in tracks.items():
            shared.rect("M3", grid_box(3.0, track - 0.3, track_right, track + 0.3))
            if net not in ("vss", "vdd") and not net.startswith("code"):
                shared.label("M3", grid_box(3.0, track - 0.3, 6.0, track + 0.3), net)
    for bit in range(3):
        shared.port("M3", grid_box(3.0, low[f"code{bit}"] - 0.3, 6.0, low[f"code{bit}"] + 0.3), f"code{bit}")
    shared.port("M3", grid_box(3.0, high["vdd"] - 0.3, 6.0, high["vdd"] + 0.3), "vdd")
    shared.port("M3", grid_box(3.0, low["vss"] - 0.3, 6.0, low["vss"] + 0.3), "vss")

    def line(x, track, bottom, stops):
        shared.rect("M4", grid_box(x, bottom, x + 0.6, track + 0.3))
        shared.stack(grid_box(x, track - 0.3, x + 0.6, track + 0.3), "M3", "M4")
        for low_edge, high_edge in stops:
            shared.stack(grid_box(x, low_edge, x + 0.6, high_edge), "M3", "M4")

    for bit, section in enumerate(sections):
        lines = section["lines"]
        line(lines["comp"], high[f"comp{bit}"], -COMP_BUS[1], [COMP_BUS, (-COMP_BUS[1], -COMP_BUS[0])])
        line(lines["true_p"], high[f"true{bit}p"], TRUE_BUS[0], [TRUE_BUS])
        line(lines["true_n"], high[f"true{bit}n"], -TRUE_BUS[1], [(-TRUE_BUS[1], -TRUE_BUS[0])])
    vss_x = sections[0]["lines"]["vss"]
    shared.rect("M4", grid_box(vss_x, RAIL[0], vss_x + 0.6, low["vss"] + 0.3))
    shared.stack(grid_box(vss_x, low["vss"] - 0.3, vss_x + 0.6, low["vss"] + 0.3), "M3", "M4")
    shared.stack(grid_box(vss_x, RAIL[0], vss_x + 0.6, RAIL[1]), "M1", "M4")


# INPUT STAGE

def draw_input_stage(layout):
    top = layout.create_cell("vga_input_stage")

    def pcell(name, key):
        parameters = dict(STAGE_SIZES[key])
        if name == "rppd":
            parameters["b"] = "0"
        return layout.create_cell(name, "SG13_dev", parameters)

    def gate_below(half, x, bottom, top):
        """Contacts the gate of a single nmosHV finger at (x, bottom) below the device, up to Metal2."""
        centre = x + 0.565
        half.shape(GATPOLY, grid_box(x + 0.34, bottom - 0.68, x + 0.79, bottom - 0.18))
        half.shape(CONT, grid_box(centre - 0.08, bottom - 0.51, centre + 0.08, bottom - 0.35))
        half.shape(THICKOX, grid_box(x - 0.27, bottom - 0.95, x + 1.4, top + 0.52))
        half.rect("M1", grid_box(centre - 0.15, bottom - 1.3, centre + 0.15, bottom - 0.3))
        half.stack(grid_box(centre - 0.15, bottom - 1.3, centre + 0.15, bottom - 0.8), "M1", "M2")
        return centre

    hbt = pcell("npn13G2", "hbt")
    emitter, load, feedback = pcell("rppd", "emitter"), pcell("rppd", "load"), pcell("rppd", "feedback")
    base_feed, rail = pcell("rppd", "base_feed"), pcell("rppd", "rail")
    boost, clamp = pcell("nmosHV", "boost"), pcell("nmosHV", "clamp")
    input_cap, feedback_cap, rail_cap = pcell("cmim", "input_cap"), pcell("cmim", "feedback_cap"), pcell("cmim", "rail_cap")
    halves = [Half(top, False), Half(top, True)]
    shared = halves[0]
    input_mim, feedback_mim, rail_mim = extent(input_cap, 36), extent(feedback_cap, 36), extent(rail_cap, 36)

    # HBT GEOMETRY
    # Neighbours share the PCell's outer p+ ring. The PCell is not symmetric in y, so it is shifted
    # by half its offset and every B device is the mirror image of an A device.
    outline = extent(hbt, 14)
    pitch = snap(outline.width() - (extent(hbt, 26).left - outline.left))
    shift = snap((outline.top + outline.bottom) / 2)
    centred = db.DCplxTrans(1, 0, False, 0, -shift)
    bars = sorted(pins(hbt, centred), key=lambda box: box.center().y)
    base_bar, collector_bar = bars[0], bars[-1]
    emitter_bar = centred * extent(hbt, 10)
    emitter_outline = extent(emitter, 111)
    emitter_row = outline.bottom - shift - STAGE_GAP - emitter_outline.height()
    if emitter_outline.width() > pitch - 2 * STAGE_GAP:
        raise ValueError("the emitter resistor is wider than the HBT pitch")

    # LEVELS OF THE POSITIVE HALF
    load_outline = TURN * extent(load, 111)
    feedback_outline = TURN * extent(feedback, 111)
    column_half = STAGE_GAP / 2 + load_outline.height() + 2 * (STAGE_GAP + feedback_outline.height())
    inner = snap(max(-emitter_row, column_half) + STAGE_GAP)
    ring_top = inner + STAGE_RING
    collector_bus_y = (snap(ring_top + 1.5), snap(ring_top + 1.5 + STAGE_BUS))
    base_bus_y = (snap(collector_bus_y[1] + 1.5), snap(collector_bus_y[1] + 1.5 + STAGE_BUS))
    cap_bottom = snap(base_bus_y[1] + 0.5)
    rail_bottom = snap(collector_bus_y[1] + 2.1)

    # POSITIONS ALONG X
    # Input block and feedback capacitors above, then the vb1 lane, base feed and resistor column.
    # The HBT row ends under the feedback capacitors, and the input clamp sits in the notch that the
    # ring leaves at the left edge.
    columns, spare = divmod(STAGE_INPUT_CAPS, STAGE_INPUT_ROWS)
    if spare:
        raise ValueError("the input capacitors do not fill their rows")
    input_left = [snap(0.6 + index * (input_mim.width() + STAGE_CAP_GAP)) for index in range(columns)]
    input_bottom = [snap(cap_bottom + index * (input_mim.height() + STAGE_CAP_GAP)) for index in range(STAGE_INPUT_ROWS)]
    feedback_bottom = [snap(cap_bottom + index * (feedback_mim.height() + STAGE_CAP_GAP))
                       for index in range(STAGE_FEEDBACK_CAPS)]
    feedback_left = snap(input_left[-1] + input_mim.width() + STAGE_CAP_GAP)
    feedback_right = snap(feedback_left + feedback_mim.width() + 0.6)
    row_length = outline.width() + (len(STAGE_ROW) + 1) * pitch
    row_right = snap(max(feedback_right, STAGE_RING + STAGE_GAP + row_length))
    origins = [snap(row_right - outline.right - index * pitch) for index in range(len(STAGE_ROW) + 2)][::-1]
    kinds = "D" + STAGE_ROW + "D"
    ring_left = snap(origins[0] + outline.left - STAGE_GAP - STAGE_RING)
    vb1_lane = (snap(row_right + STAGE_GAP), snap(row_right + STAGE_GAP + 1.0))
    base_feed_outline = extent(base_feed, 111)
    base_feed_left = snap(vb1_lane[1] + STAGE_GAP)
    base_bus_right = snap(base_feed_left + base_feed_outline.width())
    boost_lane = (snap(base_bus_right + 0.3), snap(base_bus_right + 0.6))
    boost_x = snap(base_bus_right + 1.5)
    boost_width = float(STAGE_SIZES["boost"]["w"].rstrip("u"))
    boost_tap = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": STAGE_SIZES["boost"]["w"]})
    clamp_x, clamp_bottom = snap(ring_left - 4.0), 2.0
    clamp_top = clamp_bottom + float(STAGE_SIZES["clamp"]["w"].rstrip("u"))
    if clamp_x < 2.0 or clamp_top + 3.0 > base_bus_y[0]:
        raise ValueError("the input clamp does not fit in the notch left of the ring")
    column_left = snap(base_bus_right + STAGE_GAP + 1.5)
    column_right = snap(column_left + max(load_outline.width(), feedback_outline.width()) + 1.0)
    ring_right = snap(column_right + 1.5)
    rail_left = snap(ring_right + STAGE_RING + 4.0)
    rail_mim_left = snap(ring_right + 0.6)
    right_edge = snap(rail_mim_left + rail_mim.width() + 0.6)
    cell_top = snap(max(input_bottom[-1] + input_mim.height(), feedback_bottom[-1] + feedback_mim.height(),
                        rail_bottom + rail_mim.height()) + 0.6)

    # HBT ROW
    counts = {"A": 0, "B": 0}
    for kind, origin in zip(kinds, origins):
        half = halves[kind == "B"]
        half.place(hbt, db.DCplxTrans(1, 0, False, origin, -shift))
        collector = collector_bar.moved(db.DVector(origin, 0))
        base = base_bar.moved(db.DVector(origin, 0))
        emit = emitter_bar.moved(db.DVector(origin, 0))

        if kind == "D":
            # dummy, every terminal on the ring
            half.rect("M1", grid_box(collector.left, collector.bottom, collector.right, inner + 0.5))
            half.rect("M1", grid_box(base.left, -inner - 0.5, base.right, base.top))
            strap = grid_box(emit.left + 0.5, -ring_top + 0.1, emit.right - 0.5, emit.top)
            half.rect("M2", strap)
            half.stack(grid_box(strap.left, -ring_top + 0.1, strap.right, -inner - 0.1), "M1", "M2")
            continue

        # base pad beside the emitter, riser to the base bus
        pad = grid_box(origin - 2.2, base.bottom, origin - 1.3, base.top + 0.66)
        half.rect("M1", grid_box(pad.left, base.bottom, base.left + 0.1, base.top))
        half.stack(pad, "M1", "M3")
        half.rect("M3", grid_box(pad.left, pad.bottom, pad.right, base_bus_y[1]))
        half.stack(grid_box(pad.left, base_bus_y[0] + 0.3, pad.right, base_bus_y[1] - 0.3), "M3", "M5")

        # collector bar, riser to the collector bus
        bar = grid_box(collector.left + 0.3, collector.bottom, collector.right - 0.3, collector.top)
        half.stack(bar, "M1", "M3")
        riser = grid_box(bar.right - STAGE_RISER, bar.bottom, bar.right, collector_bus_y[1])
        half.rect("M3", riser)
        half.stack(grid_box(riser.left, collector_bus_y[0] + 0.3, riser.right, collector_bus_y[1] - 0.3), "M3", "M4")

        # own emitter resistor across the axis, landing on the vss plane
        left = snap((emit.left + emit.right - emitter_outline.width()) / 2)
        near, away = sorted(half.place(emitter, upright_at(emitter, left, emitter_row)), key=lambda box: -box.center().y)
        strap = grid_box(max(near.left, emit.left), near.bottom, min(near.right, emit.right), emit.top)
        half.rect("M2", strap)
        half.stack(near, "M1", "M2")
        counts[kind] += 1
        half.label("M2", strap, f"emit{counts[kind]}_{'p' if kind == 'A' else 'n'}")
        half.rect("M1", grid_box(away.left, -inner - 0.5, away.right, away.top))
        half.stack(grid_box(away.left, away.bottom - 1.7, away.right, away.bottom), "M1", "TM1")

    # PTAP RING AND VSS PLANE
    # The emitter resistors land on TopMetal1 and TopMetal2 over the whole ring, because the Metal1
    # ring alone would put tens of ohms between the far emitters and the vss pin.
    width = ring_right + STAGE_RING - ring_left
    for bottom in (-ring_top, inner):
        shared.place(layout.create_cell("ptap1", "SG13_dev", {"w": f"{width:.3f}u", "l": f"{STAGE_RING}u"}),
                     db.DCplxTrans(1, 0, False, ring_left, bottom))
    side = layout.create_cell("ptap1", "SG13_dev", {"w": f"{STAGE_RING}u", "l": f"{2 * inner:.3f}u"})
    for left in (ring_left, ring_right):
        shared.place(side, db.DCplxTrans(1, 0, False, left, -inner))
        shared.rect("M1", grid_box(left + 0.08, -ring_top + 0.11, left + STAGE_RING - 0.08, ring_top - 0.11))
    shared.rect("TM1", grid_box(ring_left, -ring_top, ring_right + STAGE_RING, ring_top))
    shared.rect("TM2", grid_box(ring_left, -ring_top, ring_right - 1.0, ring_top))
    for index in range(1, len(origins) - 1, 2):
        centre = snap((origins[index] + origins[index + 1] + emitter_bar.left + emitter_bar.right) / 2)
        shared.stack(grid_box(centre - 1.5, -1.5, centre + 1.5, 1.5), "TM1", "TM2")
    shared.port("TM2", grid_box(ring_left, -1.5, ring_left + 3.0, 1.5), "vss")

    # RAIL RESISTOR ON THE AXIS
    rail_pins = sorted(shared.place(rail, turned_at(rail, rail_left, -extent(rail, 111).width() / 2)),
                       key=lambda box: box.center().x)
    rail_stack = grid_box(rail_pins[0].right - 2.5, -1.25, rail_pins[0].right, 1.25)
    shared.stack(rail_stack, "M1", "TM2")
    shared.label("M2", rail_stack, "rail")
    # The header's current enters along the whole contact row, so the strap covers the full pin.
    strap = grid_box(rail_pins[1].left, rail_pins[1].bottom, rail_pins[1].right + 2.5, rail_pins[1].top)
    shared.stack(strap, "M1", "TM1")
    rail_tv2 = grid_box(rail_stack.left, rail_bottom + 1.0, rail_stack.right, rail_bottom + 3.5)
    corner = grid_box(ring_right - 0.8, -ring_top, ring_right + STAGE_RING, 0.8 - inner)
    draw_header(shared, strap, rail_stack, corner, right_edge)

    # HALVES
    for half, (name_in, name_out) in zip(halves, [("atp", "s1p"), ("atn", "s1n")]):
        half.rect("M4", grid_box(origins[1] - 3.0, collector_bus_y[0], right_edge, collector_bus_y[1]))
        half.port("M4", grid_box(right_edge - 2.0, collector_bus_y[0], right_edge, collector_bus_y[1]), name_out)
        base_bus = grid_box(0, base_bus_y[0], base_bus_right, base_bus_y[1])
        half.rect("M5", base_bus)
        half.label("M5", base_bus, "base_" + name_out[-1])

        # input block, bottom plates on the base bus, top plates joined in TopMetal2
        # An upper row reaches the base bus through the row below it, bridged across the gap in Metal5,
        # and its top plates are bridged in TopMetal1 as well.
        right = input_left[-1] + input_mim.width()
        strips = [grid_box(0, bottom + input_mim.height() / 2 - 3.0, right - 1.0, bottom + input_mim.height() / 2 + 3.0)
                  for bottom in input_bottom]
        for bottom, strip in zip(input_bottom, strips):
            half.rect("TM2", strip)
            for left in input_left:
                half.place(input_cap, cap_at(input_cap, left, bottom))
                half.stack(grid_box(left + 1.0, strip.bottom, left + input_mim.width() - 1.0, strip.top), "TM1", "TM2")
        for bottom in input_bottom[1:]:
            half.rect("M5", grid_box(0, bottom - STAGE_CAP_GAP, right + 0.6, bottom))
            for left in input_left:
                half.rect("TM1", grid_box(left + 1.0, bottom - STAGE_CAP_GAP - 1.0, left + input_mim.width() - 1.0,
                                          bottom + 1.0))
        half.port("TM2", grid_box(0, strips[0].bottom, 3.0, strips[0].top), name_in)

        # feedback capacitors stacked on the base bus like the input rows, top plates out to the right in TopMetal1
        for bottom in feedback_bottom:
            half.place(feedback_cap, cap_at(feedback_cap, feedback_left, bottom))
        for bottom in feedback_bottom[1:]:
            half.rect("M5", grid_box(feedback_left, bottom - STAGE_CAP_GAP, feedback_left + feedback_mim.width(), bottom))
            half.rect("TM1", grid_box(feedback_left + 1.0, bottom - STAGE_CAP_GAP - 1.0,
                                      feedback_left + feedback_mim.width() - 1.0, bottom + 1.0))
        feedback_wire = grid_box(feedback_left + feedback_mim.width() - 3.0, cap_bottom + 1.0, column_right, cap_bottom + 3.5)
        half.rect("TM1", feedback_wire)
        half.label("TM1", feedback_wire, "fb_" + name_out[-1])
        half.stack(grid_box(column_right - 2.5, feedback_wire.bottom, column_right, feedback_wire.top), "M3", "TM1")

        # base feed from vb1, lower end on the base bus
        low, high = sorted(half.place(base_feed, upright_at(base_feed, base_feed_left, base_bus_y[0] + 0.12)),
                           key=lambda box: box.center().y)
        if low.bottom < base_bus_y[0] or low.top > base_bus_y[1]:
            raise ValueError("the base feed misses the base bus")
        half.stack(low, "M1", "M5")
        half.stack(high, "M1", "M3")
        half.rect("M3", grid_box(vb1_lane[0], high.bottom, high.right, high.top))
        half.rect("M3", grid_box(vb1_lane[0], -0.5, vb1_lane[1], cell_top))

        # boost switch beside the base feed, source down to the base bus and drain up to vb1
        # It gets a ptap of its own, because its far end is 20 um from the ring.
        bottom, switch_top = base_bus_y[1], base_bus_y[1] + boost_width
        source, drain = sorted(half.place(boost, at(boost_x, bottom)), key=lambda pin: pin.center().x)
        half.rect("M1", grid_box(source.left, base_bus_y[0] + 0.3, source.right, source.top))
        half.stack(grid_box(boost_x - 0.5, base_bus_y[0] + 0.3, boost_x + 0.1, base_bus_y[0] + 1.3), "M1", "M5")
        half.rect("M5", grid_box(base_bus_right - 1.0, base_bus_y[0], boost_x + 0.1, base_bus_y[1]))
        drain_x = drain.center().x
        half.rect("M1", grid_box(drain.left, drain.bottom, drain.right, switch_top + 0.8))
        half.stack(grid_box(drain_x - 0.15, switch_top + 0.3, drain_x + 0.15, switch_top + 0.8), "M1", "M3")
        half.rect("M3", grid_box(vb1_lane[0], high.bottom, drain_x + 0.15, switch_top + 0.8))
        gate_x = gate_below(half, boost_x, bottom, switch_top)
        half.rect("M2", grid_box(boost_lane[0], bottom - 1.3, gate_x + 0.15, bottom - 0.8))
        half.place(boost_tap, at(boost_x + 2.0, bottom))
        half.rect("M1", grid_box(boost_x + 2.08, inner + 0.5, boost_x + 2.92, bottom + 0.5))

        # input clamp in the notch, drain up into the first input capacitor and source across to the ring
        # The gate taps the boost line along the top of the ring, where Metal2 is free.
        drain, source = sorted(half.place(clamp, at(clamp_x, clamp_bottom)), key=lambda pin: pin.center().x)
        riser = grid_box(clamp_x - 1.6, clamp_top + 0.8, clamp_x + 0.5, base_bus_y[0] - 0.5)
        half.rect("M1", grid_box(drain.left, drain.bottom, drain.right, riser.top))
        half.stack(riser, "M1", "TM1")
        half.rect("TM1", grid_box(riser.left, riser.bottom, riser.right, cap_bottom + 3.0))
        half.rect("M1", grid_box(source.left, clamp_bottom, ring_left + 0.5, inner + 0.5))
        gate_x = gate_below(half, clamp_x, clamp_bottom, clamp_top)
        half.rect("M2", grid_box(gate_x - 0.15, clamp_bottom - 1.3, ring_left - 0.5, clamp_bottom - 0.8))
        half.rect("M2", grid_box(ring_left - 1.0, clamp_bottom - 1.3, ring_left - 0.5, ring_top + 0.8))
        half.rect("M2", grid_box(ring_left - 1.0, ring_top + 0.3, boost_lane[1], ring_top + 0.8))

        # loads and feedback resistors, from the axis: load, feedback, dummy
        bottom, entries = STAGE_GAP / 2, []
        for device, device_outline in ((load, load_outline), (feedback, feedback_outline), (feedback, feedback_outline)):
            entries.append(sorted(half.place(device, turned_at(device, column_left, bottom)), key=lambda box: box.center().x))
            bottom += device_outline.height() + STAGE_GAP
        load_pins, feedback_pins, dummy_pins = entries

        # collector node, left ends up to the collector bus
        for pin in (load_pins[0], feedback_pins[0]):
            half.stack(grid_box(column_left - 0.5, pin.bottom, pin.right, pin.top), "M1", "M3")
        half.rect("M3", grid_box(column_left - 0.5, load_pins[0].bottom, load_pins[0].right, collector_bus_y[1]))
        half.stack(grid_box(column_left - 0.5, collector_bus_y[0] + 0.3, load_pins[0].right, collector_bus_y[1] - 0.3), "M3", "M4")

        # feedback node, right end up to the feedback capacitor
        node = grid_box(feedback_pins[1].left, feedback_pins[1].bottom, column_right, feedback_pins[1].top)
        half.stack(node, "M1", "M3")
        half.rect("M3", grid_box(column_right - 1.0, node.bottom, column_right, feedback_wire.top))

        # rail node, right end of the load to the rail resistor
        node = grid_box(load_pins[1].left, load_pins[1].bottom, load_pins[1].right + 0.7, load_pins[1].top)
        half.stack(node, "M1", "M2")
        half.rect("M2", grid_box(node.left, -1.0, node.right, node.top))
        half.rect("M2", grid_box(node.left, -1.0, rail_stack.right, 1.0))

        # dummy, both ends on the ring
        for pin in dummy_pins:
            half.rect("M1", grid_box(pin.left, pin.bottom, pin.right, inner + 0.5))

        # rail capacitor, bottom plate down to the ring corner, top plate to the rail in TopMetal2
        half.place(rail_cap, cap_at(rail_cap, rail_mim_left, rail_bottom))
        half.rect("M5", grid_box(ring_right - 0.8, inner - 0.8, ring_right + STAGE_RING, rail_bottom))
        half.stack(grid_box(ring_right - 0.8, inner - 0.8, ring_right + STAGE_RING, ring_top), "M1", "TM1")
        half.stack(rail_tv2, "TM1", "TM2")
        half.rect("TM2", grid_box(rail_stack.left, 0, rail_stack.right, rail_tv2.top))

    shared.port("M3", grid_box(vb1_lane[0], cell_top - 2.0, vb1_lane[1], cell_top), "vb1")
    shared.rect("M2", grid_box(boost_lane[0], 0.8 - base_bus_y[1], boost_lane[1], cell_top))
    shared.port("M2", grid_box(boost_lane[0], cell_top - 2.0, boost_lane[1], cell_top), "boost")
    return top


def draw_header(shared, strap, rail_stack, corner, right_edge):
    """The PMOS header between the rail resistor's strap and the vdd pin, with the power-down logic below it."""
    cell = shared.cell
    sizes = STAGE_SIZES["header"]
    fingers, finger = sizes["m"], float(sizes["w"].rstrip("u"))
    length = fingers * PITCH + 0.30
    left = snap(right_edge - length - 4.5)
    bottom, top = -finger / 2, finger / 2
    supply_bus = grid_box(strap.left, top + 1.0, left + length, top + 1.0 + STAGE_HEADER_BUS)
    plate = grid_box(strap.left, strap.bottom, left - 4.6, supply_bus.top)
    vdd_bus = grid_box(left - 1.9, bottom - 1.0 - STAGE_HEADER_BUS, right_edge, bottom - 1.0)
    tap_right = snap(left + length + 1.5)
    if plate.right < strap.right + 5.0:
        raise ValueError("the header does not fit between the rail resistor and the vdd pin")

    # HEADER ROW
    # Source strips run down to the vdd bus and drain strips up to the supply bus. The gate bar lies
    # above the row and is contacted at its left end.
    pcell(cell, "pmosHV", left, bottom, w=f"{fingers * finger:.2f}u", l=sizes["l"], ng=fingers)
    for index in range(fingers + 1):
        centre = left + 0.15 + index * PITCH
        if index % 2:
            shared.stack(grid_box(centre - 0.15, bottom, centre + 0.15, supply_bus.bottom), "M1", "M2")
        else:
            shared.stack(grid_box(centre - 0.15, vdd_bus.top, centre + 0.15, top), "M1", "M2")

    # SUPPLY PLATE AND BUSES
    # The vdd pin sits right beside the header, and the supply side crosses the channel as a plate
    # as tall as the strap. The plate, strap and bus have their own via arrays, on different grids,
    # so they only touch in metal.
    for metal in METALS:
        shared.rect(metal, plate)
        shared.rect(metal, supply_bus)
    shared.stack(grid_box(strap.right + 0.4, plate.bottom, plate.right, plate.top), "M1", "TM2")
    shared.stack(grid_box(plate.right + 0.4, supply_bus.bottom, supply_bus.right, supply_bus.top), "M1", "TM2")
    shared.stack(vdd_bus, "M1", "TM2")
    shared.label("M2", supply_bus, "supply")
    shared.port("M2", grid_box(right_edge - 2.0, vdd_bus.bottom, right_edge, vdd_bus.top), "vdd")

    # GATE BAR
    gate = top + 0.18
    box(cell, GATPOLY, left - 2.0, gate, left + (fingers - 1) * PITCH + 0.79, gate + 0.5)
    box(cell, CONT, left - 1.6, gate + 0.17, left - 1.44, gate + 0.33)
    shared.rect("M1", grid_box(left - 2.7, gate + 0.08, left - 1.34, gate + 0.42))
    shared.stack(grid_box(left - 2.7, gate + 0.08, left - 2.2, gate + 0.42), "M1", "M2")
    box(cell, THICKOX, left - 2.1, bottom - 0.62, left + length + 0.62, top + 0.95)

    # WELL AND TAPS
    # A tap at each end keeps the whole row within the latch-up distance.
    tap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": f"{finger}u"})
    for x in (left - 4.0, tap_right):
        shared.place(tap, at(x, bottom))
        shared.rect("M1", grid_box(x + 0.08, vdd_bus.top - 1.0, x + 0.92, bottom + 0.5))
    shared.rect("M1", grid_box(left - 3.92, vdd_bus.top - 1.0, vdd_bus.left + 0.5, vdd_bus.top))
    box(cell, NWELL, left - 4.5, bottom - 0.62, tap_right + 1.5, top + 0.95)

    # POWER-DOWN BELOW THE HEADER
    # Tracks from the top: asleep, rail and vss. The devices sit below them with their gates at the bottom.
    asleep_y = vdd_bus.bottom - 1.2
    rail_y, vss_y = asleep_y - STAGE_TRACK, asleep_y - 2 * STAGE_TRACK
    row = vss_y - 3.1

    def place(kind, x, parameters):
        device = layout.create_cell(kind, "SG13_dev", parameters)
        transform = at(x, row)
        strips = sorted(shared.place(device, transform), key=lambda pin: pin.center().x)
        return strips, transform * extent(device, 1), device, transform

    def riser(x, y, track):
        shared.rect("M2", grid_box(x - 0.15, min(y, track - 0.25), x + 0.15, max(y, track + 0.25)))
        shared.stack(grid_box(x - 0.15, track - 0.25, x + 0.15, track + 0.25), "M2", "M3")

    def strip(pin, active, track=None):
        x = pin.center().x
        shared.rect("M1", grid_box(x - 0.08, active.top - 0.3, x + 0.08, active.top + 0.8))
        shared.stack(grid_box(x - 0.15, active.top + 0.3, x + 0.15, active.top + 0.8), "M1", "M2")
        if track is None:
            shared.rect("M2", grid_box(x - 0.15, active.top + 0.3, x + 0.15, vdd_bus.bottom + 0.5))
        else:
            riser(x, active.top + 0.55, track)

    def transistor(kind, x, key):
        strips, active, device, transform = place(kind, x, STAGE_SIZES[key])
        poly = transform * extent(device, 5)
        oxide = transform * extent(device, 44)
        centre = poly.center().x
        box(cell, GATPOLY, poly.left, row - 0.68, poly.right, row - 0.18)
        box(cell, CONT, centre - 0.08, row - 0.51, centre + 0.08, row - 0.35)
        box(cell, THICKOX, oxide.left, row - 0.95, oxide.right, oxide.top)
        shared.rect("M1", grid_box(centre - 0.15, row - 1.3, centre + 0.15, row - 0.3))
        shared.stack(grid_box(centre - 0.15, row - 1.3, centre + 0.15, row - 0.8), "M1", "M2")
        return strips, active, centre

    # a ptap at each end of the hold, whose 20 um gate is as long as the latch-up distance
    hold, hold_active, hold_gate = transistor("nmosHV", left, "hold")
    hold_tap, hold_tap_active, _, _ = place("ptap1", hold_active.left - 1.9, {"w": "1u", "l": "2u"})
    ptap, ptap_active, _, _ = place("ptap1", hold_active.right + 0.9, {"w": "1u", "l": "2u"})
    wake_n, wake_n_active, wake_gate = transistor("nmosHV", ptap_active.right + 1.5, "wake_n")
    wake_p, wake_p_active, _ = transistor("pmosHV", wake_n_active.right + 2.87, "wake_p")
    ntap, ntap_active, _, _ = place("ntap1", wake_p_active.right + 1.37, {"w": "1u", "l": "2u"})
    strip(hold[0], hold_active, vss_y)
    strip(hold[1], hold_active, rail_y)
    strip(hold_tap[0], hold_tap_active, vss_y)
    strip(ptap[0], ptap_active, vss_y)
    strip(wake_n[0], wake_n_active, vss_y)
    strip(wake_n[1], wake_n_active, asleep_y)
    strip(wake_p[0], wake_p_active)
    strip(wake_p[1], wake_p_active, asleep_y)
    strip(ntap[0], ntap_active)
    box(cell, NWELL, wake_p_active.left - 1.0, row - 1.0, ntap_active.right + 0.5, ntap_active.top + 1.0)
    if ntap_active.right + 1.0 > right_edge:
        raise ValueError("the power-down devices run past the vdd pin")

    # header and hold gates on asleep, the wake inverter's gates on the awake pin
    shared.rect("M2", grid_box(left - 2.7, row - 1.3, left - 2.2, gate + 0.42))
    shared.stack(grid_box(left - 2.7, asleep_y - 0.25, left - 2.2, asleep_y + 0.25), "M2", "M3")
    shared.rect("M2", grid_box(left - 2.7, row - 1.3, hold_gate + 0.15, row - 0.8))
    shared.rect("M2", grid_box(wake_gate - 0.15, row - 1.3, right_edge, row - 0.8))
    shared.port("M2", grid_box(right_edge - 2.0, row - 1.55, right_edge, row - 0.55), "awake")

    # tracks, rail from the resistor's far end and vss from the ring corner
    asleep = grid_box(left - 2.7, asleep_y - 0.25, wake_p[1].right + 0.2, asleep_y + 0.25)
    shared.rect("M3", asleep)
    shared.label("M3", asleep, "asleep")
    shared.rect("M3", grid_box(rail_stack.left, rail_y - 0.25, hold[1].right + 0.2, rail_y + 0.25))
    shared.rect("M3", grid_box(rail_stack.left, rail_y - 0.25, rail_stack.left + 0.6, rail_stack.bottom + 0.3))
    shared.rect("M3", grid_box(corner.left, vss_y - 0.25, wake_n[0].right + 0.2, vss_y + 0.25))
    shared.rect("M3", grid_box(corner.left, vss_y - 0.25, corner.right, corner.top))


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--finger", type=float, default=FINGER, help="bypass switch finger width in um, same total width")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()
    OUTPUT = arguments.output
    write(bypass_switch(int(round(BYPASS_FINGERS * FINGER / arguments.finger)), arguments.finger))
    write(draw_attenuator())
    write(draw_input_stage(layout))
