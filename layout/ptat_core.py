# ----------------------------------------------------------------------------
# ptat_core.py    Drawing of the PTAT generator with its start-up
# ----------------------------------------------------------------------------
# Run with: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
#           klayout -zz -r layout/ptat_core.py -rd output=build/layout/ptat_core.gds

import os

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and rules, in um
# ----------------------------------------------------------------------------

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "m3pin": (30, 2), "m3text": (30, 25),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}

VIA = 0.19             # Via1 to Via4
CUT = 0.16             # contact
WIRE = 0.20            # Metal2 to Metal4 stubs and Metal3 tracks
TRACK_PITCH = 0.80
DEVICE_GAP = 1.4       # between devices of one group
GROUP_GAP = 4.0        # between wells, oxide groups and rows of taps
CHANNEL_MARGIN = 1.2
CHANNEL_TRACKS = 30
UPPER_BAND = 9.0       # tallest upper object, the 7.5 um output capacitor

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ptat_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def grid(value):
    """Nearest point of the 5 nm drawing grid."""
    return round(value / 0.005) * 0.005


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# ----------------------------------------------------------------------------
# Nets and their stubs
# ----------------------------------------------------------------------------

# Each terminal is a vertical stub into the routing channel between the two
# rows, where every net has one Metal3 track. The lower row's stubs are
# Metal2 and the upper row's Metal4, so stubs of the two rows never meet.
stubs = []             # (net, x, y_end_at_device, row)


def stub(net, x, y, row):
    stubs.append((net, x, y, row))


def via_column(x, y, row, away=0):
    """Landing at a device terminal, from Metal1 up to the stub layer.

    In the upper row the Metal2 and Metal3 landings are pads of minimum area,
    drawn towards away (+1 or -1) so that a gate pad and the stripe pads
    beside it do not face each other.
    """
    square("via1", x, y, VIA)
    if row == "lower":
        box("m2", x - WIRE / 2, y - 0.145, x + WIRE / 2, y + 0.145)
        return
    reach2, reach3 = 0.575, 0.355
    low2, high2 = (y - 0.145, y + reach2) if away > 0 else (y - reach2, y + 0.145)
    low3, high3 = (y - 0.145, y + reach3) if away > 0 else (y - reach3, y + 0.145)
    box("m2", x - WIRE / 2, low2, x + WIRE / 2, high2)
    square("via2", x, y, VIA)
    box("m3", x - 0.145, low3, x + 0.145, high3)
    square("via3", x, y, VIA)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def pcell(kind, params):
    cell = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {kind}; is KLAYOUT_PATH set?")
    return cell


def shapes_of(cell, name, trans):
    seen = set()
    found = []
    for shape in cell.shapes(layout.layer(*LAYERS[name])).each():
        local = shape.dbbox()
        key = (round(local.left, 3), round(local.bottom, 3), round(local.right, 3), round(local.top, 3))
        if key not in seen:
            seen.add(key)
            found.append(trans * local)
    return sorted(found, key=lambda b: b.left)


class Mos:
    """A kit transistor with a poly gate bar, strapped stripes and stubs.

    nets lists the net of each source or drain stripe from left to right,
    so one array can hold the drains of several devices.
    """

    def __init__(self, kind, w, l, ng, gate, nets, x, row, y):
        self.cell = pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        if len(nets) != ng + 1:
            raise ValueError(f"{kind} with {ng} fingers needs {ng + 1} stripe nets")
        local = self.cell.dbbox()
        flip = row == "upper"
        self.trans = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0,
                               db.DVector(x - local.left, y))
        top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))
        self.bbox = self.trans * local
        sign = -1 if flip else 1
        stripes = shapes_of(self.cell, "m1", self.trans)
        fingers = shapes_of(self.cell, "poly", self.trans)

        # Gate bar beyond the far end of the fingers, contacted left of the
        # first stripe so that the drain stripes can cross it.
        edge = max(f.top for f in fingers) if not flip else min(f.bottom for f in fingers)
        near = min(f.bottom for f in fingers) if not flip else max(f.top for f in fingers)
        gate_x = grid(stripes[0].center().x - 0.55)
        gate_y = grid(edge + sign * 0.20)
        box("poly", gate_x - 0.2, edge, fingers[-1].right, edge + sign * 0.40)
        square("cont", gate_x, gate_y, CUT)
        square("m1", gate_x, gate_y, 0.31)
        via_column(gate_x, gate_y, row, sign)
        stub(gate, gate_x, gate_y, row)

        # Even stripes on one net are strapped on the near side, odd stripes
        # on one net beyond the gate bar, each with a single stub. Stripes of
        # arrays that hold several drains keep a stub each.
        straps = (
            (stripes[0::2], nets[0::2], near - sign * 0.25, near - sign * 0.55, -sign),
            (stripes[1::2], nets[1::2], edge + sign * 0.62, edge + sign * 0.92, sign),
        )
        for group, group_nets, inner, outer, away in straps:
            if not group:
                continue
            if len(set(group_nets)) == 1:
                for stripe in group:
                    end = stripe.bottom if inner < stripe.bottom else stripe.top
                    box("m1", stripe.left, end, stripe.right, outer)
                box("m1", group[0].left, inner, group[-1].right, outer)
                middle = group[len(group) // 2]
                sx = grid(middle.center().x)
                sy = grid((inner + outer) / 2)
                box("m1", sx - 0.145, inner, sx + 0.145, outer)
                via_column(sx, sy, row, away)
                stub(group_nets[0], sx, sy, row)
                continue
            for stripe, net in zip(group, group_nets):
                sx = grid(stripe.center().x)
                sy = grid(stripe.center().y)
                box("m1", sx - 0.105, sy - 0.22, sx + 0.105, sy + 0.22)
                via_column(sx, sy, row, -sign)
                stub(net, sx, sy, row)

        self.far = edge + sign * 0.92

    @property
    def right(self):
        return self.bbox.right


class Placer:
    """Places devices left to right along one row."""

    def __init__(self, row, y, x=0.0):
        self.row = row
        self.y = y
        self.x = x
        self.devices = []

    def mos(self, kind, w, l, ng, gate, nets, gap=DEVICE_GAP):
        device = Mos(kind, w, l, ng, gate, nets, self.x, self.row, self.y)
        self.x = device.right + gap
        self.devices.append(device)
        return device

    def skip(self, gap):
        self.x += gap


def pair(s, d, ng):
    """Stripe nets of a plain device with ng fingers."""
    return [s if index % 2 == 0 else d for index in range(ng + 1)]


def extent(devices):
    left = min(d.bbox.left for d in devices)
    right = max(d.bbox.right for d in devices)
    bottom = min(d.bbox.bottom for d in devices)
    top_edge = max(d.bbox.top for d in devices)
    return left, bottom, right, top_edge


# ----------------------------------------------------------------------------
# Taps and wells
# ----------------------------------------------------------------------------

def tap(kind, net, x0, x1, y, row):
    """A tap strip under (lower row) or over (upper row) a group, stubbed at its ends."""
    length = x1 - x0
    cell = pcell(kind, {"w": f"{length:.2f}u", "l": "1u"})
    local = cell.dbbox()
    trans = db.DTrans(db.DVector(x0 - 0.0, y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    metal = shapes_of(cell, "m1", trans)[0]
    cy = grid(metal.center().y)
    for sx in (grid(x0 - 1.0), grid(x1 + 0.6)):
        box("m1", sx, cy - 0.155, metal.left if sx < x0 else metal.right, cy + 0.155)
        box("m1", sx - 0.155, cy - 0.155, sx + 0.155, cy + 0.155)
        via_column(sx, cy, row)
        stub(net, sx, cy, row)
    return trans * local


def well(x0, y0, x1, y1):
    box("nwell", x0, y0, x1, y1)


# ----------------------------------------------------------------------------
# Lower row: mirror, level shifts, cell 1 and its resistor
# ----------------------------------------------------------------------------

lower = Placer("lower", 0.0)

# supply switch and start-up pull-up, thick oxide in a well on vdda
hv_p = [
    lower.mos("pmosHV", 2, 0.45, 1, "enb", ["vsw", "vdda"]),
    lower.mos("pmosHV", 0.3, 1, 1, "en", ["sk", "vdda"]),
]
lower.skip(GROUP_GAP - DEVICE_GAP)

# Mirror units in common centroid: one 20-finger array of 1/4 units whose
# even stripes are the common source. Each drain stripe serves two fingers:
# xpbm (pbs) and xpcm (pcs) take four stripes each, symmetric about the
# middle, with xpam (pas) and xpdm (pds) beside the centre.
mirror_drains = ["pbs", "pcs", "pbs", "pcs", "pas", "pds", "pcs", "pbs", "pcs", "pbs"]
mirror_nets = []
for drain in mirror_drains:
    mirror_nets += ["vsw", drain]
mirror_nets.append("vsw")
lv_p = [lower.mos("pmos", 20, 4, 20, "pg", mirror_nets)]

# cascodes and the single units of the level-shift branches
lv_p += [
    lower.mos("pmos", 4, 1, 2, "pg", pair("pas", "pg", 2)),
    lower.mos("pmos", 16, 1, 8, "pg", pair("pbs", "dc1", 8)),
    lower.mos("pmos", 16, 1, 8, "pg", pair("pcs", "dc7", 8)),
    lower.mos("pmos", 4, 1, 2, "pg", pair("pds", "dc8", 2)),
    lower.mos("pmos", 1, 4, 1, "pg", ["vsw", "pys"]),
    lower.mos("pmos", 2, 1, 1, "pg", ["pys", "ycas"]),
    lower.mos("pmos", 1, 4, 1, "pg", ["vsw", "pxs"]),
    lower.mos("pmos", 2, 1, 1, "pg", ["pxs", "ycas2"]),
    lower.mos("pmos", 1, 4, 1, "pg", ["vsw", "pzs"]),
    lower.mos("pmos", 2, 1, 1, "pg", ["pzs", "ytop"]),
]
lower.skip(GROUP_GAP - DEVICE_GAP)

# gate diodes of the two cells, each in its own well on its source
pd1 = lower.mos("pmos", 0.3, 5, 1, "g1", ["dc1", "g1"], gap=GROUP_GAP)
pd2 = lower.mos("pmos", 0.3, 5, 1, "g2", ["dc7", "g2"], gap=GROUP_GAP)

# Cell 1 pair, common centroid along the row: xm2 split 21 + 1 + 21 around
# the two single fingers of xm1, with a dummy at each end.
nmos_low = [
    lower.mos("nmos", 1.25, 1, 1, "vss", ["vss", "vss"]),
    lower.mos("nmos", 26.25, 1, 21, "g1", pair("n1", "d2", 21)),
    lower.mos("nmos", 1.25, 1, 1, "g1", ["vss", "d1"]),
    lower.mos("nmos", 1.25, 1, 1, "g1", ["n1", "d2"]),
    lower.mos("nmos", 1.25, 1, 1, "g1", ["vss", "d1"]),
    lower.mos("nmos", 26.25, 1, 21, "g1", pair("n1", "d2", 21)),
    lower.mos("nmos", 1.25, 1, 1, "vss", ["vss", "vss"]),
]

# cascodes of cell 1, in the same order
nmos_low += [
    lower.mos("nmos", 0.3, 0.5, 1, "vss", ["vss", "vss"]),
    lower.mos("nmos", 6.3, 0.5, 21, "ycas", pair("d2", "dc2", 21)),
    lower.mos("nmos", 0.3, 0.5, 1, "ycas", ["d1", "dc1"]),
    lower.mos("nmos", 0.3, 0.5, 1, "ycas", ["d2", "dc2"]),
    lower.mos("nmos", 0.3, 0.5, 1, "ycas", ["d1", "dc1"]),
    lower.mos("nmos", 6.3, 0.5, 21, "ycas", pair("d2", "dc2", 21)),
    lower.mos("nmos", 0.3, 0.5, 1, "vss", ["vss", "vss"]),
]
nmos_low += [
    lower.mos("nmos", 1.2, 0.5, 4, "ytop", pair("dc2", "pg", 4)),
    lower.mos("nmos", 0.45, 5, 1, "g1", ["vss", "g1"]),
]
lower.skip(GROUP_GAP - DEVICE_GAP)

# Loop resistor, turned so that its contacts face the channel
resistor = pcell("rppd", {"w": "0.5u", "l": "60u", "b": 9})
r_local = resistor.dbbox()
r_trans = db.DTrans(db.DTrans.R180, db.DVector(lower.x + r_local.right, 0.0))
top.insert(db.DCellInstArray(resistor.cell_index(), r_trans))
for index, terminal in enumerate(shapes_of(resistor, "m1", r_trans)):
    cx, cy = grid(terminal.center().x), grid(terminal.center().y)
    via_column(cx, cy, "lower")
    stub("n1" if index == 0 else "vss", cx, cy, "lower")
r_box = r_trans * r_local

# wells and taps of the lower row
left, bottom, right, upper_edge = extent(hv_p)
tap_y = bottom - 2.2
tap("ntap1", "vdda", left, right, tap_y, "lower")
well(left - 0.7, tap_y - 0.7, right + 0.7, upper_edge + 0.1)
box("tgo", left - 0.7, tap_y - 0.8, right + 0.7, upper_edge + 0.2)

left, bottom, right, upper_edge = extent(lv_p)
tap("ntap1", "vsw", left, right, tap_y, "lower")
well(left - 0.7, tap_y - 0.7, right + 0.7, upper_edge + 0.1)

for device, net in ((pd1, "dc1"), (pd2, "dc7")):
    left, bottom, right, upper_edge = extent([device])
    tap("ntap1", net, left, right, tap_y, "lower")
    well(left - 0.7, tap_y - 0.7, right + 0.7, upper_edge + 0.1)

left, bottom, right, upper_edge = extent(nmos_low)
tap("ptap1", "vss", left, right, tap_y, "lower")
lower_far = max(d.far for d in lower.devices)
lower_top = max(lower_far, max(d.bbox.top for d in lower.devices), r_box.top)

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

channel_bottom = grid(lower_top + CHANNEL_MARGIN)
channel_top = channel_bottom + CHANNEL_TRACKS * TRACK_PITCH
upper_base = grid(channel_top + CHANNEL_MARGIN + UPPER_BAND)

# ----------------------------------------------------------------------------
# Upper row: cell 2, level-shift bias, start-up, clamps
# ----------------------------------------------------------------------------

upper = Placer("upper", upper_base)

# Cascodes of cell 2, in the order of the pair, over the mirror so that
# dc7 and dc8 stay short, then the output sink and the cell-2 pair.
nmos_up = [
    upper.mos("nmos", 0.3, 0.5, 1, "vss", ["vss", "vss"]),
    upper.mos("nmos", 12.6, 0.5, 42, "ycas2", pair("d8", "dc8", 42)),
    upper.mos("nmos", 0.6, 0.5, 2, "ycas2", pair("d7", "dc7", 2)),
    upper.mos("nmos", 0.6, 0.5, 2, "ycas2", pair("d8", "dc8", 2)),
    upper.mos("nmos", 0.6, 0.5, 2, "ycas2", pair("d7", "dc7", 2)),
    upper.mos("nmos", 12.6, 0.5, 42, "ycas2", pair("d8", "dc8", 42)),
    upper.mos("nmos", 0.3, 0.5, 1, "vss", ["vss", "vss"]),
]
nmos_up += [
    upper.mos("nmos", 1.6, 2.5, 1, "g2", ["n1", "g2"]),
    upper.mos("nmos", 0.15, 20, 1, "dc8", ["n1", "vptat"]),
]

# Cell 2 pair: xm8 split 42 + 2 + 42 around the two pairs of xm7 fingers.
nmos_up += [
    upper.mos("nmos", 1.25, 1, 1, "vss", ["vss", "vss"]),
    upper.mos("nmos", 52.5, 1, 42, "g2", pair("vptat", "d8", 42)),
    upper.mos("nmos", 2.5, 1, 2, "g2", pair("n1", "d7", 2)),
    upper.mos("nmos", 2.5, 1, 2, "g2", pair("vptat", "d8", 2)),
    upper.mos("nmos", 2.5, 1, 2, "g2", pair("n1", "d7", 2)),
    upper.mos("nmos", 52.5, 1, 42, "g2", pair("vptat", "d8", 42)),
    upper.mos("nmos", 1.25, 1, 1, "vss", ["vss", "vss"]),
]

upper.skip(GROUP_GAP - DEVICE_GAP)

# cascode bias diodes, start-up and sleep clamps, thick oxide
hv_n = [
    upper.mos("nmosHV", 2, 1, 1, "ycas", ["vss", "ycas"]),
    upper.mos("nmosHV", 4, 1, 1, "ycas2", ["n1", "ycas2"]),
    upper.mos("nmosHV", 1, 1, 1, "ytop", ["vptat", "ytop"]),
    upper.mos("nmosHV", 1, 0.45, 1, "ytop", ["vss", "sk"]),
    upper.mos("nmosHV", 0.3, 1, 1, "sk", ["xsen", "pg"]),
    upper.mos("nmosHV", 0.3, 0.45, 1, "en", ["vss", "xsen"]),
]
for clamped in ("g1", "g2", "ycas", "ycas2", "ytop", "vptat"):
    hv_n.append(upper.mos("nmosHV", 0.3, 0.45, 1, "enb", ["vss", clamped]))
upper.skip(GROUP_GAP - DEVICE_GAP)

left, bottom, right, upper_edge = extent(hv_n)
box("tgo", left - 0.7, bottom - 0.7, right + 0.7, upper_edge + 0.7)

# substrate taps over the upper row
upper_tap_y = grid(upper_base + 1.6)
left, bottom, right, upper_edge = extent(nmos_up + hv_n)
tap("ptap1", "vss", left, right, upper_tap_y, "upper")

# MIM capacitors beyond the clamps. Each top plate is brought down to Metal5
# beside the plate, and both plates reach the channel on Metal4.
def mim(w, l, x, top_net, bottom_net):
    cap = pcell("cmim", {"w": f"{w}u", "l": f"{l}u"})
    local = cap.dbbox()
    cap_x = grid(x)
    cap_y = grid(upper_base + 0.2 - local.height())
    top.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(db.DVector(cap_x - local.left, cap_y - local.bottom))))
    plate = db.DBox(cap_x, cap_y, cap_x + local.width(), cap_y + local.height())

    bottom_tab_x = plate.left + 1.0
    box("m5", bottom_tab_x - 0.3, plate.bottom - 1.5, bottom_tab_x + 0.3, plate.bottom + 0.1)
    square("via4", bottom_tab_x, plate.bottom - 1.1, VIA)
    box("m4", bottom_tab_x - 0.145, plate.bottom - 1.25, bottom_tab_x + 0.145, plate.bottom - 0.95)
    stub(bottom_net, bottom_tab_x, plate.bottom - 1.1, "upper")

    top_pad_x = plate.right + 2.0
    top_pad_y = plate.center().y
    box("tm1", plate.center().x, top_pad_y - 0.9, top_pad_x + 0.9, top_pad_y + 0.9)
    square("topvia1", top_pad_x, top_pad_y, 0.42)
    box("m5", top_pad_x - 0.4, top_pad_y - 0.4, top_pad_x + 0.4, top_pad_y + 0.4)
    box("m5", top_pad_x - 0.3, plate.bottom - 1.5, top_pad_x + 0.3, top_pad_y)
    square("via4", top_pad_x, plate.bottom - 1.1, VIA)
    box("m4", top_pad_x - 0.145, plate.bottom - 1.25, top_pad_x + 0.145, plate.bottom - 0.95)
    stub(top_net, top_pad_x, plate.bottom - 1.1, "upper")
    return top_pad_x + 0.9


# start-up kick, then the output sink compensation
kick_end = mim(6, 6, upper.x + 2.0, "sk", "vdda")
mim(20, 7.5, kick_end + GROUP_GAP, "dc8", "vptat")

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

PORTS = ["vdda", "vss", "en", "enb", "vptat"]
nets = sorted({net for net, *_ in stubs}, key=lambda n: (n not in PORTS, PORTS.index(n) if n in PORTS else 0, n))
if len(nets) > CHANNEL_TRACKS:
    raise RuntimeError(f"{len(nets)} nets for {CHANNEL_TRACKS} tracks")
track_y = {net: channel_bottom + (index + 0.5) * TRACK_PITCH for index, net in enumerate(nets)}

for net in nets:
    xs = [x for name, x, _, _ in stubs if name == net]
    y = track_y[net]
    right_end = max(max(xs) + 0.15, min(xs) + 1.0)
    box("m3", min(xs) - 0.15, y - WIRE / 2, right_end, y + WIRE / 2)

for net, x, y, row in stubs:
    y_track = track_y[net]
    if row == "lower":
        box("m2", x - WIRE / 2, y - 0.145, x + WIRE / 2, y_track + 0.145)
        square("via2", x, y_track, VIA)
    else:
        box("m4", x - WIRE / 2, y_track - 0.145, x + WIRE / 2, y + 0.145)
        square("via3", x, y_track, VIA)

# port labels at the left end of their tracks
for net in PORTS:
    xs = [x for name, x, _, _ in stubs if name == net]
    x0 = min(xs) - 0.15
    y = track_y[net]
    box("m3pin", x0, y - WIRE / 2, x0 + 0.6, y + WIRE / 2)
    top.shapes(layer["m3text"]).insert(db.DText(net, db.DTrans(db.DVector(x0 + 0.3, y))))

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

output = globals().get("output") or os.environ.get("PTAT_GDS", "build/layout/ptat_core.gds")
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
print(f"ptat_core: {len(stubs)} stubs, {len(nets)} nets, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, {output}")
