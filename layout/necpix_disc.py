import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import klayout.db as db
import klayout.lay as lay
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build/necpix_disc.gds")
PNG = os.path.join(ROOT, "doc/necpix_disc_layout.png")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal3_pin": (30, 2), "metal3_text": (30, 25),
}

TRACK = 0.3
PITCH = 0.8
RISER_PITCH = 0.8
GAP = 0.7

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("necpix_disc")
index = {name: layout.layer(*numbers) for name, numbers in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (round(value / 0.005) * 0.005 for value in (x1, y1, x2, y2))
    top.shapes(index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    x, y = round(x / 0.005) * 0.005, round(y / 0.005) * 0.005
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(lower, x, y):
    """A via from metal lower to the metal above, with pads on both."""
    square(f"via{lower}", x, y, 0.19)
    square(f"metal{lower}", x, y, 0.3 if lower < 3 else 0.4)
    square(f"metal{lower + 1}", x, y, 0.3 if lower < 2 else 0.4)


cells = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(kind, "SG13_dev", params)
    return cells[key]


def merged(cell, layer):
    region = db.Region(cell.begin_shapes_rec(index[layer])).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


class Device:
    def __init__(self, kind, w, l, left, gate, right):
        self.nets = (left, gate, right)
        self.cell = pcell(kind, w=f"{w}u", l=f"{l}u", ng="1")
        strips = sorted(merged(self.cell, "metal1"), key=lambda b: b.left)
        self.strips = (strips[0], strips[-1])
        self.poly = merged(self.cell, "poly")[0]
        self.active = db.DBox()
        for part in merged(self.cell, "activ"):
            self.active += part


class Upright:
    """A device of a plain row drawn turned upright, as in standing_row."""

    def __init__(self, device):
        self.device = device


def nmos(w, l, left, gate, right):
    return Device("nmos", w, l, left, gate, right)


def pmos(w, l, left, gate, right):
    return Device("pmos", w, l, left, gate, right)


nets = {}
placed_pmos = []


def track_ys(start, names, step):
    return {name: start + step * k for k, name in enumerate(names)}


def row(devices, x, y, gate_tracks, diffusion_tracks):
    """Place devices side by side with their bottom on y, and wire each terminal with a
    metal1 stub to its metal2 track: gates above, diffusions below. Returns the x extent."""
    cursor = x
    for device in devices:
        if device is None:
            cursor += 1.2
            continue
        if isinstance(device, tuple):
            kind, net = device
            tap(kind, net, cursor, y, diffusion_tracks)
            cursor += 1.0 + GAP
            continue
        if isinstance(device, Upright):
            height = device.device.active.width()
            _, end = standing_row([device.device], cursor, y + height, False, diffusion_tracks, gate_tracks)
            cursor = end + GAP
            continue
        place = db.DTrans(db.DVector(cursor - device.active.left, y))
        top.insert(db.DCellInstArray(device.cell.cell_index(), place))
        left, gate, right = device.nets

        # gate contact beyond the diffusion
        poly = device.poly
        middle = poly.center().x
        low = device.active.top + 0.2
        pad = max(poly.width(), 0.3) / 2
        for layer, y1, y2, half in (("poly", poly.top - 0.01, low + 0.3, poly.width() / 2),
                                    ("poly", low, low + 0.3, pad),
                                    ("metal1", low, low + 0.3, 0.15)):
            a, b = place * db.DPoint(middle - half, y1), place * db.DPoint(middle + half, y2)
            box(layer, a.x, a.y, b.x, b.y)
        contact = place * db.DPoint(middle, low + 0.15)
        square("cont", contact.x, contact.y, 0.16)
        stub(gate, contact.x, contact.y, gate_tracks)

        # diffusion strips
        for net, strip in zip((left, right), device.strips):
            foot = place * db.DPoint(strip.center().x, strip.bottom + 0.15)
            stub(net, foot.x, foot.y, diffusion_tracks)

        if device.cell.name.startswith("pmos"):
            placed_pmos.append(place * device.active)
        cursor += device.active.width() + GAP
    return x, cursor - GAP


def stub(net, x, y, tracks):
    ty = tracks[net]
    box("metal1", x - 0.1, y, x + 0.1, ty)
    via(1, x, ty)
    nets.setdefault(net, {}).setdefault(ty, []).append(x)


def standing_row(devices, x, y, drains_up, drain_tracks, outer_tracks):
    """Devices turned upright: the drain strip towards the shared drain tracks, the source
    strip and a gate contact at the side towards the outer tracks. A device's nets are
    given as drain, gate, source."""
    cursor = x
    for device in devices:
        w = device.active.height()
        turn = db.DTrans(db.DTrans.R90) if drains_up else db.DTrans(db.DTrans.M0) * db.DTrans(db.DTrans.R90)
        place = db.DTrans(db.DVector(cursor + w, y)) * turn
        top.insert(db.DCellInstArray(device.cell.cell_index(), place))
        drain, gate, source = device.nets
        active = place * device.active
        centre = active.center().x

        # gate contact to the right of the diffusion
        poly = place * device.poly
        cy = poly.center().y
        box("poly", poly.right - 0.01, cy - 0.15, active.right + 0.52, cy + 0.15)
        box("metal1", active.right + 0.22, cy - 0.15, active.right + 0.52, cy + 0.15)
        square("cont", active.right + 0.37, cy, 0.16)
        stub(gate, active.right + 0.37, cy, outer_tracks)

        # drain towards the shared tracks, source away from them
        top_strip, bottom_strip = place * device.strips[1], place * device.strips[0]
        if top_strip.bottom < bottom_strip.bottom:
            top_strip, bottom_strip = bottom_strip, top_strip
        near, far = (top_strip, bottom_strip) if drains_up else (bottom_strip, top_strip)
        stub(drain, centre, near.center().y, drain_tracks)
        stub(source, centre, far.center().y, outer_tracks)
        if device.cell.name.startswith("pmos"):
            placed_pmos.append(active)
        cursor += w + 0.95
    return x, cursor - 0.95


class Stack:
    """Rows from the bottom up, each with its own metal2 tracks."""

    def __init__(self):
        self.y = 0.0

    def tracks(self, names):
        ys = track_ys(self.y, names, PITCH)
        self.y += PITCH * len(names)
        return ys

    def single(self, devices, x, below, above, taps=()):
        """One row, gates up."""
        under = self.tracks(below)
        self.y += 0.45
        base = self.y
        self.y += reach(devices) + 0.45
        over = self.tracks(above)
        span = row(devices, x, base, over, under)
        for kind, net in taps:
            tap(kind, net, x - 2.0, base, under)
            tap(kind, net, span[1] + 1.0, base, under)
        self.y += 0.6

    def standing(self, lower, upper, x, below, shared, above, shift, taps=()):
        """Two upright rows around shared drain tracks. The upper row is shifted by half a
        device so that its drain stubs fall between those of the lower row; the shift moves
        both devices of a common-centroid pattern alike."""
        under = self.tracks(below)
        self.y += 0.45
        lower_base = self.y
        self.y += max(d.active.width() for d in lower) + 0.45
        middle = self.tracks(shared)
        self.y += 0.45
        self.y += max(d.active.width() for d in upper)
        upper_top = self.y
        self.y += 0.45
        over = self.tracks(above)
        spans = [standing_row(lower, x, lower_base, True, middle, under),
                 standing_row(upper, x + shift, upper_top, False, middle, over)]
        end = max(span[1] for span in spans)
        for kind, net in taps:
            tap(kind, net, x - 2.0, lower_base, under)
            tap(kind, net, end + 1.0, upper_top - 1.0, over)
            if kind == "ptap1":
                tap(kind, net, end + 1.0, lower_base, under)
                tap(kind, net, x - 2.0, upper_top - 1.0, over)
        self.y += 0.6


def reach(devices):
    heights = [d.active.height() for d in devices if isinstance(d, Device)]
    heights += [d.device.active.width() for d in devices if isinstance(d, Upright)]
    return max(heights) + 0.5


def tap(kind, net, x, y, tracks):
    x, y = round(x / 0.005) * 0.005, round(y / 0.005) * 0.005
    if kind == "ntap1":
        placed_pmos.append(db.DBox(x, y, x + 1.0, y + 1.0))
    cell = pcell(kind, w="1u", l="1u")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    stub(net, x + 0.5, y + 0.5, tracks)


stack = Stack()
X0 = 2.0

# tail, twelve units in two rows
tail = lambda: nmos(1, 2, "tail", "vbn", "vss")
stop = lambda: nmos(1, 2, "vss", "vss", "vss")
stack.standing([stop()] + [tail() for _ in range(6)] + [stop()], [stop()] + [tail() for _ in range(6)] + [stop()],
               X0, ["vbn", "vss"], ["tail", "vss"], ["vss", "vbn"], 0.975, taps=[("ptap1", "vss")])

# input pair, common centroid in four rows of nine with dummies at the ends
pre = lambda: nmos(0.6, 2, "mirror", "pre_out", "tail")
glob = lambda: nmos(0.6, 2, "first", "th_global", "tail")
loc = lambda: nmos(0.6, 2, "first", "th_local", "tail")
end = lambda: nmos(0.6, 2, "vss", "vss", "vss")
outer = lambda: [end(), pre(), glob(), pre(), glob(), pre(), glob(), pre(), glob(), pre(), end()]
inner = lambda: [end(), glob(), pre(), glob(), pre(), loc(), pre(), glob(), pre(), glob(), end()]
below = ["vss", "th_local", "th_global", "pre_out", "tail"]
drains = ["first", "vss", "mirror"]
above = ["tail", "pre_out", "th_global", "th_local", "vss"]
stack.standing(outer(), inner(), X0, below, drains, above, 0.775, taps=[("ptap1", "vss")])
stack.standing(inner(), outer(), X0, below, drains, above, 0.775, taps=[("ptap1", "vss")])
stack.y += 1.0

# mirror, interdigitated in two rows: diode and output side (seven copies and the clamp)
diode = lambda: pmos(0.625, 0.7, "mirror", "mirror", "supply")
copy = lambda: pmos(0.625, 0.7, "first", "mirror", "supply")
clamp = lambda: pmos(0.625, 0.7, "first", "first", "supply")
cap = lambda: pmos(0.625, 0.7, "supply", "supply", "supply")
del placed_pmos[:]
stack.standing([cap(), copy(), diode(), copy(), diode(), diode(), copy(), diode(), copy(), cap()],
               [cap(), diode(), copy(), diode(), clamp(), copy(), diode(), copy(), diode(), cap()],
               X0, ["supply", "mirror"], ["first", "supply", "mirror"], ["mirror", "first", "supply"], 0.79,
               taps=[("ntap1", "supply")])
wells = [db.DBox()]
for part in placed_pmos:
    wells[0] += part
stack.y += 0.6

# second stage next to its output: the four mirror fingers in a well of their own, the
# sink, a substrate tie that keeps the middle of the row within 20 um of a tie (LU.b),
# the output inverter and its vdda switches, then hysteresis and blanking
del placed_pmos[:]
second = lambda: pmos(0.625, 0.7, "second", "first", "supply")
stack.single([
    second(), second(), second(), second(),
    ("ntap1", "supply"),
    None,
    Upright(nmos(1, 2, "second", "vbn", "vss")),
    Upright(nmos(1, 2, "second", "vbn", "vss")),
    Upright(nmos(1, 2, "second", "vbn", "vss")),
    ("ptap1", "vss"),
    nmos(0.15, 0.5, "second", "enb", "vss"),
    nmos(0.15, 0.5, "disc_out", "second", "vss"),
    None,
    pmos(2, 0.13, "disc_out", "second", "middle"),
    pmos(2, 0.5, "middle", "ready", "vdda"),
    pmos(0.3, 0.13, "ready", "en", "vdda"),
    ("ntap1", "vdda"),
    None,
    nmos(0.3, 0.13, "disc_out", "ready", "vss"),
    nmos(0.3, 0.13, "mirror", "disc_out", "hysteresis"),
    nmos(0.3, 6, "hysteresis", "vbn", "vss"),
    nmos(0.3, 0.13, "ready", "en", "release"),
    nmos(0.3, 2, "release", "vbn", "vss"),
    nmos(0.3, 0.5, "supply", "enb", "vss"),
], X0, ["release", "hysteresis", "mirror", "ready", "middle", "vdda", "disc_out", "vss", "supply", "second"],
    ["second", "first", "vbn", "enb", "ready", "en", "disc_out", "vss"], taps=[("ptap1", "vss")])
wells.append(db.DBox())
for part in placed_pmos[:5]:
    wells[-1] += part
wells.append(db.DBox())
for part in placed_pmos[5:]:
    wells[-1] += part

# header
del placed_pmos[:]
stack.single([pmos(4, 0.5, "supply", "enb", "vdda"), ("ntap1", "vdda")], X0, ["supply", "vdda"], ["enb"])
wells.append(db.DBox())
for part in placed_pmos:
    wells[-1] += part

# wells
for well in wells:
    box("nwell", well.left - 0.6, well.bottom - 0.6, well.right + 0.6, well.top + 0.6)

# blanking capacitor, top plate on ready
PORTS = ["vdda", "vss", "en", "enb", "vbn", "pre_out", "th_global", "th_local", "first", "mirror", "disc_out"]
cap_x, cap_y = -9.0, 2.0
bottom = (cap_x + 3.6 + 0.3, cap_y + 1.0)
landing = (cap_x + 1.8, cap_y + 3.6 + 0.6 + 1.5)
nets["vss"].setdefault(bottom[1], [])
nets["ready"].setdefault(landing[1], [])

# risers in the middle of each net's terminals, critical nets first, moved sideways where
# another riser already runs over the same heights
order = ["second", "first", "mirror", "tail", "pre_out", "th_global", "th_local", "supply", "vss",
         "ready", "release", "hysteresis", "vdda", "en", "enb", "vbn", "disc_out"]
MOVING = ("first", "mirror", "second", "pre_out")
risers = {}
spans = {}


def clearance(a, b):
    return 3 * RISER_PITCH if a in MOVING or b in MOVING else RISER_PITCH


for net in order:
    if net not in nets:
        continue
    xs = sorted(x for xs in nets[net].values() for x in xs)
    ys = list(nets[net])
    low, high = min(ys) - 0.5, max(ys) + 0.5
    x = round(xs[len(xs) // 2] / 0.05) * 0.05
    for step in sorted(range(-12, 13), key=lambda step: (abs(step), -step)):
        candidate = x + step * RISER_PITCH
        if all(abs(candidate - other) >= clearance(net, name) or high < spans[name][0] or low > spans[name][1]
               for name, other in risers.items()):
            break
    else:
        raise SystemExit(f"necpix_disc: no free place for the {net} riser")
    risers[net] = candidate
    spans[net] = (low, high)

capacitor = pcell("cmim", w="3.6u", l="3.6u")
top.insert(db.DCellInstArray(capacitor.cell_index(), db.DTrans(db.DVector(cap_x, cap_y))))

# bottom plate down to metal4 and across to vss
via(4, *bottom)
box("metal4", bottom[0], bottom[1] - 0.2, risers["vss"], bottom[1] + 0.2)
via(3, risers["vss"], bottom[1])

# top plate out past the bottom plate, down through topvia1 and across to ready
box("topmetal1", cap_x + 1.8 - 0.82, cap_y + 1.8, cap_x + 1.8 + 0.82, landing[1] + 0.82)
square("topvia1", *landing, 0.42)
square("metal5", *landing, 0.62)
via(4, *landing)
box("metal4", landing[0], landing[1] - 0.2, risers["ready"], landing[1] + 0.2)
via(3, risers["ready"], landing[1])

# metal2 tracks to their risers and the metal3 risers
for net, tracks in nets.items():
    if net in risers:
        xr = risers[net]
        for ty, xs in tracks.items():
            if xs:
                box("metal2", min(min(xs) - 0.15, xr - 0.2), ty - TRACK / 2, max(max(xs) + 0.15, xr + 0.2), ty + TRACK / 2)
            if xs or ty not in (bottom[1], landing[1]):
                square("via2", xr, ty, 0.19)
                square("metal3", xr, ty, 0.4)
        ys = list(tracks)
        low, high = min(ys) - 0.2, max(ys) + 0.2
        if high - low < 1.0:
            low, high = (low + high) / 2 - 0.5, (low + high) / 2 + 0.5
        box("metal3", xr - 0.2, low, xr + 0.2, high)
    else:
        for ty, xs in tracks.items():
            box("metal2", min(xs) - 0.15, ty - TRACK / 2, max(xs) + 0.15, ty + TRACK / 2)

# port labels on the risers
for net in PORTS:
    xr = risers[net]
    ys = list(nets[net])
    yl = (min(ys) + max(ys)) / 2
    box("metal3_pin", xr - 0.15, yl - 0.3, xr + 0.15, yl + 0.3)
    top.shapes(index["metal3_text"]).insert(db.DText(net, db.DTrans(db.DVector(xr, yl))))

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

# doc/necpix_disc_layout.png is generated here from the written GDS
view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, 800, 800)
