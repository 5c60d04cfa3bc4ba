import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [kit, kit + "/pycell4klayout-api/source/python"]

import klayout.db as db
import klayout.lay as lay
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

Q1_COUNT = 4
MFB_FINGERS = 10
MREF_STRINGS = 6
MREF_SERIES = 6
LOAD_FINGERS = 15
LOAD_ROWS = 2
HOLD_FINGERS = 40
HOLD_WIDTH = 10.0

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "necpix_preamp.gds")
PNG = os.path.join(ROOT, "doc", "necpix_preamp_layout.png")

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("necpix_preamp")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pin_layer = {name: layout.layer(number, 2) for name, (number, _) in LAYERS.items() if name.startswith(("metal", "topmetal"))}

METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]
VIA_SIZE = {"via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "topvia1": 0.42}
VIA_SPACE = {"via1": 0.22, "via2": 0.22, "via3": 0.22, "via4": 0.22, "topvia1": 0.42}
VIA_ENCLOSURE = {"via1": (0.05, 0.05), "via2": (0.05, 0.05), "via3": (0.05, 0.05), "via4": (0.05, 0.05), "topvia1": (0.1, 0.42)}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(name, points, width):
    top.shapes(layer[name]).insert(db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2))


def pin(name, net, x1, y1, x2, y2):
    box(name, x1, y1, x2, y2)
    top.shapes(pin_layer[name]).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(pin_layer[name]).insert(db.DText(net, (x1 + x2) / 2, (y1 + y2) / 2))


def vias(via, x, y, columns=1, rows=1):
    size, space = VIA_SIZE[via], VIA_SPACE[via]
    pitch = size + space
    x0 = x - (columns * pitch - space) / 2
    y0 = y - (rows * pitch - space) / 2
    for i in range(columns):
        for j in range(rows):
            box(via, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return columns * pitch - space, rows * pitch - space


def stack(x, y, lower, upper, columns=1, rows=1):
    # vias from one metal up to another, with a pad on each metal
    low, high = METALS.index(lower), METALS.index(upper)
    for level in range(low, high):
        via = VIAS[level]
        width, height = vias(via, x, y, columns, rows)
        below, above = VIA_ENCLOSURE[via]
        for metal, margin in ((METALS[level], below), (METALS[level + 1], above)):
            half_x = max(width / 2 + margin, 0.2)
            half_y = max(height / 2 + margin, 0.2)
            box(metal, x - half_x, y - half_y, x + half_x, y + half_y)


def contact(x, y, under):
    # one contact from poly or active to metal1
    box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(under, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("metal1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def place(device, params, x, y, rotation=0):
    cell = layout.create_cell(device, "SG13_dev", {key: str(value) for key, value in params.items()})
    transform = db.DCplxTrans(1, rotation, False, x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), transform))
    return cell, transform


def boxes(placed, name):
    cell, transform = placed
    region = db.Region(cell.begin_shapes_rec(layer[name])).merged()
    found = [polygon.bbox().to_dtype(layout.dbu).transformed(transform) for polygon in region.each()]
    return sorted(found, key=lambda one: (round(one.left, 3), round(one.bottom, 3)))


def um(value):
    return f"{value:.3f}u"


def fingers_per_row():
    return [LOAD_FINGERS // LOAD_ROWS + (1 if row < LOAD_FINGERS % LOAD_ROWS else 0) for row in range(LOAD_ROWS)]


# sensor hold columns, left of the coupling capacitor
hold_y = 2.0
hold_left = 5.5 - HOLD_WIDTH
hold_top = hold_y + HOLD_FINGERS * 0.58 + 0.3
hold_bus_y = hold_top + 0.5
left = hold_left - 2.2

# coupling capacitor, top plate on the base
cc = place("cmim", {"w": "31.6u", "l": "31.6u"}, 10.0, 3.4)
cc_plate = boxes(cc, "metal5")[0]

# rows of the core, from the ground rail up
finger = 0.98
mref_pitch = 1.3
mref_y = [4.1 + (MREF_STRINGS - 1 - row) * mref_pitch for row in range(MREF_STRINGS)]
mfb_x, mfb_y = 48.5, mref_y[0] + 2.7
feedback_y = mfb_y - 1.0
string_y = mfb_y - 1.0
drain_y = mfb_y + 1.6
q1_y = mfb_y + 5.3
base_y = q1_y - 1.14
mstart_y = q1_y + 1.4
load_pitch = 2.38
load_x = 48.0
load_y = [q1_y + 5.6 + row * 4.2 for row in range(LOAD_ROWS)]
load_fingers = fingers_per_row()
load_ends = [load_x + count * load_pitch + 0.3 for count in load_fingers]

# columns of the core
mfb_end = mfb_x + MFB_FINGERS * finger + 0.3
strip_end = mfb_x + 2 * MFB_FINGERS * finger + 0.3
return_x = strip_end + 0.3
return_y = string_y - 0.7
feedback_bus = mfb_x + MREF_SERIES * finger + 0.97
well_right = max(mfb_end, feedback_bus + 1.55) + 0.6
cref_x = well_right + 1.8
q1_pitch = 5.8
q1_x = [50.5 + i * q1_pitch for i in range(Q1_COUNT)]
q1_right = q1_x[-1] + 3.15
vbp_x = max(load_ends) + 2.16
pre_out_x = max(vbp_x + 2.7, q1_right + 1.15, cref_x + 7.9)
vss_x = pre_out_x + 2.1
right = vss_x + 1.2
vbp_y = load_y[-1] + 4.1
settle_y = load_y[-1] + 3.7
rail_y = vbp_y + 5.7
height = rail_y + 0.8

# feedback capacitor under the base strap
cf_y = q1_y - 4.4
place("cmim", {"w": "1.4u", "l": "1.4u"}, 44.0, cf_y)

# input transistors side by side, sharing their substrate rings
q1 = [place("npn13G2", {}, x, q1_y) for x in q1_x]
ring_ties = [place("ptap1", {"w": "1u", "l": "1u"}, x, q1_y - 0.5) for x in (q1_x[0] - 3.65, q1_right - 0.5)]
for tie in ring_ties:
    outline = boxes(tie, "activ")[0].enlarged(0.2, 0.2)
    box("psd", outline.left, outline.bottom, outline.right, outline.top)

# feedback transistor, base row and feedback row abutted on a string diffusion
for row in range(2):
    place("pmos", {"w": um(0.3 * MFB_FINGERS), "l": "0.6u", "ng": MFB_FINGERS}, mfb_x + row * MFB_FINGERS * finger, mfb_y)

# reference strings, abutted so that each inner node is one shared diffusion
for y in mref_y:
    for j in range(MREF_SERIES):
        place("pmos", {"w": "0.3u", "l": "0.6u", "ng": 1}, mfb_x + j * finger, y)
place("ntap1", {"w": "1u", "l": "1u"}, feedback_bus + 0.55, 5.0)

# reference capacitor
place("cmim", {"w": "6.3u", "l": "6.3u"}, cref_x, 4.0)

# start-up transistor
place("pmos", {"w": "0.5u", "l": "2u", "ng": 1}, 43.4, mstart_y)

# load rows
for y, count in zip(load_y, load_fingers):
    place("pmos", {"w": um(2.0 * count), "l": "2u", "ng": count}, load_x, y)
supply_tap_x = vbp_x - 2.5
place("ntap1", {"w": "1u", "l": "1u"}, 44.0, load_y[0] + 2.8)
place("ntap1", {"w": "1u", "l": "1u"}, supply_tap_x - 0.5, load_y[-1] + 0.4)

# power-down clamp
clamp_x, clamp_y = pre_out_x + 0.6, q1_y + 4.4
place("nmos", {"w": "0.5u", "l": "0.5u", "ng": 1}, clamp_x, clamp_y)
place("ptap1", {"w": "1u", "l": "1u"}, clamp_x, clamp_y - 1.4)

# substrate ties under the ground rail
x = 2.0
while x + 4.0 < right - 1.0:
    place("ptap1", {"w": "4u", "l": "0.6u"}, x, 0.4)
    x += 18.0

# wells
box("nwell", 47.3, 3.3, well_right, mfb_y + 0.61)
box("nwell", 47.3, string_y - 0.6, return_x + 0.6, mfb_y + 0.61)
box("nwell", 43.0, load_y[0] - 0.8, max(load_ends) + 0.76, settle_y + 0.61)
box("nwell", 43.0, mstart_y - 0.4, 46.5, load_y[0] - 0.2)

# rails
wire("metal2", [(left, rail_y), (right, rail_y)], 0.8)
wire("metal1", [(left, 0.7), (right, 0.7)], 0.8)
pin("metal2", "vdda", left, rail_y - 0.4, left + 0.6, rail_y + 0.4)
pin("metal1", "vss", left, 0.3, left + 0.6, 1.1)
stack(vss_x, 0.7, "metal1", "metal3")
wire("metal3", [(vss_x, 0.7), (vss_x, settle_y - 1.2)], 0.4)

# sensor tap on the coupling capacitor
sensor_x, sensor_y = 9.1, cc_plate.top + 0.6
stack(sensor_x, sensor_y, "metal1", "metal5")
box("metal5", sensor_x - 0.2, cc_plate.top - 0.3, cc_plate.left + 0.4, sensor_y + 0.2)
wire("metal3", [(sensor_x, sensor_y), (sensor_x, height)], 0.4)
pin("metal3", "sensor", sensor_x - 0.2, height - 0.4, sensor_x + 0.2, height)

# base: strap from the coupling capacitor over the feedback capacitor, down to metal1
box("topmetal1", 41.0, q1_y - 2.0, 45.45, q1_y - 0.3)
box("topmetal1", 43.75, cf_y - 0.25, 45.45, q1_y - 0.3)
base_x = 43.35
box("metal5", 43.0, base_y - 0.41, 43.7, base_y + 0.39)
vias("topvia1", base_x, base_y)
stack(base_x, base_y, "metal1", "metal5")
base_bar = boxes(q1[-1], "metal1")[0]
wire("metal1", [(base_x, base_y), (base_bar.right, base_y)], 0.24)

# start-up drain on the base, gate to vbp, source to feedback over metal4
start_drain, start_source = 43.55, 45.93
wire("metal1", [(start_drain, mstart_y + 0.25), (start_drain, base_y)], 0.2)
box("poly", 44.6, mstart_y + 0.6, 44.9, mstart_y + 1.25)
contact(44.75, mstart_y + 1.05, "poly")
stack(44.75, mstart_y + 1.05, "metal1", "metal2")
feedback_x = 44.6
box("metal5", 44.2, feedback_y - 0.3, 45.0, cf_y - 0.5)
stack(feedback_x, feedback_y, "metal1", "metal5")
stack(start_source, mstart_y + 0.25, "metal1", "metal4")
wire("metal4", [(feedback_x, feedback_y), (start_source, feedback_y), (start_source, mstart_y + 0.25)], 0.3)

# feedback transistor: even diffusions down to string, odd ones up to the base or to feedback
# The drain line keeps 1 um from the well, which is on feedback and would add to cf.
ifb_x = 47.7
diffusions = [mfb_x + 0.15 + k * finger for k in range(2 * MFB_FINGERS + 1)]
base_drains = diffusions[1:MFB_FINGERS:2]
feedback_drains = diffusions[MFB_FINGERS + 1::2]
wire("metal1", [(diffusions[0], string_y), (diffusions[-1], string_y)], 0.24)
wire("metal1", [(47.0, drain_y), (base_drains[-1], drain_y)], 0.24)
wire("metal1", [(47.0, drain_y), (47.0, base_y)], 0.24)
for x in diffusions[0::2]:
    wire("metal1", [(x, mfb_y + 0.15), (x, string_y)], 0.16)
for x in base_drains + feedback_drains:
    wire("metal1", [(x, mfb_y + 0.15), (x, drain_y)], 0.16)
box("poly", 47.85, mfb_y - 0.48, diffusions[-1] - 0.19, mfb_y - 0.18)
contact(48.05, mfb_y - 0.33, "poly")
wire("metal1", [(ifb_x, mfb_y - 0.33), (48.05, mfb_y - 0.33)], 0.26)

# feedback row back to the well bus, under the string line
wire("metal1", [(feedback_drains[0], drain_y), (return_x, drain_y), (return_x, return_y), (feedback_bus, return_y)], 0.3)
wire("metal2", [(feedback_x, feedback_y), (feedback_x, return_y), (feedback_bus, return_y)], 0.3)
stack(feedback_bus, return_y, "metal1", "metal2")

# reference strings: drain and gates to ifb on the left, source to feedback on the right
for y in mref_y:
    box("poly", mfb_x, y + 0.48, mfb_x + MREF_SERIES * finger - 0.04, y + 0.78)
    contact(mfb_x + 0.15, y + 0.63, "poly")
    box("metal1", mfb_x + 0.07, y, mfb_x + 0.23, y + 0.76)
    wire("metal1", [(ifb_x, y + 0.63), (mfb_x + 0.15, y + 0.63)], 0.26)
    wire("metal1", [(mfb_x + 0.15 + MREF_SERIES * finger, y + 0.15), (feedback_bus, y + 0.15)], 0.3)
    for j in range(1, MREF_SERIES):
        x = mfb_x + 0.15 + j * finger
        box("metal1", x - 0.13, y - 0.05, x + 0.13, y + 0.35)
wire("metal1", [(ifb_x, 2.3), (ifb_x, mfb_y - 0.2)], 0.3)
wire("metal1", [(feedback_bus, 3.1), (feedback_bus, return_y)], 0.3)
wire("metal1", [(feedback_bus, 5.5), (well_right + 0.7, 5.5)], 0.4)

# reference capacitor: bottom plate to feedback, top plate to ifb
box("metal5", well_right + 0.4, 5.2, well_right + 1.3, 5.8)
stack(well_right + 0.7, 5.5, "metal1", "metal5")
ifb_plate = cref_x + 2.31
box("topmetal1", ifb_plate - 0.81, 1.7, ifb_plate + 0.83, 4.1)
box("metal5", ifb_plate - 0.31, 2.2, ifb_plate + 0.31, 2.82)
vias("topvia1", ifb_plate, 2.51)
stack(ifb_plate, 2.51, "metal4", "metal5")
wire("metal4", [(ifb_x, 2.51), (ifb_plate, 2.51)], 0.3)
stack(ifb_x, 2.51, "metal1", "metal4")

# ifb cascode under the reference strings: drain to ifb on the left, gate and source to the pins on the right
cascode_x, cascode_y = 48.4, 1.6
place("nmos", {"w": "0.6u", "l": "16u", "ng": 1}, cascode_x, cascode_y)
box("metal1", ifb_x - 0.2, cascode_y + 0.17, cascode_x + 0.3, cascode_y + 1.11)
cascode_gate = cascode_x + 16.05
box("poly", cascode_gate - 0.3, cascode_y + 0.7, cascode_x + 16.34, cascode_y + 1.3)
contact(cascode_gate, cascode_y + 1.15, "poly")
stack(cascode_gate, cascode_y + 1.15, "metal1", "metal3")
wire("metal3", [(cascode_gate, 0.0), (cascode_gate, cascode_y + 1.15)], 0.4)
pin("metal3", "ina", cascode_gate - 0.2, 0.0, cascode_gate + 0.2, 0.4)
sink_x = cascode_x + 17.0
wire("metal1", [(cascode_x + 16.53, cascode_y + 0.3), (sink_x, cascode_y + 0.3)], 0.26)
stack(sink_x, cascode_y + 0.3, "metal1", "metal2")
wire("metal2", [(sink_x, 0.0), (sink_x, cascode_y + 0.3)], 0.3)
pin("metal2", "sink", sink_x - 0.15, 0.0, sink_x + 0.15, 0.4)
stack(feedback_bus, 3.3, "metal1", "metal3")
wire("metal3", [(feedback_bus, 0.0), (feedback_bus, 3.3)], 0.4)
pin("metal3", "feedback", feedback_bus - 0.2, 0.0, feedback_bus + 0.2, 0.4)

# input transistors: emitters and ring ties to ground, collectors to pre_out
wire("metal2", [(q1_x[0] - 3.15, q1_y), (vss_x, q1_y)], 0.6)
stack(vss_x, q1_y, "metal2", "metal3")
for tie in ring_ties:
    stack(boxes(tie, "metal1")[0].center().x, q1_y, "metal1", "metal2")
collector_y = boxes(q1[0], "metal1")[1].center().y
wire("metal1", [(q1_x[0] - 0.925, collector_y), (pre_out_x, collector_y)], 0.24)
stack(pre_out_x, collector_y, "metal1", "metal2")
wire("metal2", [(pre_out_x, collector_y), (pre_out_x, load_y[-1] + 1.5)], 0.4)
pre_out_y = q1_y + 2.4
wire("metal2", [(pre_out_x, pre_out_y), (right, pre_out_y)], 0.4)
pin("metal2", "pre_out", right - 0.4, pre_out_y - 0.2, right, pre_out_y + 0.2)

# loads: sources to vdda and drains to pre_out over the rows, gates strapped to vbp
supply_x = 47.0
for y, count, end in zip(load_y, load_fingers, load_ends):
    for k in range(count + 1):
        x = load_x + 0.15 + k * load_pitch
        line = y + (0.5 if k % 2 == 0 else 1.5)
        box("metal1", x - 0.145, line - 0.2, x + 0.145, line + 0.2)
        vias("via1", x, line)
    sources = [load_x + 0.15 + k * load_pitch for k in range(0, count + 1, 2)]
    drains = [load_x + 0.15 + k * load_pitch for k in range(1, count + 1, 2)]
    wire("metal2", [(supply_x, y + 0.5), (max(sources[-1], supply_tap_x), y + 0.5)], 0.4)
    wire("metal2", [(drains[0], y + 1.5), (pre_out_x, y + 1.5)], 0.4)
    box("poly", 47.45, y - 0.48, end + 0.45, y - 0.18)
    if y == load_y[0]:
        contact(47.6, y - 0.33, "poly")
    contact(end + 0.3, y - 0.33, "poly")
    wire("metal1", [(end + 0.3, y - 0.33), (vbp_x, y - 0.33)], 0.26)
    stack(vbp_x, y - 0.33, "metal1", "metal3")
wire("metal2", [(supply_x, load_y[0] + 0.5), (supply_x, rail_y)], 0.4)
stack(supply_x, load_y[0] + 3.3, "metal1", "metal2")
wire("metal1", [(44.5, load_y[0] + 3.3), (supply_x, load_y[0] + 3.3)], 0.4)
stack(supply_tap_x, load_y[-1] + 0.5, "metal1", "metal2")
wire("metal3", [(vbp_x, load_y[0] - 0.33), (vbp_x, vbp_y), (right, vbp_y)], 0.4)
pin("metal3", "vbp", right - 0.4, vbp_y - 0.2, right, vbp_y + 0.2)
stack(47.6, load_y[0] - 0.33, "metal1", "metal2")
wire("metal2", [(47.6, load_y[0] - 0.33), (47.6, mstart_y + 1.05), (44.75, mstart_y + 1.05)], 0.3)

# clamp: drain to pre_out, source to ground, gate to enb at the right edge
clamp_mid = clamp_y + 0.25
wire("metal1", [(pre_out_x, clamp_mid), (clamp_x + 0.15, clamp_mid)], 0.26)
stack(pre_out_x, clamp_mid, "metal1", "metal2")
wire("metal1", [(clamp_x + 1.03, clamp_mid), (vss_x, clamp_mid)], 0.26)
stack(vss_x, clamp_mid, "metal1", "metal3")
wire("metal1", [(clamp_x + 0.5, clamp_y - 0.9), (vss_x, clamp_y - 0.9)], 0.4)
stack(vss_x, clamp_y - 0.9, "metal1", "metal3")
enb_y = clamp_y + 1.2
box("poly", clamp_x + 0.44, clamp_y + 0.6, clamp_x + 0.74, enb_y + 0.2)
contact(clamp_x + 0.59, enb_y, "poly")
stack(clamp_x + 0.59, enb_y, "metal1", "metal2")
wire("metal2", [(clamp_x + 0.59, enb_y), (right, enb_y)], 0.3)
pin("metal2", "enb", right - 0.4, enb_y - 0.15, right, enb_y + 0.15)

# sensor bias settling
# The charging device sits above the loads and the switch by the sensor tap. The settle capacitor
# and its reset sit at the far end of that row, away from the base.
charge_x = 44.88
charge_end = charge_x + 20.74
settle_cap_x = right - 7.5
hub_x, hub_y = settle_cap_x - 1.7, settle_y + 1.9
reset_x, reset_y = hub_x - 3.5, settle_y + 3.1
place("pmos", {"w": "0.15u", "l": "20u", "ng": 1}, charge_x, settle_y)
place("nmos", {"w": "0.3u", "l": "0.5u", "ng": 1}, reset_x, reset_y)
place("ptap1", {"w": "1u", "l": "1u"}, reset_x + 1.6, reset_y - 0.35)
place("cmim", {"w": "7.75u", "l": "7.75u"}, settle_cap_x, settle_y - 0.2)

# source down to the load supply
wire("metal1", [(charge_x + 0.15, settle_y + 0.15), (charge_x + 0.15, settle_y - 0.65), (supply_x, settle_y - 0.65)], 0.3)
stack(supply_x, settle_y - 0.65, "metal1", "metal2")

# charging gate to vbp below the row
gate_x = charge_end - 0.7
box("poly", gate_x - 0.15, settle_y - 0.7, gate_x + 0.15, settle_y - 0.1)
contact(gate_x, settle_y - 0.55, "poly")
wire("metal1", [(gate_x, settle_y - 0.55), (vbp_x, settle_y - 0.55)], 0.26)
stack(vbp_x, settle_y - 0.55, "metal1", "metal3")

# settle: switch gate, charging drain and reset drain on one line to the capacitor's top plate
# The switch's gate line runs above the coupling capacitor, not over it, so that the settle edge
# does not reach the sensor.
settle_line_y = rail_y
switch_gate_x = 8.25
wire("metal1", [(hub_x, hub_y), (44.59, hub_y), (44.59, settle_line_y), (switch_gate_x, settle_line_y)], 0.26)
wire("metal1", [(charge_end - 0.15, settle_y + 0.15), (charge_end - 0.15, hub_y)], 0.26)
wire("metal1", [(reset_x + 0.15, reset_y + 0.15), (reset_x + 0.15, hub_y)], 0.26)
stack(hub_x, hub_y, "metal1", "metal5")
box("metal5", hub_x - 0.31, hub_y - 0.31, hub_x + 0.31, hub_y + 0.31)
vias("topvia1", hub_x, hub_y)
box("topmetal1", hub_x - 0.82, hub_y - 0.82, settle_cap_x + 0.3, hub_y + 0.82)

# reset source and tie to the capacitor's bottom plate, which reaches ground at the right edge
tie_x = settle_cap_x - 0.9
wire("metal1", [(reset_x + 1.03, reset_y + 0.15), (tie_x, reset_y + 0.15)], 0.26)
stack(tie_x, reset_y + 0.15, "metal1", "metal5")
box("metal5", tie_x - 0.2, reset_y - 0.05, settle_cap_x - 0.5, reset_y + 0.35)
stack(vss_x, settle_y - 1.2, "metal3", "metal5")
box("metal5", vss_x - 0.2, settle_y - 1.4, vss_x + 0.2, settle_y - 0.7)

# reset gate to enb along the right edge
box("poly", reset_x + 0.34, reset_y + 0.48, reset_x + 0.84, reset_y + 1.0)
contact(reset_x + 0.59, reset_y + 0.85, "poly")
stack(reset_x + 0.59, reset_y + 0.85, "metal1", "metal2")
wire("metal2", [(reset_x + 0.59, reset_y + 0.85), (reset_x + 0.59, reset_y + 1.2), (right - 0.25, reset_y + 1.2), (right - 0.25, enb_y)], 0.3)

# sensor hold: wide element fingers, even diffusions to vdda and odd ones to hold
hold_vdda, hold_drain = hold_left + 0.25 * HOLD_WIDTH, hold_left + 0.75 * HOLD_WIDTH
place("pmos", {"w": um(HOLD_FINGERS * HOLD_WIDTH), "l": "0.2u", "ng": HOLD_FINGERS}, hold_left + HOLD_WIDTH, hold_y, 90)
for i in range(HOLD_FINGERS + 1):
    y = hold_y + 0.15 + i * 0.58
    line = hold_vdda if i % 2 == 0 else hold_drain
    box("metal1", line - 0.2, y - 0.145, line + 0.2, y + 0.145)
    vias("via1", line, y)
wire("metal2", [(hold_vdda, hold_y - 0.45), (hold_vdda, hold_top)], 0.26)
wire("metal2", [(hold_drain, hold_y + 0.58), (hold_drain, hold_bus_y)], 0.26)
box("poly", hold_left - 0.48, hold_y + 0.34, hold_left - 0.18, hold_bus_y + 0.15)
contact(hold_left - 0.33, hold_bus_y, "poly")
wire("metal1", [(hold_left - 0.33, hold_bus_y), (hold_drain, hold_bus_y)], 0.26)
box("metal1", hold_drain - 0.2, hold_bus_y - 0.145, hold_drain + 0.2, hold_bus_y + 0.145)
vias("via1", hold_drain, hold_bus_y)

# the element and the switch above the columns, turned the same way and sharing the sensor diffusion
element_x, row_y = 1.5, 33.2
switch_y = row_y + 0.58
place("pmos", {"w": "1u", "l": "0.2u", "ng": 1}, element_x + 1.0, row_y, 90)
place("pmos", {"w": "1u", "l": "0.3u", "ng": 1}, element_x + 1.0, switch_y, 90)
box("nwell", left, hold_y - 0.55, hold_left + HOLD_WIDTH + 0.5, switch_y + 1.4)
for y in (3.0, (hold_y + hold_top) / 2, hold_top - 1.0):
    place("ntap1", {"w": "1u", "l": "1u"}, left + 0.4, y)

# vdda: column sources, the well taps and the element's source
supply_left = left + 0.9
wire("metal2", [(supply_left, rail_y), (supply_left, hold_y - 0.45), (hold_vdda, hold_y - 0.45)], 0.3)
for y in (3.5, (hold_y + hold_top) / 2 + 0.5, hold_top - 0.5, row_y + 0.15):
    stack(supply_left, y, "metal1", "metal2")
wire("metal1", [(supply_left, row_y + 0.15), (element_x + 0.5, row_y + 0.15)], 0.16)

# hold: column drains and gates, and the switch's source over the left
wire("metal2", [(hold_left + 0.5, hold_bus_y), (hold_drain, hold_bus_y)], 0.3)
hold_turn = element_x - 1.0
box("metal1", element_x + 0.3, switch_y + 0.685, element_x + 0.7, switch_y + 0.975)
vias("via1", element_x + 0.5, switch_y + 0.83)
wire("metal2", [(element_x + 0.5, switch_y + 0.83), (hold_turn, switch_y + 0.83), (hold_turn, hold_bus_y)], 0.26)
box("metal2", element_x + 0.37, switch_y + 0.63, element_x + 0.63, switch_y + 1.03)
hold_pin_x = hold_left + 1.0
stack(hold_pin_x, hold_bus_y, "metal2", "metal3")
wire("metal3", [(hold_pin_x, hold_bus_y), (hold_pin_x, height)], 0.4)
pin("metal3", "hold", hold_pin_x - 0.2, height - 0.4, hold_pin_x + 0.2, height)

# sensor: element gate to the shared diffusion, then over to the tap
box("poly", element_x - 0.6, row_y + 0.34, element_x, row_y + 0.54)
contact(element_x - 0.45, row_y + 0.58, "poly")
wire("metal1", [(element_x - 0.45, row_y + 0.58), (element_x - 0.45, row_y + 0.73), (element_x + 0.7, row_y + 0.73)], 0.26)
box("metal1", element_x + 0.5, row_y + 0.585, element_x + 0.9, row_y + 0.875)
vias("via1", element_x + 0.7, row_y + 0.73)
box("metal2", element_x + 0.5, row_y + 0.6, element_x + 0.9, row_y + 0.86)
wire("metal2", [(element_x + 0.7, row_y + 0.73), (sensor_x - 1.7, row_y + 0.73), (sensor_x - 1.7, sensor_y), (sensor_x, sensor_y)], 0.26)

# switch gate to the settle line
box("poly", element_x + 1.1, switch_y + 0.34, switch_gate_x + 0.15, switch_y + 0.64)
contact(switch_gate_x, switch_y + 0.49, "poly")
wire("metal1", [(switch_gate_x, switch_y + 0.49), (switch_gate_x, settle_line_y)], 0.26)

# ground shield over the base wiring, tied to the emitter line
shield_end = q1_right - 1.45
box("metal3", 46.7, drain_y - 0.5, shield_end, q1_y + 0.3)
x = 48.0
while x + 0.5 < shield_end:
    vias("via2", x, q1_y, 2, 1)
    x += 6.0

layout.write(GDS)

# doc/necpix_preamp_layout.png is generated here
view = lay.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.zoom_box(top.dbbox().enlarged(2.0, 1.0))
view.save_image(PNG, 960, 500)
