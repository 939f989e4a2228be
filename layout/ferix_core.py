# ferix_core from the kit's PCells: klayout -zz -r layout/ferix_core.py -rd out=build/layout/ferix_core.gds
import klayout.db as db

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("ferix_core")

LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Via1": 19, "Via2": 29, "Metal3": 30,
          "NWell": 31, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

# Cc side in um, as xccp and xccn in the schematic. The coupler keeps its right edge, and the
# LNA row and its buses move left as it grows. Sides from 4 to 9 um draw clean.
COUPLER = 6.5
coupler_x = 64.5 - COUPLER


def um(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(LAYERS[layer], 0)).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def label(layer, text, x, y):
    top.shapes(ly.layer(LAYERS[layer], 25)).insert(db.Text(text, db.Trans(um(x), um(y))))


def place(pcell, params, x, y, mirror=False, turn=0):
    cell = ly.create_cell(pcell, "SG13_dev", params)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(turn, mirror, um(x), um(y))))


def cuts(layer, x1, y1, x2, y2, size=0.19, space=0.29, inset=0.05):
    """An array of cuts centred in a rectangle, at least inset from its edges."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    pitch = size + space
    columns = max(1, int((x2 - x1 - 2 * inset - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - 2 * inset - size) / pitch + 1e-6) + 1)
    left = round(((x1 + x2) - (columns - 1) * pitch - size) / 2 * 200) / 200
    bottom = round(((y1 + y2) - (rows - 1) * pitch - size) / 2 * 200) / 200
    for i in range(columns):
        for j in range(rows):
            box(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)


def stack(x1, y1, x2, y2, low, high):
    """Metal from level low to level high (1 to 5) over one rectangle, with its vias."""
    for level in range(low, high + 1):
        box(METALS[level - 1], x1, y1, x2, y2)
    for level in range(low, high):
        cuts(CUTS[level - 1], x1, y1, x2, y2)


def mim(x, y, side, tab, drop):
    """cmim of side um with its bottom left corner at (x, y). The top plate leaves on TopMetal1
    towards tab (-1 left, +1 right) and comes down on a Metal5 strip to the height drop."""
    place("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
    middle = y + side / 2
    edge = x + side + 1.6 if tab > 0 else x - 1.6
    box("TopMetal1", x + side / 2, middle - 1.1, edge + 1.2 * tab, middle + 1.1)
    strip = sorted((edge, edge + 1.0 * tab))
    box("TopVia1", strip[0] + 0.29, middle - 0.21, strip[0] + 0.71, middle + 0.21)
    box("Metal5", strip[0], min(drop, middle - 0.6), strip[1], max(drop, middle + 0.6))
    return strip


def strip_via(x, y1, y2, width=0.26):
    """Metal1 pad on a MOS strip at x and Via1 on it."""
    box("Metal1", x - width / 2, y1, x + width / 2, y2)
    cuts("Via1", x - width / 2, y1, x + width / 2, y2, space=0.22, inset=0.035)


# LNA pair: eight npn13G2 Nx=5 turned upright in one row, ABBA ABBA, all alike. Side A (p) takes
# its collector and emitter up and its base down, side B (n) the reverse, so the buses above the
# row are the images of those below. The buses keep 2 um apart, because at 0.5 um the emitter
# and base buses added 30 fF to each collector.
# The neutralising dummies (Nx=5, emitter on the base) share the row, three at each end. C has
# its collector on cp and its base on bn, so it wires up only, and D is its image below. The ends
# are each other's image with C and D swapped, so both sides see the same bus ends.
PITCH = 7.11
ROW = "CDDABBAABBACCD"
COLLECTOR = (7.6, 8.6)
EMITTER = (10.6, 12.1)
BASE = (14.1, 14.7)
rows = [coupler_x - 5.95 - (len(ROW) - 1 - index) * PITCH for index in range(len(ROW))]
for x0, kind in zip(rows, ROW):
    up = 1 if kind in "AC" else -1
    dummy = kind in "CD"
    place("npn13G2", {"Nx": 5}, x0, -3.7, turn=1)

    # collector
    # A dummy's collector via sits at the end of its strip, because beside its emitter plate,
    # which is the far base here, the riser added 0.5 fF from each collector to the far base.
    low = 3.6
    cuts("Via1", x0 - 1.46, up * low, x0 - 1.02, up * (low + 1.0))
    box("Metal2", x0 - 1.46, up * low, x0 - 1.02, up * COLLECTOR[1])
    cuts("Via2", x0 - 1.46, up * COLLECTOR[0], x0 - 1.02, up * COLLECTOR[1])

    # emitter, a dummy's onto its own base
    if dummy:
        box("Metal2", x0 + 0.3, up * 4.0, x0 + 1.26, up * 4.65)
        side = up
    else:
        box("Metal2", x0 - 0.3, up * 4.0, x0 + 0.3, up * EMITTER[1])
        cuts("Via2", x0 - 0.3, up * EMITTER[0], x0 + 0.3, up * EMITTER[1])
        side = -up

    # base
    cuts("Via1", x0 + 1.02, side * 4.0, x0 + 1.26, side * 4.65, inset=0.025)
    box("Metal2", x0 + 1.02, side * 4.0, x0 + 1.26, side * BASE[1])
    cuts("Via2", x0 + 1.02, side * BASE[0], x0 + 1.26, side * BASE[1], inset=0.025)

# buses, the emitters' over the pair alone
pair = [x0 for x0, kind in zip(rows, ROW) if kind in "AB"]
spans = {COLLECTOR: (rows[0] - 1.78, coupler_x - 1.6), EMITTER: (pair[0] - 1.78, pair[-1] + 1.78),
         BASE: (rows[0] - 1.78, rows[-1] + 1.78)}
for t, names in ((1, ("cp", "ep", "bn")), (-1, ("cn", "en", "bp"))):
    for name, (low, high) in zip(names, (COLLECTOR, EMITTER, BASE)):
        left, right = spans[(low, high)]
        box("Metal3", left, t * low, right, t * high)
        label("Metal3", name, left + 1.0, t * (low + high) / 2)

# couplers between the row and the quad, with a landing strip on each side: the collector bus
# comes in on the left and the fold line leaves on the right. The top plate reaches its strip
# on TopMetal1 and the bottom plate the other on Metal5.
collector_pad = (coupler_x - 2.6, coupler_x - 1.6)
fold_pad = (66.1, 67.1)
centre = coupler_x + COUPLER / 2
for t in (1, -1):
    y = 6.2 if t > 0 else -6.2 - COUPLER
    middle = y + COUPLER / 2
    place("cmim", {"w": f"{COUPLER}u", "l": f"{COUPLER}u"}, coupler_x, y)
    box("Metal5", collector_pad[0], t * COLLECTOR[0], collector_pad[1], middle + t * 0.6)
    stack(collector_pad[0], t * COLLECTOR[0], collector_pad[1], t * COLLECTOR[1], 3, 5)
    box("Metal5", fold_pad[0], t * 4.6, fold_pad[1], middle + t * 0.6)
    stack(fold_pad[0], t * 4.6, fold_pad[1], t * 5.1, 2, 5)

    top_plate, bottom_plate = collector_pad, fold_pad
    outward = 1 if top_plate[0] > centre else -1
    box("TopMetal1", centre, middle - 1.1, top_plate[outward > 0] + 0.2 * outward, middle + 1.1)
    box("TopVia1", top_plate[0] + 0.29, middle - 0.21, top_plate[0] + 0.71, middle + 0.21)
    box("Metal5", centre, middle - 1.1, bottom_plate[outward < 0], middle + 1.1)

# quad: xm1 (gp) and xm2 (gn) on fp above the axis, xm4 (gp) and xm3 (gn) on fn mirrored below,
# so each column shares one gate bar on the axis
QUAD = (71.0, 81.0)
for column in QUAD:
    for t in (1, -1):
        place("pmos", {"w": "60u", "l": "0.13u", "ng": "12"}, column, t * 0.6, mirror=(t < 0))
    box("GatPoly", column + 0.24, -0.42, column + 6.18, 0.42)
    for finger in range(12):
        xf = column + 0.405 + 0.51 * finger
        box("Cont", xf - 0.08, -0.08, xf + 0.08, 0.08)
    # IF strap on even strips, fold strap on odd ones
    for t in (1, -1):
        for strip in range(13):
            xs = column + 0.15 + 0.51 * strip
            if strip % 2 == 0:
                strip_via(xs, t * 1.105, t * 1.395)
            else:
                strip_via(xs, t * 4.705, t * 4.995)
box("Metal1", 68.9, -0.3, 77.2, 0.3)
box("Metal1", 81.2, -0.3, 89.55, 0.3)
label("Metal1", "gp", 73.0, 0.0)
label("Metal1", "gn", 83.0, 0.0)
box("NWell", 70.4, -7.6, 88.0, 7.6)

# IF straps into a twisted pair between the columns: ifp on Metal3, ifn crossing on Metal2
box("Metal2", 71.0, 1.0, 78.7, 1.5)
box("Metal2", 79.7, 1.0, 87.4, 1.5)
box("Metal2", 71.0, -1.0, 78.7, -1.5)
box("Metal2", 79.7, -1.0, 87.4, -1.5)
box("Metal3", 78.2, -0.2, 78.7, 1.5)
box("Metal3", 78.2, -0.2, 80.2, 0.2)
box("Metal3", 79.7, 0.2, 80.2, -1.5)
box("Metal3", 79.7, 0.45, 80.2, 1.5)
box("Metal3", 78.2, -0.45, 78.7, -1.5)
box("Metal2", 78.95, -0.75, 79.45, 0.75)
box("Metal2", 78.95, 0.45, 80.2, 0.75)
box("Metal2", 78.2, -0.45, 79.45, -0.75)
for x, y in ((78.2, 1.0), (79.7, 1.0), (78.2, -1.0), (79.7, -1.0)):
    cuts("Via2", x, y, x + 0.5, y * 1.5)
cuts("Via2", 79.7, 0.45, 80.2, 0.75)
cuts("Via2", 78.2, -0.45, 78.7, -0.75)

# IF out on Metal4 above and below the fold row
for t, name in ((1, "ifp"), (-1, "ifn")):
    box("Metal4", 78.2, t * 1.0, 78.7, t * 3.8)
    cuts("Via3", 78.2, t * 1.0, 78.7, t * 1.5)
    box("Metal4", 78.2, t * 3.3, 139.6, t * 3.8)
    label("Metal4", name, 93.0, t * 3.55)

# fold nodes on Metal2 over the quad
for t in (1, -1):
    box("Metal2", fold_pad[0], t * 4.6, 104.0, t * 5.1)

# gate bias resistors on the axis, from each column's gate bar out to vgq on Metal4
place("rppd", {"w": "0.5u", "l": "9.5u", "b": "0"}, 68.77, -0.25, turn=1)
place("rppd", {"w": "0.5u", "l": "9.5u", "b": "0"}, 89.65, 0.25, turn=3)
for x in (58.79, 99.23):
    stack(x, -0.23, x + 0.4, 0.23, 1, 4)
box("Metal4", 58.79, -0.2, 99.63, 0.2)
label("Metal4", "vgq", 94.0, 0.0)

# folding sources A B D B A in one row on the axis, drains of A to fp above, of B to fn below
# Each output is drawn as two halves of five fingers, which LVS merges into the schematic's device.
FOLD = [(103.0, 1), (107.7, -1), (112.4, 0), (114.38, -1), (119.08, 1)]
for x, t in FOLD:
    fingers = 5 if t else 1
    place("pmos", {"w": f"{2 * fingers}u", "l": "0.3u", "ng": str(fingers)}, x, -1.0)
    for strip in range(fingers + 1):
        xs = x + 0.15 + 0.68 * strip
        if strip % 2 == 0:
            strip_via(xs, -0.145, 0.145)
        elif t:
            strip_via(xs, t * 0.505, t * 0.795)
        else:
            box("Metal1", xs - 0.08, 0.9, xs + 0.08, 1.3)
    for finger in range(fingers):
        xf = x + 0.49 + 0.68 * finger
        box("Cont", xf - 0.08, 1.28, xf + 0.08, 1.44)
    if t:
        middle = x + 0.15 + 0.68 * 3
        box("Metal2", x + 0.63, t * 0.45, x + 3.75, t * 0.85)
        box("Metal3", middle - 0.25, t * 0.45, middle + 0.25, t * 2.8)
        cuts("Via2", middle - 0.25, t * 0.45, middle + 0.25, t * 0.85)
box("GatPoly", 103.34, 1.18, 122.44, 1.54)
box("Metal1", 103.2, 1.23, 122.6, 1.49)
box("Metal2", 101.0, -0.2, 124.8, 0.2)
box("NWell", 100.7, -1.6, 125.1, 1.9)
for x in (101.0, 123.8):
    place("ntap1", {"w": "1u", "l": "1u"}, x, -0.5)
    cuts("Via1", x + 0.1, -0.2, x + 0.9, 0.2, inset=0.0)
for t in (1, -1):
    box("Metal3", 103.0, t * 2.2, 122.8, t * 2.8)
    box("Metal3", 103.5, t * 2.2, 104.0, t * 5.1)
    cuts("Via2", 103.5, t * 4.6, 104.0, t * 5.1)

# ib_fold from the gate bar over the diode to the filter cap, on Metal4 along the axis
cuts("Via1", 112.55, 1.23, 113.25, 1.49, inset=0.035)
stack(112.55, 1.13, 113.25, 1.59, 2, 4)
box("Metal4", 112.55, -0.25, 113.25, 1.59)
box("Metal4", 112.55, -0.25, 148.9, 0.25)
label("Metal4", "ib_fold", 128.0, 0.0)

# IF sinks A B B A, each sink as two halves, gates on one bar below, drains to their own IF line
SINKS = [(127.0, 1), (130.06, -1), (133.12, -1), (136.18, 1)]
for x, t in SINKS:
    place("nmos", {"w": "5u", "l": "0.5u", "ng": "2"}, x, -1.25)
    for strip in (0, 2):
        strip_via(x + 0.15 + 0.88 * strip, -0.145, 0.145)
    drain = x + 1.03
    strip_via(drain, t * 0.505, t * 0.795)
    box("Metal2", drain - 0.25, t * 0.45, drain + 0.25, t * 0.85)
    cuts("Via2", drain - 0.25, t * 0.45, drain + 0.25, t * 0.85)
    box("Metal3", drain - 0.25, t * 0.45, drain + 0.25, t * 3.8)
    cuts("Via3", drain - 0.25, t * 3.3, drain + 0.25, t * 3.8)
    for finger in range(2):
        xf = x + 0.59 + 0.88 * finger
        box("Cont", xf - 0.08, -1.69, xf + 0.08, -1.53)
box("GatPoly", 127.34, -1.79, 138.02, -1.43)
box("Metal1", 127.2, -1.74, 138.1, -1.48)
label("Metal1", "vcmfb", 133.0, -1.61)
box("Metal2", 125.5, -0.2, 139.3, 0.2)
for x in (125.4, 138.6):
    place("ptap1", {"w": "0.78u", "l": "0.78u"}, x, -0.39)
    cuts("Via1", x + 0.14, -0.2, x + 0.64, 0.2, inset=0.0)
box("Metal1", 125.5, -16.08, 126.1, 16.08)

# IF load, ifp above and ifn below, centre tap joined at the far end
for t in (1, -1):
    place("rppd", {"w": "1u", "l": "7.5u", "b": "0"}, 147.93, t * 3.55 - 0.5, turn=1)
    stack(139.95, t * 3.07, 140.35, t * 4.03, 1, 4)
box("Metal4", 139.6, 3.3, 140.35, 3.8)
box("Metal4", 139.6, -3.3, 140.35, -3.8)
box("Metal1", 148.0, -4.03, 148.4, 4.03)
label("Metal1", "ct", 148.2, 0.0)

# fold-mirror filter cap, ib_fold on the top plate, vdd on the bottom plate
mim(150.5, -7.5, 15.0, -1, 0.0)
stack(147.9, -0.25, 148.9, 0.25, 4, 5)

# supplies: quad well taps and the filter cap's plate on Metal4 lines, the fold row's sources
# up a Metal3 riser, substrate taps along both edges
# tap tiles out to the row's left end
edge = round(rows[0] - 2.1, 2)
ties = [(20.5 * index, 20.0) for index in range(8)]
right = -0.5
while right - edge >= 1.0:
    width = min(20.0, round(right - edge, 2))
    ties.append((right - width, width))
    right -= width + 0.5
for t in (1, -1):
    place("ntap1", {"w": "15u", "l": "1u"}, 72.0, 6.2 if t > 0 else -7.2)
    stack(72.2, t * 6.3, 86.8, t * 7.1, 1, 4)
    box("Metal4", 72.0, t * 6.2, 166.1, t * 7.2)
    cuts("Via4", 150.0, t * 6.2, 166.0, t * 7.2)
    cuts("Via3", 123.9, t * 6.2, 124.7, t * 7.2)
    for x, width in ties:
        place("ptap1", {"w": f"{width}u", "l": "0.78u"}, x, 15.4 if t > 0 else -16.18)
    box("Metal1", edge, t * 15.5, 150.0, t * 16.08)
box("Metal3", 123.9, -7.2, 124.7, 7.2)
cuts("Via2", 123.9, -0.2, 124.7, 0.2)
label("Metal4", "vdd", 158.0, 6.7)
label("Metal1", "vss", 8.0, -15.79)

ly.write(out if "out" in globals() else "ferix_core.gds")
