import klayout.db as db

# SIZES
finger_width = 5.0          # every switch, replica and dummy finger
gate_length = 0.13
switch_fingers = 24         # per switch, M1 and M2
pmos_width, pmos_fingers = 63.8, 22
nmos_width, nmos_fingers = 24.0, 6

# SPACINGS
finger_gap = 0.21           # Activ to Activ between switch fingers
band_gap = 0.8              # between the drain and source bands over the row, room for the replica's vias
band_margin = 0.3           # drain bands kept in from the finger ends, 4 fF less to the gate buses
ring_width = 0.5            # substrate tie ring
ring_clearance = 1.75       # row to ring, room for the gate pads, the buses and the VBR via
tap_width = 1.0             # keeps the ntap1's own nBuLay above the NBL.a width
inverter_left = -6.0        # left edge of each inverter's NMOS

assert switch_fingers % 2 == 0 and pmos_fingers % 2 == 0 and nmos_fingers % 2 == 0
assert finger_width >= 2 * band_margin + 2 * band_gap + 0.6
for width, fingers in ((pmos_width, pmos_fingers), (nmos_width, nmos_fingers), (finger_width, 1)):
    assert width / fingers >= 0.3 or round(width / fingers * 100, 6) % 1 == 0

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("core")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "NWell": (31, 0)}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
IDENTITY = db.DTrans()


def snap(value):
    return round(value / 0.005) * 0.005


def um(value):
    return f"{value:g}u"


def rect(name, x1, y1, x2, y2, trans=IDENTITY):
    top.shapes(layer[name]).insert(trans * db.DBox(x1, y1, x2, y2))


def label(name, text, x, y, trans=IDENTITY):
    top.shapes(layout.layer(*LABELS[name])).insert(trans * db.DText(text, x, y))


def place(cell, x, y, trans=IDENTITY):
    top.insert(db.DCellInstArray(cell.cell_index(), trans * db.DTrans(x, y)))


def via(name, x, y, trans=IDENTITY):
    x, y = snap(x), snap(y)
    rect(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095, trans)


def via_column(name, x, y1, y2, trans=IDENTITY):
    count = max(1, int((y2 - y1 - 0.02 + 0.22) / 0.41))
    start = snap((y1 + y2) / 2 - (count - 1) * 0.41 / 2)
    for n in range(count):
        via(name, x, start + n * 0.41, trans)


def centres(cell, name):
    return sorted({round(shape.dbox.center().x, 3) for shape in cell.each_shape(layer[name]) if shape.is_box()})


def strip(x, y1, y2, trans=IDENTITY):
    rect("Metal1", x - 0.13, y1, x + 0.13, y2, trans)


def gate_contact(x, y, trans=IDENTITY):
    """Poly pad, contact and Metal1 above a gate that ends at y."""
    rect("GatPoly", x - 0.15, y, x + 0.15, y + 0.32, trans)
    rect("Cont", x - 0.08, y + 0.08, x + 0.08, y + 0.24, trans)
    rect("Metal1", x - 0.16, y + 0.01, x + 0.16, y + 0.33, trans)


# KIT CELLS
# The kit's PCells take string parameters and are made one at a time.
finger = layout.create_cell("nmos", "SG13_dev", {"model": "sg13_lv_nmos", "w": um(finger_width),
                                                 "l": um(gate_length), "ng": "1"})
pmos = layout.create_cell("pmos", "SG13_dev", {"model": "sg13_lv_pmos", "w": um(pmos_width),
                                               "l": um(gate_length), "ng": str(pmos_fingers)})
nmos = layout.create_cell("nmos", "SG13_dev", {"model": "sg13_lv_nmos", "w": um(nmos_width),
                                               "l": um(gate_length), "ng": str(nmos_fingers)})
tap = layout.create_cell("ntap1", "SG13_dev", {"w": um(tap_width), "l": um(pmos_width / pmos_fingers)})
finger_box, pmos_box, nmos_box = (cell.dbbox_per_layer(layer["Activ"]) for cell in (finger, pmos, nmos))
finger_gate = centres(finger, "GatPoly")[0]
finger_strips = centres(finger, "Metal1")
pitch = finger_box.width() + finger_gap
end = switch_fingers + 1


def finger_x(k):
    return k * pitch


# ROW NETS
# Every even finger has its gate contact above the row and every odd one below. The
# replica sits at k = 0 and the dummies at the ends, so the row reads, left to right,
# dummy A B .. A B replica B A .. B A dummy, with A = M1 and B = M2. A and B face
# opposite ways, so that a drain always faces the other switch's drain and each switch
# has one source strip beside the dummy or the replica in each half.
def nets(k):
    if abs(k) == end:
        return "VSS", "VSS"
    if k == 0:
        return "VICM", "RD"
    drain = "MDP" if k % 2 == 0 else "MDN"
    return ("RF", drain) if (k % 2 == 0) == (k < 0) else (drain, "RF")


# BANDS OVER THE ROW
# The drains of M1 come up into the band on the side of GP, those of M2 into the band on
# the side of GN, and RF runs between them, so the two halves mirror about y = w/2.
w = finger_width
band = 0.01 * int((w - 2 * band_margin - 2 * band_gap) / 3 / 0.01)
bands = {"MDN": (w / 2 - 1.5 * band - band_gap, w / 2 - 0.5 * band - band_gap),
         "RF": (w / 2 - 0.5 * band, w / 2 + 0.5 * band),
         "MDP": (w / 2 + 0.5 * band + band_gap, w / 2 + 1.5 * band + band_gap)}
flip = db.DTrans(db.DTrans.M0, db.DVector(0, w))
bus = (w + 0.15, w + 0.95)
span = finger_x(switch_fingers) + 0.5

for name, (y1, y2) in bands.items():
    rect("Metal2", -span, y1, span, y2)
rect("Metal3", -span, bands["RF"][0], span, bands["RF"][1])
rect("Metal2", -span, bus[0], span, bus[1])
rect("Metal2", -span, bus[0], span, bus[1], flip)

# FINGERS
for k in range(-end, end + 1):
    x = finger_x(k)
    place(finger, x - finger_gate, 0)
    for offset, net in zip(finger_strips, nets(k)):
        strip(x - finger_gate + offset, 0, w)
        if net in bands:
            via_column("Via1", x - finger_gate + offset, *bands[net])
    if abs(k) < end:
        via_column("Via2", x, *bands["RF"])
    side = IDENTITY if k % 2 == 0 else flip
    gate_contact(x, w + 0.18, side)
    if 0 < abs(k) < end:
        via("Via1", x, w + 0.35, side)

# DUMMIES
# Gate, source and drain of each dummy are strapped below the row into the side tie.
ring_inner = finger_x(end) + finger_box.width() / 2 + 0.4
ring_outer = ring_inner + ring_width
for sign in (-1, 1):
    x = sign * finger_x(end)
    rect("Metal1", x - 0.385, -0.51, x + 0.385, 0)
    rect("Metal1", min(sign * ring_outer, x), -0.51, max(sign * ring_outer, x), -0.19)

# SUBSTRATE TIE RING
# The sides stop short of the top and bottom ties, so that no two ties overlap.
ring_low, ring_high = -ring_clearance - ring_width, w + ring_clearance
side_low, side_high = -ring_clearance + 0.45, w + ring_clearance - 0.45
side_tie = layout.create_cell("ptap1", "SG13_dev", {"w": um(ring_width), "l": um(side_high - side_low)})
long_tie = layout.create_cell("ptap1", "SG13_dev", {"w": um(2 * ring_outer), "l": um(ring_width)})
for sign in (-1, 1):
    place(side_tie, sign * (ring_inner + ring_width / 2) - ring_width / 2, side_low)
    rect("Metal1", sign * ring_inner, ring_low, sign * ring_outer, ring_high + ring_width)
for y in (ring_low, ring_high):
    place(long_tie, -ring_outer, y)
    rect("Metal1", -ring_outer, y, ring_outer, y + ring_width)
label("Metal1", "VSS", -ring_outer + 0.25, ring_high + ring_width / 2)

# REPLICA
# Its source and drain reach Metal3 in the gaps between the bands, and its gate is taken
# up between GP and the ring, so that none of the three crosses a band on its own metal.
source, drain = (finger_strips[n] - finger_gate for n in range(2))
for x, (y1, y2), net in ((source, (bands["MDN"][1], bands["RF"][0]), "VICM"),
                         (drain, (bands["RF"][1], bands["MDP"][0]), "RD")):
    y = snap((y1 + y2) / 2)
    via("Via1", x, y)
    via("Via2", x, y)
    rect("Metal2", x - 0.4, y - 0.1, x + 0.4, y + 0.1)
    rect("Metal3", x - 0.4, y - 0.1, x + 0.4, y + 0.1)
    label("Metal3", net, x, y)
rect("Metal1", -0.16, w + 0.19, 0.16, w + 1.5)
via("Via1", 0, w + 1.35)
rect("Metal2", -0.9, w + 1.2, 0.16, w + 1.5)
via("Via2", -0.6, w + 1.35)
rect("Metal3", -0.9, w + 1.2, -0.3, w + 1.5)
label("Metal3", "VBR", -0.6, w + 1.35)

# SWITCH PORTS
label("Metal3", "RF", 0, sum(bands["RF"]) / 2)
label("Metal2", "MDP", -1.0, sum(bands["MDP"]) / 2)
label("Metal2", "MDN", -1.0, sum(bands["MDP"]) / 2, flip)
label("Metal2", "GP", -1.0, sum(bus) / 2)
label("Metal2", "GN", -1.0, sum(bus) / 2, flip)


# LO INVERTERS
# One inverter above the ring for DIP -> DRVP and its mirror image below for DIN -> DRVN,
# the NMOS beside the PMOS. The NMOS sources reach down into the ring, and the PMOS
# sources into a bar below the PMOS that runs to the well tie.
def inverter(trans, input_name, output_name):
    nmos_x = inverter_left
    pmos_x = nmos_x + nmos_box.width() + 0.8
    well_left = nmos_x + nmos_box.width() + 0.4
    tap_x = pmos_x + pmos_box.width() + 0.6
    high = 0.5 + max(nmos_box.height(), pmos_box.height() + 1.0)
    low, pmos_low = high - nmos_box.height(), high - pmos_box.height()

    place(nmos, nmos_x, low, trans)
    place(pmos, pmos_x, pmos_low, trans)
    place(tap, tap_x, pmos_low, trans)
    rect("NWell", well_left, pmos_low - 0.4, tap_x + tap_width + 0.3, high + 0.4, trans)

    # sources and drains
    drains = []
    for n, x in enumerate(centres(nmos, "Metal1")):
        strip(nmos_x + x, -0.25 if n % 2 == 0 else low, high, trans)
        if n % 2:
            drains.append((nmos_x + x, low))
    for n, x in enumerate(centres(pmos, "Metal1")):
        strip(pmos_x + x, pmos_low - 0.6 if n % 2 == 0 else pmos_low, high, trans)
        if n % 2:
            drains.append((pmos_x + x, pmos_low))
    rect("Metal1", pmos_x, pmos_low - 0.6, tap_x + tap_width, pmos_low - 0.3, trans)
    rect("Metal1", tap_x, pmos_low - 0.6, tap_x + tap_width, high, trans)

    # output comb
    for x, y in drains:
        via_column("Via1", x, y + 0.1, high - 0.1, trans)
        rect("Metal2", x - 0.15, y + 0.05, x + 0.15, high - 0.05, trans)
    middle = (pmos_low + high) / 2
    rect("Metal2", drains[0][0] - 0.15, middle - 0.3, drains[-1][0] + 0.15, middle + 0.3, trans)
    label("Metal2", output_name, drains[0][0], middle, trans)

    # gate bar
    gates = [nmos_x + x for x in centres(nmos, "GatPoly")] + [pmos_x + x for x in centres(pmos, "GatPoly")]
    bar = high + 0.55
    for x in gates:
        rect("GatPoly", x - gate_length / 2, high, x + gate_length / 2, bar, trans)
        rect("Cont", x - 0.08, bar + 0.07, x + 0.08, bar + 0.23, trans)
    rect("GatPoly", gates[0] - 0.15, bar, gates[-1] + 0.15, bar + 0.3, trans)
    rect("Metal1", nmos_x - 0.8, bar + 0.07, gates[-1] + 0.13, bar + 0.23, trans)
    label("Metal1", input_name, nmos_x - 0.6, bar + 0.15, trans)

    # supply up to Metal4
    tap_centre = (tap_x + tap_width / 2, (pmos_low + high) / 2)
    for name in ("Via1", "Via2", "Via3"):
        for dy in (-0.3, 0.3):
            via(name, tap_centre[0], tap_centre[1] + dy, trans)
    for name in ("Metal2", "Metal3"):
        rect(name, tap_centre[0] - 0.3, tap_centre[1] - 0.6, tap_centre[0] + 0.3, tap_centre[1] + 0.6, trans)
    return trans * db.DPoint(*tap_centre)


above = db.DTrans(0, ring_high + ring_width)
top_tap = inverter(above, "DIP", "DRVP")
bottom_tap = inverter(flip * above, "DIN", "DRVN")
rect("Metal4", top_tap.x - 0.5, bottom_tap.y - 0.6, top_tap.x + 0.5, top_tap.y + 0.6)
label("Metal4", "VDD", top_tap.x, top_tap.y)

layout.write(output)
