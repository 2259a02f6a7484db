# core layout: csa, krummenacher and injection on IHP SG13G2
# klayout -zz -rd out=build/core/core.gds -r layout/core.py  (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout)
import pya

# device sizes (um), left terminal, gate, right terminal
# Wide devices are drawn as parallel parts, and the mirror between dummies. A terminal on its row's rail
# joins the rail, and one marked ! also runs to its track.
NMOS = [
    ("xin", "sg13_lv_nmos", 7.0, 0.35, "vss", "gate", "x"),
    ("xcasn", "sg13_lv_nmos", 3.0, 1.0, "out", "cascode", "x"),
    ("xboostcap", "sg13_lv_nmos", 2.2, 2.2, "vss", "boost", "vss!"),
    ("xboost", "sg13_lv_nmos", 0.3, 10.0, "vss", "shift", "boost"),
    ("xpseudo", "sg13_lv_nmos", 0.15, 2.0, "plate", "vss", "injmid"),
    ("xsw_cal", "sg13_lv_nmos", 0.5, 0.13, "vcal", "test", "plate"),
    ("xsw_gnd", "sg13_lv_nmos", 0.5, 0.13, "vss", "test_n", "plate"),
    ("xmirror_dummy_left", "sg13_hv_nmos", 2.0, 4.0, "vss", "vss", "vss"),
    ("xmdiode", "sg13_hv_nmos", 2.0, 4.0, "vss", "slow", "slow"),
    ("xmout", "sg13_hv_nmos", 2.0, 4.0, "vss", "slow", "in"),
    ("xmirror_dummy_right", "sg13_hv_nmos", 2.0, 4.0, "vss", "vss", "vss"),
    ("xdump", "sg13_hv_nmos", 2.0, 4.0, "vss", "dump", "dump"),
    ("xholdmos", "sg13_lv_nmos", 4.0, 4.0, "vss", "slow", "vss"),
    ("xsense_on", "sg13_lv_nmos", 0.3, 0.13, "slow", "sample", "sense"),
    ("xsense_off", "sg13_lv_nmos", 0.3, 0.13, "dump", "sample_n", "sense"),
    ("xhalf_on", "sg13_lv_nmos", 0.3, 0.13, "slow", "sample_n", "half"),
    ("xhalf_off", "sg13_lv_nmos", 0.3, 0.13, "dump", "sample", "half"),
]

# PMOS by well, each well tied to its own net
# The Krummenacher pair is split in halves, placed ABBA between dummies.
PMOS = [
    ("vdda", [
        ("xcasp_a", "sg13_lv_pmos", 4.0, 0.5, "top", "pcas", "out"),
        ("xcasp_b", "sg13_lv_pmos", 4.0, 0.5, "top", "pcas", "out"),
        ("xcasp_c", "sg13_lv_pmos", 4.0, 0.5, "top", "pcas", "out"),
        ("xcasp_d", "sg13_lv_pmos", 4.0, 0.5, "top", "pcas", "out"),
        ("xload_a", "sg13_lv_pmos", 3.5, 2.0, "vdda", "pload", "top"),
        ("xload_b", "sg13_lv_pmos", 3.5, 2.0, "vdda", "pload", "top"),
        ("xshsrc", "sg13_lv_pmos", 0.5, 4.6, "vdda", "pload", "shift"),
        ("xbsrc", "sg13_lv_pmos", 1.0, 4.6, "vdda", "pload", "boost"),
        ("xdiode", "sg13_lv_pmos", 2.0, 4.0, "vdda", "ikrum", "ikrum"),
        ("xtail", "sg13_lv_pmos", 2.0, 4.0, "vdda", "ikrum", "tail"),
        ("xhalf", "sg13_lv_pmos", 1.0, 4.0, "vdda", "ikrum", "half"),
    ]),
    ("shift", [
        ("xshift", "sg13_lv_pmos", 2.0, 0.5, "shift!", "x", "vss"),
    ]),
    ("tail", [
        ("xpair_dummy_left", "sg13_lv_pmos", 0.25, 1.0, "tail", "tail", "tail"),
        ("xsense_a", "sg13_lv_pmos", 0.25, 1.0, "tail!", "out", "sense"),
        ("xreset_a", "sg13_lv_pmos", 0.25, 1.0, "tail", "vbl", "in"),
        ("xreset_b", "sg13_lv_pmos", 0.25, 1.0, "tail", "vbl", "in"),
        ("xsense_b", "sg13_lv_pmos", 0.25, 1.0, "tail", "out", "sense"),
        ("xpair_dummy_right", "sg13_lv_pmos", 0.25, 1.0, "tail", "tail", "tail"),
    ]),
    ("out", [
        ("xcfdc", "sg13_lv_pmos", 0.15, 4.0, "out!", "out", "cfmid"),
    ]),
]

# MIM width, length, top plate, bottom plate (wired by hand below)
# xcsmall is 1.145 um long, the nearest length on the 5 nm grid to the schematic's 1.141 um.
MIM = {
    "xcfin": (1.14, 1.15, "cfmid", "in"),
    "xcfout": (1.43, 1.43, "cfmid", "out"),
    "xcsmall": (1.14, 1.145, "in", "injmid"),
    "xcbig": (1.6, 1.6, "injmid", "plate"),
    "xhold": (20.0, 20.0, "slow", "vss"),
}

# channel tracks between the rows, bottom up, nets that share a track lying apart along it
# IN runs low over the vss track and OUT highest, and the capacitor midpoint stays off OUT, so that
# little wiring capacitance lands across the 1.3 fF feedback capacitor. SAMPLE and its complement swing the
# full supply, so they take the lowest tracks, under the vss track, where they reach only the steering
# switches' gates and cross no IN run. On a track beside IN, SAMPLE put 0.09 fF on IN, some 700 e- at
# each edge.
TRACKS = [["sample"], ["sample_n"], ["vss"], ["in"], ["slow"], ["cascode", "test"], ["sense"], ["half"], ["dump"],
          ["pcas", "test_n", "ikrum", "vbl"], ["injmid"], ["plate"], ["gate", "vcal"], ["x"], ["boost"], ["shift"],
          ["top", "tail"], ["cfmid"], ["pload"], ["out"]]
PINS = ["in", "gate", "out", "boost", "cascode", "vcal", "test", "test_n", "vbl", "ikrum", "sample", "sample_n", "pload", "pcas"]

# The steering switches stand off from the mirror, so that none of their runs meets one from the PMOS row.
SPACE_BEFORE = {"xsense_on": 5.9}
NMOS_TOP = 7.0
CHANNEL = NMOS_TOP + 1.2
PITCH = 0.6
PMOS_BOTTOM = CHANNEL + PITCH * len(TRACKS) + 0.8
GAP = 0.7
PMOS_START = 3.9  # no PMOS drop lines up with an NMOS one
WELL_GAP = 2.8

out_path = globals().get("out") or "build/core/core.gds"
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("core")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0),
    "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def um(value):
    return 5 * int(round(value * 200))


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(y))))
    return cell


def shapes_of(cell, name, x, y):
    boxes = {(s.bbox().left, s.bbox().bottom, s.bbox().right, s.bbox().top)
             for s in cell.each_shape(layer[name]) if not s.is_text()}
    return sorted(tuple(v / 1000 + (x if i % 2 == 0 else y) for i, v in enumerate(b)) for b in boxes)


# vias, each cut with its metal pads
def via12(x, y):
    box("Metal1", x - 0.145, y - 0.17, x + 0.145, y + 0.17)
    square("Via1", x, y, 0.19)
    box("Metal2", x - 0.145, y - 0.26, x + 0.145, y + 0.26)


def via23(x, y):
    square("Via2", x, y, 0.19)
    box("Metal2", x - 0.145, y - 0.26, x + 0.145, y + 0.26)
    box("Metal3", x - 0.145, y - 0.26, x + 0.145, y + 0.26)


def track_y(net):
    return CHANNEL + PITCH * next(i for i, nets in enumerate(TRACKS) if net in nets)


reach = {net: [] for nets in TRACKS for net in nets}
runs = []


# terminal to its track: Metal1 stripe, Metal3 drop, Via2 on the track
def drop(net, x, y):
    via12(x, y)
    via23(x, y)
    ty = track_y(net)
    box("Metal3", x - 0.145, y, x + 0.145, ty)
    land(net, x, 3)
    runs.append((x, "metal", min(y, ty), max(y, ty), net))


# Via2 (and Via3, Via4 above it) onto a track, which is the Metal2 pad
def land(net, x, level):
    ty = track_y(net)
    for cut, metal in (("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5"))[:level - 2]:
        square(cut, x, ty, 0.19)
        box(metal, x - 0.145, ty - 0.26, x + 0.145, ty + 0.26)
    reach[net].append(x)
    runs.append((x, "metal", ty, ty, net))


# gate poly run to its track, contact and Via1 onto the track
def gate_tap(net, x, edge):
    ty = track_y(net)
    box("GatPoly", x - 0.15, edge, x + 0.15, ty + (0.15 if ty > edge else -0.15))
    square("Cont", x, ty, 0.16)
    box("Metal1", x - 0.145, ty - 0.17, x + 0.145, ty + 0.17)
    square("Via1", x, ty, 0.19)
    reach[net].append(x)
    runs.append((x, "poly", min(edge, ty), max(edge, ty), net))


PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


def place_mos(device, x, y, facing, rail, rail_y):
    name, model, width, length, left, gate, right = device
    params = {"model": model, "w": f"{width}u", "l": f"{length}u", "ng": 1}

    # A dummy is its gate poly alone, tied to the gate's net. Dummy transistors with every terminal on one
    # net made gmin and source stepping fail on the extracted core in the pulse bench at ff, 0 C, 1.32 V.
    if "dummy" in name:
        cell = layout.create_cell(PCELLS[model], "SG13_dev", params)
        poly = shapes_of(cell, "GatPoly", x, y)[0]
        box("GatPoly", *poly)
        gate_tap(gate, (poly[0] + poly[2]) / 2, poly[3] - 0.05 if facing > 0 else poly[1] + 0.05)
        return max(b[2] for b in shapes_of(cell, "Activ", x, y)) + GAP

    cell = pcell(PCELLS[model], params, x, y)
    stripes = shapes_of(cell, "Metal1", x, y)
    contacts = shapes_of(cell, "Cont", x, y)
    poly = shapes_of(cell, "GatPoly", x, y)[0]
    for net, stripe in ((left, stripes[0]), (right, stripes[-1])):
        tied = net.endswith("!")
        net = net.rstrip("!")
        cx = (stripe[0] + stripe[2]) / 2
        ys = [(c[1] + c[3]) / 2 for c in contacts if c[0] >= stripe[0] - 0.01 and c[2] <= stripe[2] + 0.01]
        cy = max(ys) if facing > 0 else min(ys)
        if net == rail:
            box("Metal1", stripe[0], (stripe[1] + stripe[3]) / 2, stripe[2], rail_y)
        if net != rail or tied:
            drop(net, cx, cy)
    edge = (y + width + 0.15) if facing > 0 else (y - 0.1)
    gate_tap(gate, (poly[0] + poly[2]) / 2, edge)
    return max(b[2] for b in shapes_of(cell, "Activ", x, y)) + GAP


# N+ well tap on the rail, drawn here because the ntap1 buried layer notches the generated one
def well_tap(x, y):
    box("Activ", x, y, x + 1.0, y + 0.8)
    for k in range(3):
        square("Cont", x + 0.15 + k * 0.34, y + 0.4, 0.16)


# NMOS row under the channel, gates up
x = 0.0
thick = []
for device in NMOS:
    x += SPACE_BEFORE.get(device[0], 0.0)
    start = x
    x = place_mos(device, x, NMOS_TOP - device[2], +1, "vss", -0.6)
    if device[1].startswith("sg13_hv"):
        thick += [start, x - GAP]
nmos_end = x - GAP

# The vss track runs on over the steering switches, between their gate lines and IN.
reach["vss"].append(nmos_end + 0.5)

# one thick-oxide region over the whole mirror
if thick:
    deepest = max(d[2] for d in NMOS if d[1].startswith("sg13_hv"))
    box("ThickGateOx", min(thick) - 0.27, NMOS_TOP - deepest - 0.52, max(thick) + 0.27, NMOS_TOP + 0.52)

# substrate rail and ties
box("Metal1", -1.0, -1.4, nmos_end + 1.0, -0.6)
for tie_x in range(0, int(nmos_end) + 1, 8):
    pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, tie_x - 0.39, -1.39)

# PMOS row over the channel, gates down, one well each
x = PMOS_START
rail_y = PMOS_BOTTOM + max(d[2] for _, devices in PMOS for d in devices) + 0.8
for well, devices in PMOS:
    start = x
    for device in devices:
        x = place_mos(device, x, PMOS_BOTTOM, -1, well, rail_y)
    end = x - GAP
    box("Metal1", start - 0.3, rail_y, end + 0.3, rail_y + 1.2)
    for tap_x in [start + k * 6.0 for k in range(int((end - start) / 6.0) + 1)]:
        well_tap(min(tap_x, end - 1.0), rail_y + 0.2)
    box("NWell", start - 0.31, PMOS_BOTTOM - 0.31, end + 0.31, rail_y + 1.34)
    tallest = max([0.3] + [d[2] for d in devices])
    box("pSD", start - 0.18, PMOS_BOTTOM - 0.3, end + 0.18, PMOS_BOTTOM + tallest + 0.35)
    if well == "vdda":
        vdda_rail = (start, rail_y, end, rail_y + 1.2)
    x = end + WELL_GAP


# MIM and its plates: Metal5 bottom, TopMetal1 top widened to the TopMetal1 width
# The PCell's own TopMetal1 is 0.94 um narrower than the MIM, so MIMs under 2.58 um get a 1.64 um square.
def mim(name, x, y):
    width, length, _, _ = MIM[name]
    pcell("cmim", {"model": "cap_cmim", "w": f"{width}u", "l": f"{length}u"}, x, y)
    if width - 0.94 < 1.64:
        box("TopMetal1", x + width / 2 - 0.82, y + length / 2 - 0.82, x + width / 2 + 0.82, y + length / 2 + 0.82)
    return um(x + width / 2) / 1000, um(y + length / 2) / 1000


# Metal4 from a Via4 on a bottom plate to its track
def plate_down(net, x, y):
    square("Via4", x, y, 0.19)
    square("Metal5", x, y, 0.29)
    box("Metal4", x - 0.145, y - 0.26, x + 0.145, y + 0.26)
    box("Metal4", x - 0.145, y, x + 0.145, track_y(net))
    land(net, x, 4)
    runs.append((x, "metal", min(y, track_y(net)), max(y, track_y(net)), net))


# TopVia1 onto a Metal5 pad off the plate
def top_via(x, y):
    square("TopVia1", x, y, 0.42)
    square("Metal5", x, y, 0.62)
    square("TopMetal1", x, y, 1.64)


# hold capacitor over the mirror, vss plate down, slow plate out to the right
hold_x, hold_y = 26.5, -1.0
mim("xhold", hold_x, hold_y)
land("vss", hold_x - 0.35, 5)
box("TopMetal1", hold_x + 19.0, track_y("slow") - 0.82, hold_x + 23.0, track_y("slow") + 0.82)
top_via(hold_x + 21.6, track_y("slow"))
land("slow", hold_x + 21.6, 5)

# injection and feedback capacitors under the channel, right of the NMOS row
# The IN plates sit together between the switched plate on the left and OUT on the right, because an
# OUT riser beside the IN pieces added wiring capacitance across the feedback capacitor.
cap_x, cap_y = nmos_end + 1.77, -1.0

# injection pair, small bottom plate runs back to the big top
inj_x = cap_x + 1.0
big = mim("xcbig", inj_x, cap_y + 1.0)
small = mim("xcsmall", inj_x + 8.62, cap_y + 1.0)
box("Metal5", inj_x + 5.6, small[1] - 0.31, inj_x + 8.1, small[1] + 0.31)
top_via(inj_x + 5.91, small[1])
box("TopMetal1", big[0] - 0.82, small[1] - 0.82, inj_x + 5.91, small[1] + 0.82)
plate_down("injmid", inj_x + 7.0, small[1])
box("TopMetal1", small[0] - 0.82, small[1], small[0] + 0.82, cap_y + 3.6)
top_via(small[0], cap_y + 3.6)
plate_down("in", small[0], cap_y + 3.6)
plate_down("plate", inj_x + MIM["xcbig"][0] + 0.3, cap_y + 0.6)

# feedback pair, the two tops joined between them
feedback_x = cap_x + 12.0
fin = mim("xcfin", feedback_x + 1.0, cap_y + 1.0)
fout = mim("xcfout", feedback_x + 5.3, cap_y + 1.0)
box("TopMetal1", fin[0], fin[1] - 0.82, fout[0], fin[1] + 0.82)
top_via(feedback_x + 3.7, fin[1])
plate_down("cfmid", feedback_x + 3.7, fin[1])
plate_down("in", feedback_x + 0.6, cap_y + 0.6)
plate_down("out", feedback_x + 7.1, cap_y + 0.6)

for nets in TRACKS:
    spans = sorted((min(reach[net]) - 0.3, max(reach[net]) + 0.3, net) for net in nets if reach[net])
    for (x1, x2, net), following in zip(spans, spans[1:] + [None]):
        if following and following[0] - x2 < 0.3:
            raise RuntimeError(f"{net} and {following[2]} overlap on their shared track")
        box("Metal2", x1, track_y(net) - 0.145, x2, track_y(net) + 0.145)

# Vertical runs on one layer must not meet, and two of one net must lie on one line or clear of each
# other. A change of size moves every run to its right, so stop rather than write a GDS with a short in it.
for i, a in enumerate(runs):
    for b in runs[i + 1:]:
        apart = abs(a[0] - b[0])
        close = apart < 0.5 if a[4] != b[4] else 0.01 < apart < 0.5
        if a[1] == b[1] and close and a[2] < b[3] + 0.8 and b[2] < a[3] + 0.8:
            raise RuntimeError(f"vertical {a[1]} runs too close at x = {a[0]:.2f} and {b[0]:.2f} um")


# pins
def pin(net, level, x1, y1, x2, y2):
    box(f"Metal{level}.pin", x1, y1, x2, y2)
    text = pya.Text(net, pya.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2)))
    top.shapes(layer[f"Metal{level}.text"]).insert(text)


for net in PINS:
    x = min(reach[net]) - 0.3
    pin(net, 2, x, track_y(net) - 0.145, x + 0.3, track_y(net) + 0.145)
pin("vss", 1, -1.0, -1.4, 0.0, -0.6)
pin("vdda", 1, vdda_rail[0], vdda_rail[1], vdda_rail[0] + 1.0, vdda_rail[3])

# the dummies' device cells, where no device shares them
for cell in layout.top_cells():
    if cell.name != "core":
        layout.delete_cell(cell.cell_index())
layout.write(out_path)
