# Detector layout

import math
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "detector.spice"
OUTPUT = ROOT / "build" / "gds" / "detector.gds"
CELLS_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "met1_label": (68, 5), "met3_label": (70, 5), "boundary": (235, 4),
}

GRID = 0.005
SIDE = 0.7
FINGER_MAX = 5.5
FLOP_SIDE = 1.8

# pin columns: met2 upward from the lower row, met4 downward from the upper row
LOWER_PITCH = 0.6
UPPER_PITCH = 0.85
TRACK_PITCH = 0.8
TRACK_GAP = 1.0
LOCAL_PITCH = 1.0
LOCAL_CLEARANCE = 0.6
ROW_CLEARANCE = 1.6

# device stack from the outer edge inward
TAP_Y = 0.2
TAP_H = 0.41
SOURCE_BUS_Y = 1.0
DIFF_Y = 1.5

# resistor folding
RES_WIDTH = 0.35
RES_HEAD = 2.16
RES_PITCH = 1.0
RES_SEGMENT_MAX = 26.0

# finger arrays
STRIP_FINGERS = 12
STRIP_STACK = 28.0

PORTS = ["vdd", "vss", "ph_s", "samp", "gate", "nbias", "nsel0", "nsel1", "nsel2",
         "gain0", "gain1", "gain2", "gain3", "vctrl", "inwin"]
PROBED = ["vmain", "vdum", "bottom"]
QUIET = ["input_main", "input_dummy", "steer", "vctrl", "na", "nd"]


def snap(value):
    return int(round(value / GRID)) * 5


class Canvas:
    """One cell and the pins that its drawing leaves for the wiring."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins = []
        self.width = 0.0
        self.height = 0.0
        self.kind = "n"

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(snap(min(x0, x1)), snap(min(y0, y1)),
                                              snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pin(self, net, x, y, upper):
        """mcon up to met2, or to met4 in the upper row, from li at (x, y)."""
        self.square("mcon", x, y, 0.17)
        self.square("met1", x, y, 0.35)
        self.stack(net, x, y, upper)

    def stack(self, net, x, y, upper):
        self.square("via1", x, y, 0.15)
        self.square("met2", x, y, 0.4 if upper else 0.35)
        if upper:
            self.square("via2", x, y, 0.2)
            self.square("met3", x, y, 0.5)
            self.square("via3", x, y, 0.2)
            self.square("met4", x, y, 0.4)
        self.pins.append((net, x, y))


def read_schematic():
    devices = {}
    for raw in SCHEMATIC.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        params = {key: value for key, value in (word.split("=") for word in words if "=" in word)}
        plain = [word for word in words if "=" not in word]
        devices[plain[0]] = {"name": plain[0], "nodes": plain[1:-1], "model": plain[-1],
                             "params": {key: float(value) for key, value in params.items()}}
    return devices


def column_positions(first, count, pitch):
    return [first + k * pitch for k in range(count)]


def draw_mos(canvas, device, upper):
    drain, gate, source, body = device["nodes"]
    model = device["model"]
    params = device["params"]
    kind = "p" if "pfet" in model else "n"
    width, length = params["w"], params["l"]
    split = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    finger = width / split
    if abs(snap(finger) - finger * 1000) > 0.5:
        raise SystemExit(f"{device['name']}: finger width {finger} is off the grid")
    fingers = int(params.get("m", 1)) * split
    canvas.kind = kind
    pitch = UPPER_PITCH if upper else LOWER_PITCH
    step = 0.17 + 0.11 + length

    # long arrays fold into strips stacked away from the outer edge
    strip_height = DIFF_Y + finger + 0.35 + 0.17 + 0.25 + 0.37 + 0.3
    strips = max(1, min(math.ceil(fingers / STRIP_FINGERS), int(STRIP_STACK // strip_height)))
    per_strip = math.ceil(fingers / strips)
    counts = [per_strip] * (fingers // per_strip)
    if fingers % per_strip:
        counts.append(fingers % per_strip)

    roles = ["body"] + ([] if source == body else ["source"]) + ["drain", "gate"]
    nets = {"body": body, "source": source, "drain": drain, "gate": gate}
    columns = dict(zip(roles, column_positions(SIDE + 0.2, len(roles), pitch)))
    widest = SIDE + 0.06 + max(counts) * step + 0.17 + 0.06
    right = max(widest, max(columns.values()) + 0.3)
    pads = {role: [] for role in roles}
    for index, count in enumerate(counts):
        offset = index * strip_height
        draw_strip(canvas, model, kind, count, finger, length, offset, source == body, columns, right, pads)

    # join the strips' pads on met1 and lift one of each to the wiring
    for role in roles:
        x = columns[role]
        ys = pads[role]
        for y in ys:
            canvas.square("mcon", x, y, 0.17)
            canvas.square("met1", x, y, 0.35)
        if len(ys) > 1:
            canvas.box("met1", x - 0.115, ys[0], x + 0.115, ys[-1])
        canvas.stack(nets[role], x, ys[-1], upper)
    canvas.width = right + SIDE
    canvas.height = len(counts) * strip_height


def draw_strip(canvas, model, kind, fingers, finger, length, offset, tied, columns, right, pads):
    """One row of fingers with its tap, buses and gate bar, offset from the outer edge."""
    step = 0.17 + 0.11 + length
    diff_x0 = SIDE
    diff_x1 = SIDE + 0.06 + fingers * step + 0.17 + 0.06
    diff_y0 = offset + DIFF_Y
    diff_y1 = diff_y0 + finger
    canvas.box("diff", diff_x0, diff_y0, diff_x1, diff_y1)
    implant = "psdm" if kind == "p" else "nsdm"
    canvas.box(implant, diff_x0 - 0.125, diff_y0 - 0.125, diff_x1 + 0.125, diff_y1 + 0.125)
    if model.endswith("_lvt"):
        canvas.box("lvtn", diff_x0 - 0.25, diff_y0 - 0.25, diff_x1 + 0.25, diff_y1 + 0.25)
    source_y = offset + SOURCE_BUS_Y
    drain_y0 = diff_y1 + 0.35
    drain_y1 = drain_y0 + 0.17
    bar_y0 = drain_y1 + 0.25
    bar_y1 = bar_y0 + 0.37

    # contacts, stripes and gates
    rows = max(1, int((finger - 0.12 + 0.17 + 1e-9) // 0.34))
    contact_y0 = snap(diff_y0 + (finger - (rows * 0.34 - 0.17)) / 2) / 1000
    top = contact_y0 + (rows - 1) * 0.34 + 0.17
    gate_x = []
    for k in range(fingers + 1):
        x0 = diff_x0 + 0.06 + k * step
        for row in range(rows):
            y0 = contact_y0 + row * 0.34
            canvas.box("licon", x0, y0, x0 + 0.17, y0 + 0.17)
        if k % 2 == 0:
            canvas.box("li", x0, offset + TAP_Y + 0.2 if tied else source_y, x0 + 0.17, top + 0.08)
        else:
            canvas.box("li", x0, contact_y0 - 0.08, x0 + 0.17, drain_y1)
        if k < fingers:
            gx = x0 + 0.17 + 0.055
            gate_x.append(gx)
            canvas.box("poly", gx, diff_y0 - 0.13, gx + length, bar_y1)

    # buses out to the pin columns
    first_source = diff_x0 + 0.06
    last_source = diff_x0 + 0.06 + (fingers - fingers % 2) * step
    if not tied:
        x = columns["source"]
        canvas.box("li", min(first_source, x - 0.165), source_y - 0.08,
                   max(last_source + 0.17, x + 0.165), source_y + 0.25)
        pads["source"].append(source_y + 0.085)
    first_drain = diff_x0 + 0.06 + step
    last_drain = diff_x0 + 0.06 + (fingers - (fingers + 1) % 2) * step
    x = columns["drain"]
    canvas.box("li", min(first_drain, x - 0.165), drain_y0 - 0.08, max(last_drain + 0.17, x + 0.165), drain_y1 + 0.08)
    pads["drain"].append(drain_y0 + 0.085)

    # gate bar and its contact
    x = columns["gate"]
    bar_y = (bar_y0 + bar_y1) / 2
    canvas.box("poly", min(gate_x[0], x - 0.185), bar_y0, max(gate_x[-1] + length, x + 0.185), bar_y1)
    canvas.square("licon", x, bar_y, 0.17)
    canvas.square("npc", x, bar_y, 0.37)
    canvas.square("li", x, bar_y, 0.33)
    pads["gate"].append(bar_y)

    # body tap along the strip's outer edge
    draw_tap(canvas, kind, diff_x0, right, offset)
    pads["body"].append(offset + TAP_Y + TAP_H / 2)


def draw_tap(canvas, kind, x0, x1, offset=0.0):
    y0 = offset + TAP_Y
    canvas.box("tap", x0, y0, x1, y0 + TAP_H)
    canvas.box("nsdm" if kind == "p" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + TAP_H + 0.125)
    count = max(1, int((x1 - x0 - 0.24 + 0.17) // 0.34))
    start = snap(x0 + (x1 - x0 - (count * 0.34 - 0.17)) / 2) / 1000
    for k in range(count):
        cx = start + k * 0.34
        canvas.box("licon", cx, y0 + 0.12, cx + 0.17, y0 + 0.29)
    canvas.box("li", x0, y0 + 0.045, x1, y0 + 0.365)


def draw_mim(canvas, device, upper):
    top, bottom = device["nodes"][:2]
    side_w, side_l = device["params"]["w"], device["params"]["l"]
    x0 = SIDE + 0.14
    y0 = 1.0
    x1, y1 = x0 + side_w, y0 + side_l
    canvas.box("capm", x0, y0, x1, y1)
    canvas.box("met3", x0 - 0.14, y0 - 0.14, x1 + 1.2, y1 + 0.14)

    # bottom plate beside the top plate, through via2 down or via3 up
    plate_x = x1 + 0.7
    plate_y = (y0 + y1) / 2
    canvas.square("via3" if upper else "via2", plate_x, plate_y, 0.2)
    canvas.square("met4" if upper else "met2", plate_x, plate_y, 0.4)
    canvas.pins.append((bottom, plate_x, plate_y))

    # top plate through a via3 row under a met4 strip
    strip_y = y1 - 0.45
    count = int((side_w - 0.68 + 0.2) // 0.4)
    start = snap(x0 + (side_w - (count * 0.4 - 0.2)) / 2) / 1000
    for k in range(count):
        canvas.box("via3", start + k * 0.4, strip_y - 0.1, start + k * 0.4 + 0.2, strip_y + 0.1)
    canvas.box("met4", start - 0.1, strip_y - 0.2, start + (count - 1) * 0.4 + 0.3, strip_y + 0.2)
    lead_x = snap((x0 + x1) / 2) / 1000
    if upper:
        pad_y = y1 + 0.6
        canvas.box("met4", lead_x - 0.2, strip_y, lead_x + 0.2, pad_y + 0.2)
    else:
        # leave the bottom plate by 1.2 um before dropping to met2 on an own met3 pad
        pad_y = y1 + 0.14 + 1.3 + 0.25
        canvas.box("met4", lead_x - 0.2, strip_y, lead_x + 0.2, pad_y + 0.2)
        canvas.square("via3", lead_x, pad_y, 0.2)
        canvas.square("met3", lead_x, pad_y, 0.5)
        canvas.square("via2", lead_x, pad_y, 0.2)
        canvas.square("met2", lead_x, pad_y, 0.4)
    canvas.pins.append((top, lead_x, pad_y))
    canvas.width = x1 + 1.2 + SIDE
    canvas.height = pad_y + 0.5
    canvas.kind = "cap"


def draw_resistor(canvas, device, upper):
    first, last = device["nodes"][:2]
    total = device["params"]["l"]
    # A short resistor stays straight, because every extra pair of heads adds the model's end resistance.
    count = math.ceil(total / RES_SEGMENT_MAX)
    if count > 1:
        count += 1 - count % 2
    segment = snap(total / count) / 1000
    lengths = [segment] * (count - 1) + [round(total - segment * (count - 1), 3)]
    y0 = 1.0
    xs = [SIDE + 0.2 + k * RES_PITCH for k in range(count)]

    # segments with a head at each end
    heads = []
    for x, length in zip(xs, lengths):
        body_y0 = y0 + RES_HEAD
        body_y1 = body_y0 + length
        canvas.box("poly", x, y0, x + RES_WIDTH, body_y1 + RES_HEAD)
        canvas.box("polyres", x, body_y0, x + RES_WIDTH, body_y1)
        for head_y in (y0, body_y1):
            canvas.box("licon", x + 0.08, head_y + 0.08, x + 0.27, head_y + 2.08)
            canvas.box("li", x, head_y, x + RES_WIDTH, head_y + RES_HEAD)
        heads.append((y0, body_y1))

    # join the segments into one chain, alternately at the far and the near end
    for k in range(count - 1):
        head_y = heads[k][1] if k % 2 == 0 else y0
        canvas.box("li", xs[k], head_y, xs[k + 1] + RES_WIDTH, head_y + RES_HEAD)
    top = max(end for _, end in heads) + RES_HEAD
    side = max(0.2, (1.27 - (xs[-1] - xs[0] + RES_WIDTH)) / 2)
    for layer in ("rpm", "psdm", "npc"):
        canvas.box(layer, xs[0] - side, y0 - 0.2, xs[-1] + RES_WIDTH + side, top + 0.2)
    centre = RES_WIDTH / 2
    near = y0 + RES_HEAD / 2
    if count == 1:
        # move the near pin aside, out of the far pin's column
        jog = xs[0] + centre + (UPPER_PITCH if upper else LOWER_PITCH)
        canvas.square("mcon", xs[0] + centre, near, 0.17)
        canvas.box("met1", xs[0] + centre - 0.175, near - 0.175, jog + 0.175, near + 0.175)
        canvas.stack(first, jog, near, upper)
        right = jog + 0.3
    else:
        canvas.pin(first, xs[0] + centre, near, upper)
        right = xs[-1] + RES_WIDTH + 0.2
    canvas.pin(last, xs[-1] + centre, heads[-1][1] + RES_HEAD / 2, upper)
    canvas.width = right + SIDE
    canvas.height = top + 0.5
    canvas.kind = "res"


def draw_flop(canvas, device, upper, library):
    if upper:
        raise SystemExit("the flip-flop belongs in the lower row")
    clock, data, ground, _, _, power, output = device["nodes"]
    tap = library["sky130_fd_sc_hd__tapvpwrvgnd_1"]
    flop = library["sky130_fd_sc_hd__dfxtp_1"]
    x0 = FLOP_SIDE
    base = 0.6
    canvas.cell.insert(db.CellInstArray(tap.cell_index(), db.Trans(snap(x0), snap(base))))
    fx = x0 + 0.46
    canvas.cell.insert(db.CellInstArray(flop.cell_index(), db.Trans(snap(fx), snap(base))))

    # pins on the cell's li1 pins and met1 rails
    canvas.pin(clock, fx + 0.265, base + 1.1, upper)
    canvas.pin(data, fx + 1.51, base + 0.9, upper)
    canvas.pin(output, fx + 7.05, base + 2.0, upper)
    canvas.stack(ground, fx + 3.0, base, upper)
    canvas.stack(power, fx + 5.5, base + 2.72, upper)
    canvas.width = fx + 7.36 + FLOP_SIDE
    canvas.height = base + 2.72 + 0.5
    canvas.kind = "flop"


def kit_cells(layout):
    source = db.Layout()
    source.read(str(CELLS_GDS))
    cells = {}
    for name in ("sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__dfxtp_1"):
        original = source.cell(name)
        copy = layout.create_cell(name)
        copy.copy_tree(original)
        # Drop the kit cells' labels, because a label below the top cell fails LVS.
        for index in layout.layer_indexes():
            for shape in list(copy.shapes(index).each(db.Shapes.STexts)):
                copy.shapes(index).erase(shape)
        cells[name] = copy
    return cells


def draw_device(layout, device, upper, library):
    canvas = Canvas(layout, ("upper_" if upper else "lower_") + device["name"])
    model = device["model"]
    if "cap_mim" in model:
        draw_mim(canvas, device, upper)
    elif "res_high_po" in model:
        draw_resistor(canvas, device, upper)
    elif "dfxtp" in model:
        draw_flop(canvas, device, upper, library)
    else:
        draw_mos(canvas, device, upper)
    return canvas


# floorplan: the lower row holds the samplers, holds and timing, the upper row the transconductor
# switch timing, in signal order from the samplers outward
TIMING = ["xd7_p", "xd7_n", "xd6_n", "xd6_p", "xd5_p", "xd5_n", "xd4_n", "xd4_p", "xd3_p", "xd3_n",
          "xd2_n", "xd2_p", "xpn_a", "xpp_a", "xwflop", "xd1_p", "xd1_n", "xbp_a", "xbn_a", "xbn_b", "xbp_b",
          "xd8_p", "xd8_n", "xbi1_n", "xbi1_p", "xbi2_p", "xbi2_n", "xbi3_n", "xbi3_p", "xpp_b", "xpn_b",
          "xpi_p", "xpi_n"]
MAIN_SAMPLER = ["xcm", "xbm", "xpass_mn", "xtm_n", "xtm_p", "xpass_mp"]
DUMMY_SAMPLER = {"xcm": "xcd", "xbm": "xbd", "xpass_mn": "xpass_dn", "xtm_n": "xtd_n", "xtm_p": "xtd_p",
                 "xpass_mp": "xpass_dp"}
DUMMY_NETS = {"vmain": "vdum", "bottom_main": "bottom_dummy", "ph_s": "vrep", "input_main": "input_dummy"}
SHORT = ["xshort_p", "xshort_n"]
REPLICA = ["xrep_p", "xrep_n"]

BIAS = ["xtn", "xlocal", "xcasn_s", "xcasn", "xcasp_s", "xcasp", "xtp", "xlocal_s"]
PAIR_MAIN = ["xtail1", "xin1"]
DEGENERATION = ["xns0_n", "xns0_p", "xrb1", "xrd0", "xrd1", "xrd2", "xrd3", "xrb2", "xns1_p", "xns1_n",
                "xns2_n", "xns2_p", "xrb3"]
PAIR_DUMMY = ["xin2", "xtail2"]
MAIN_LOADS = ["xuda", "xcda", "xudas", "xcdas", "xgna_half_n", "xgna_half_off", "xgna_half_p"]
SINK_UNITS = ["xusb", "xcsb", "xus0", "xcs0", "xgna_gain0_n", "xgna_gain0_off", "xgna_gain0_p",
              "xus1", "xcs1", "xgna_gain1_n", "xgna_gain1_off", "xgna_gain1_p",
              "xus2", "xcs2", "xgna_gain2_n", "xgna_gain2_off", "xgna_gain2_p",
              "xgi0_p", "xgi0_n", "xgi1_n", "xgi1_p", "xgi2_p", "xgi2_n"]
SOURCE_UNITS = ["xgpq_gain0_p", "xgpq_gain0_off", "xgpq_gain0_n", "xuob", "xcob", "xuo0", "xco0",
                "xgpq_gain1_n", "xgpq_gain1_p", "xgpq_gain1_off", "xuo1", "xco1",
                "xgpq_gain2_p", "xgpq_gain2_off", "xgpq_gain2_n", "xuo2", "xco2", "xgi3_n", "xgi3_p"]
DUMMY_LOADS = ["xgnd_half_p", "xgnd_half_off", "xgnd_half_n", "xudd", "xcdd", "xudds", "xcdds"]
FOLD = ["xuf", "xcf", "xup", "xcp"]
STEERING = ["xgo1_n", "xgo2_n", "xgo3_n", "xsv_n", "xsd_n", "xgo1_p", "xgo2_p", "xgo3_p", "xsv_p", "xsd_p",
            "xfl1", "xfl2", "xft", "xfa", "xfb"]
WINDOW = ["xwr", "xwc", "xwn", "xwq", "xwp", "xll4", "xll3", "xll2", "xll1", "xll5", "xll6",
          "xltb", "xlta", "xul4", "xul3", "xul2", "xul1", "xul5", "xul6", "xutb", "xuta",
          "xlb", "xla", "xub", "xua"]
WINDOW_RESISTORS = ["xrx", "xrwl", "xrwu"]
WINDOW_LOGIC = ["xwa1_n", "xwa2_n", "xwb_n", "xwn_a", "xwn_b", "xwa1_p", "xwa2_p", "xwb_p", "xwp_a", "xwp_b"]

# The pair sits over the samplers' axis and each side's mirror arrays lie on its own side of it.
# The switch timing chain sits right beside the samplers, because its nets set the sampling sequence,
# and the tall resistors and the replica capacitor go up, so that the lower row stays low.
LOWER_LEFT = WINDOW_LOGIC + WINDOW
LOWER_RIGHT = SHORT + TIMING + REPLICA + STEERING
UPPER_LEFT = WINDOW_RESISTORS + BIAS + MAIN_LOADS + SINK_UNITS + PAIR_MAIN
UPPER_RIGHT = PAIR_DUMMY + SOURCE_UNITS + DUMMY_LOADS + FOLD + ["xcr"]
UPPER = UPPER_LEFT + DEGENERATION + UPPER_RIGHT


class Row:
    def __init__(self, upper):
        self.upper = upper
        self.items = []
        self.cursor = 0.0

    def shift(self, distance):
        self.items = [(canvas, x + distance, *rest) for canvas, x, *rest in self.items]
        self.cursor += distance

    def add(self, canvas, mirrored=False, nets=None):
        self.items.append((canvas, self.cursor, mirrored, nets or {}))
        self.cursor += canvas.width

    @property
    def height(self):
        return max(item[0].height for item in self.items)


def place_row(top, row, base):
    """Instances and wells of one row; returns its pins in top-cell coordinates."""
    layout = top.layout()
    pins = []
    sign = -1 if row.upper else 1
    for canvas, x, mirrored, nets in row.items:
        if mirrored:
            rotation = db.Trans.R180 if row.upper else db.Trans.M90
            dx = x + canvas.width
        else:
            rotation = db.Trans.M0 if row.upper else db.Trans.R0
            dx = x
        top.insert(db.CellInstArray(canvas.cell.cell_index(), db.Trans(rotation, snap(dx), snap(base))))
        for net, px, py in canvas.pins:
            pins.append((nets.get(net, net), dx + (-px if mirrored else px), base + sign * py, row.upper))

    # one n-well over each run of neighbouring pmos cells
    well = layout.layer(*LAYERS["nwell"])
    run = []
    for canvas, x, *_ in row.items + [(None, None)]:
        if canvas is not None and canvas.kind == "p":
            run.append((canvas, x))
            continue
        if run:
            x0 = run[0][1]
            x1 = run[-1][1] + run[-1][0].width
            height = max(item.height for item, _ in run)
            y0, y1 = sorted((base, base + sign * height))
            top.shapes(well).insert(db.Box(snap(x0), snap(y0), snap(x1), snap(y1)))
            run = []
    return pins


class Band:
    """Track levels that nets share where their spans leave a gap."""

    def __init__(self):
        self.levels = []

    def fits(self, level, span):
        while len(self.levels) <= level:
            self.levels.append([])
        return all(span[1] + TRACK_GAP <= other[0] or other[1] + TRACK_GAP <= span[0] for other in self.levels[level])

    def place(self, span, quiet):
        """First level that takes span; a quiet net also keeps the levels beside it empty."""
        level = 1 if quiet else 0
        while not all(self.fits(other, span) for other in self.taken(level, quiet)):
            level += 1
        for other in self.taken(level, quiet):
            self.levels[other].append(span)
        return level

    @staticmethod
    def taken(level, quiet):
        return (level - 1, level, level + 1) if quiet else (level,)


def assign_levels(nets, sides, reserved):
    """Track level of each net.

    The reserved levels come first, then the nets of the lower row alone, the nets of
    both rows and, nearest the upper row, the nets of the upper row alone, so that
    every column stays as short as its net allows.
    """
    result = {}
    base = Band()
    for level, group in enumerate(reserved):
        base.fits(level, (0, 0))
        for net in group:
            if net.startswith("="):
                base.levels[level].append(nets[net[1:]])
            elif net in nets:
                if not base.fits(level, nets[net]):
                    raise SystemExit(f"reserved level {level} cannot take {net}")
                base.levels[level].append(nets[net])
                result[net] = level
    offset = len(reserved)
    for side in ("lower", "both", "upper"):
        band = Band()
        members = sorted((span, net) for net, span in nets.items()
                         if sides.get(net) == side and net not in result and not net.startswith("_"))
        members.sort(key=lambda item: item[1] not in QUIET)
        placed = {net: band.place(span, net in QUIET) for span, net in members}
        size = len(band.levels)
        for net, level in placed.items():
            result[net] = offset + (size - 1 - level if side == "upper" else level)
        offset += size
    return result, offset


def check_columns(pins):
    for upper, pitch in ((False, LOWER_PITCH), (True, UPPER_PITCH)):
        xs = sorted(x for _, x, _, side in pins if side == upper)
        for a, b in zip(xs, xs[1:]):
            if b - a < pitch - 1e-6:
                raise SystemExit(f"pin columns {a:.3f} and {b:.3f} are closer than {pitch}")


def main():
    devices = read_schematic()
    layout = db.Layout()
    layout.dbu = 0.001
    library = kit_cells(layout)
    top = layout.create_cell("detector")

    # every device in exactly one row
    lower_names = LOWER_LEFT + MAIN_SAMPLER + list(DUMMY_SAMPLER.values()) + LOWER_RIGHT
    placed = lower_names + UPPER
    missing = sorted(set(devices) - set(placed))
    extra = sorted(set(placed) - set(devices))
    doubled = sorted({name for name in placed if placed.count(name) > 1})
    if missing or extra or doubled:
        raise SystemExit(f"floorplan: missing {missing}, unknown {extra}, twice {doubled}")

    # lower row, dummy sampler drawn as the mirror image of the main one
    lower = Row(False)
    for name in LOWER_LEFT:
        lower.add(draw_device(layout, devices[name], False, library))
    samplers = {}
    for name in MAIN_SAMPLER:
        dummy = devices[DUMMY_SAMPLER[name]]
        if dummy["model"] != devices[name]["model"] or dummy["params"] != devices[name]["params"]:
            raise SystemExit(f"{dummy['name']} differs from {name} in the schematic")
        samplers[name] = draw_device(layout, devices[name], False, library)
        lower.add(samplers[name])
    axis = lower.cursor
    for name in reversed(MAIN_SAMPLER):
        lower.add(samplers[name], mirrored=True, nets=DUMMY_NETS)
    for name in LOWER_RIGHT:
        lower.add(draw_device(layout, devices[name], False, library))

    upper = Row(True)
    for name in UPPER_LEFT:
        upper.add(draw_device(layout, devices[name], True, library))
    degeneration_start = upper.cursor
    for name in DEGENERATION:
        upper.add(draw_device(layout, devices[name], True, library))
    upper_axis = (degeneration_start + upper.cursor) / 2
    for name in UPPER_RIGHT:
        upper.add(draw_device(layout, devices[name], True, library))

    # line the pair up over the samplers
    offset = snap(axis - upper_axis) / 1000
    if offset > 0:
        upper.shift(offset)
    else:
        lower.shift(-offset)
        axis -= offset

    # lower row now, upper row once the channel's height is known
    lower_pins = place_row(top, lower, 0.0)
    channel_y0 = lower.height + ROW_CLEARANCE
    upper_probe = [(net, x + px) for canvas, x, *_ in upper.items for net, px, _ in canvas.pins]

    # each net's span over both rows
    spans = {}
    for net, x in [(net, x) for net, x, *_ in lower_pins] + upper_probe:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    spans = {net: (low - 0.3, high + 0.3) for net, (low, high) in spans.items()}

    # nets of the lower row alone run on met1 just above it, the others on met3 in the channel
    sides = {}
    for net, *_ in lower_pins:
        sides[net] = "lower"
    for net, _ in upper_probe:
        sides[net] = "both" if sides.get(net, "upper") != "upper" else "upper"
    local = {net: span for net, span in spans.items() if sides[net] == "lower"}
    shared = {net: span for net, span in spans.items() if sides[net] != "lower"}

    # hold nodes first and alone, then a free level, then the bottom plates
    local["_samplers"] = (local["vmain"][0], local["vdum"][1])
    local_levels, local_count = assign_levels(local, sides, [["vmain", "vdum"], ["=_samplers"],
                                                             ["bottom_main", "bottom_dummy"]])
    del local["_samplers"]
    channel_levels, count = assign_levels(shared, sides, [])
    local_y0 = lower.height + LOCAL_CLEARANCE
    local_y1 = local_y0 + (local_count - 1) * LOCAL_PITCH
    channel_y1 = channel_y0 + (count - 1) * TRACK_PITCH
    upper_base = max(local_y1, channel_y1) + ROW_CLEARANCE + upper.height
    upper_pins = place_row(top, upper, upper_base)
    pins = lower_pins + upper_pins
    check_columns(pins)

    # tracks and columns
    met1 = layout.layer(*LAYERS["met1"])
    via1 = layout.layer(*LAYERS["via1"])
    met2 = layout.layer(*LAYERS["met2"])
    met3 = layout.layer(*LAYERS["met3"])
    met4 = layout.layer(*LAYERS["met4"])
    via2 = layout.layer(*LAYERS["via2"])
    via3 = layout.layer(*LAYERS["via3"])

    def rect(index, x0, y0, x1, y1):
        top.shapes(index).insert(db.Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def text(layer, net, x, y):
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.Text(net, db.Trans(snap(x), snap(y))))

    track_y = {net: local_y0 + level * LOCAL_PITCH for net, level in local_levels.items()}
    track_y.update({net: channel_y0 + level * TRACK_PITCH for net, level in channel_levels.items()})
    for net, (x0, x1) in spans.items():
        y = track_y[net]
        if net in local:
            rect(met1, x0, y - 0.175, x1, y + 0.175)
        else:
            rect(met3, x0, y - 0.2, x1, y + 0.2)
        if net in PORTS or net in PROBED:
            text("met1_label" if net in local else "met3_label", net, x0 + 0.15, y)
    for net, x, y, side in pins:
        ty = track_y[net]
        if side:
            rect(met4, x - 0.2, ty - 0.2, x + 0.2, y)
            rect(via3, x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
        elif net in local:
            rect(met2, x - 0.1, y, x + 0.1, ty)
            rect(met2, x - 0.175, ty - 0.175, x + 0.175, ty + 0.175)
            rect(via1, x - 0.075, ty - 0.075, x + 0.075, ty + 0.075)
        else:
            rect(met2, x - 0.1, y, x + 0.1, ty)
            rect(met2, x - 0.2, ty - 0.2, x + 0.2, ty + 0.2)
            rect(via2, x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)

    missing_ports = [port for port in PORTS if port not in spans]
    if missing_ports:
        raise SystemExit(f"ports without a pin: {missing_ports}")
    width = max(lower.cursor, upper.cursor)
    height = upper_base
    rect(layout.layer(*LAYERS["boundary"]), 0, 0, width, height)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    # leave the time stamps out, so that the same script always writes the same file
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(OUTPUT), options)
    print(f"layout: {len(devices)} devices, rows {lower.cursor:.1f} and {upper.cursor:.1f} um long, "
          f"{local_count} met1 and {count} met3 track levels, "
          f"{width:.1f} x {height:.1f} um, "
          f"samplers mirrored about x = {axis:.3f} um, written to {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
