# ferix_sense from the kit's PCells: klayout -zz -r layout/ferix_sense.py -rd out=build/layout/ferix_sense.gds
import klayout.db as db

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("ferix_sense")

LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Via1": 19, "Via2": 29, "Metal3": 30,
          "NWell": 31, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

# Sizes from circuits/sense.sp in um: (finger width, length) of the transistors, (width, length)
# of the resistors, sides of the capacitors. Series resistors are drawn in straight pieces whose
# lengths add up to the schematic's, and each piece brings its own two heads (70 ohm um / w).
SQUARER = (10.0, 0.5)         # xmdetp, xmdetn, xmrepp, xmrepn: 16 fingers, drawn as four units of 4
TAIL = (4.0, 1.0)             # xmbias and xmtail1 to 8: 4 fingers each
INPUT_R = (1.0, 0.94)         # xrfp, xrfn
COUPLER = 63.2                # xccp, xccn
GATE_R = (0.5, 187.0)         # xrgp, xrgn
GATE_PIECES = 5
LOAD = (1.0, 27.0)            # xrldet, xrlrep
RPPD_W = 2.0                  # the divider's width
DIVIDER = {"xrtop": 0.6, "xrph": 1.065, "xrpm": 0.85, "xrpl": 5.69}   # and their n partners
XRBOT = 136.82                # its first piece is as long as xrtop, the rest lies across the cell
STIFF = (4.0, 3.44, 57.93)    # xrsa and xrsb: width, lengths
CLAMP = (6.0, 3.0)            # xmholdp, xmholdn and their dummies xmdump, xmdumn
PREAMP = (4.0, 1.0)           # xmpinp, xmpinn: 8 fingers, four units of 2
PREAMP_TAIL = (2.0, 1.0)      # xmptail 6 fingers, xmbias (comparator) 1 finger
PREAMP_LOAD = (0.5, 19.2)     # xrlp, xrln
FILTER_R = (0.5, 13.6)        # xrfp, xrfn (comparator)
FILTER_C = 10.0               # xcfp, xcfn
BIAS_R = (0.5, 135.0)         # xrbias, in one piece because its nets must keep the xcmp_ names
LATCH = (2.0, 0.5)            # xminp, xminn: 8 fingers, four units of 2

# Floorplan: the axis is x = 0, with every p device on the left and its n partner mirrored on the
# right. From the top: the couplers with a channel between them, the divider and tap select, the
# squarers with their loads, the tail mirror, and the comparator.
CHANNEL = 10.0                # half the gap between the couplers
EDGE = CHANNEL + COUPLER      # the couplers' outer sides, the cell's
SQUARE_RISERS = {"source": 19.0, "detp": -19.8, "gatep": -20.6, "refp": -21.4,
                 "detn": 19.8, "gaten": 20.6, "refn": 21.4}
LOAD_X = 24.0
SELECTS = {"sel_lo": 15.3, "sel_hi": 16.0, "enmid": 16.7}
DIVIDER_Y = 17.8
LOW_VSS_Y = -15.0
TAIL_Y = -22.5
PREAMP_Y = -30.8
LATCH_Y = -43.7
ROW_P = -53.1                 # the comparator's logic
ROW_N = ROW_P - 7.0


def um(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(LAYERS[layer], 0)).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def label(layer, text, x, y):
    top.shapes(ly.layer(LAYERS[layer], 25)).insert(db.Text(text, db.Trans(um(x), um(y))))


def place(pcell, params, x, y, flip=False, down=False, turn=0):
    """A PCell with its origin at (x, y), mirrored left to right (flip) or top to bottom (down)."""
    cell = ly.create_cell(pcell, "SG13_dev", params)
    if flip and down:
        trans = db.Trans(2, False, um(x), um(y))
    elif flip or down:
        trans = db.Trans(2 if flip else 0, True, um(x), um(y))
    else:
        trans = db.Trans(turn, False, um(x), um(y))
    top.insert(db.CellInstArray(cell.cell_index(), trans))


def rppd(width, length, x, y, turn=0):
    place("rppd", {"w": f"{width}u", "l": f"{round(length, 3)}u", "b": "0"}, x, y, turn=turn)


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


def via(x, y, low, high, size=0.4, bare=False):
    """Vias from level low to high at a point, with pads; bare leaves out the lowest pad."""
    stack(x - size / 2, y - size / 2, x + size / 2, y + size / 2, low + 1 if bare else low, high)
    if bare:
        box(CUTS[low - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def wire(level, width, *points):
    """A Manhattan wire on metal level through the points, square ends half its width out."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(METALS[level - 1], min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def mim(side, x, y, tab, drop):
    """cmim of side um with its bottom left corner at (x, y). The top plate leaves on TopMetal1
    at height tab and comes down at x = drop through a Metal5 landing to Metal4."""
    place("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
    inside = x + side / 2
    outward = 1 if drop > inside else -1
    box("TopMetal1", inside, tab - 1.1, drop + 0.7 * outward, tab + 1.1)
    box("TopVia1", drop - 0.21, tab - 0.21, drop + 0.21, tab + 0.21)
    box("Metal5", drop - 0.5, tab - 1.1, drop + 0.5, tab + 1.1)


class Mos:
    """A pmos or nmos PCell. Its own u runs across the fingers and v along them, from the corner
    of the diffusion at (x, y), to the left when flip and downwards when down."""

    def __init__(self, kind, finger, length, fingers, x, y, flip=False, down=False):
        self.finger, self.length, self.fingers = finger, length, fingers
        self.pitch = length + 0.38
        self.x, self.y = x, y
        self.su, self.sv = (-1 if flip else 1), (-1 if down else 1)
        place(kind, {"w": f"{round(finger * fingers, 3)}u", "l": f"{length}u", "ng": str(fingers)}, x, y, flip, down)

    def at(self, u, v):
        return self.x + self.su * u, self.y + self.sv * v

    def box(self, layer, u1, v1, u2, v2):
        x1, y1 = self.at(u1, v1)
        x2, y2 = self.at(u2, v2)
        box(layer, x1, y1, x2, y2)

    def strip(self, k):
        return 0.15 + k * self.pitch

    def gate(self, k):
        return 0.34 + self.length / 2 + k * self.pitch

    def tap(self, k, v):
        """Metal1 pad and Via1 on strip k at v; returns the point."""
        u = self.strip(k)
        self.box("Metal1", u - 0.13, v - 0.2, u + 0.13, v + 0.2)
        x, y = self.at(u, v)
        box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        return x, y

    def bar(self, first, last, far=True):
        """Poly bar, contacts and Metal1 over fingers first to last at the far (v = finger) or
        near (v = 0) end; returns the Metal1 bar's middle line (u1, u2, v)."""
        v = self.finger + 0.36 if far else -0.36
        u1 = self.gate(first) - max(0.15, self.length / 2)
        u2 = self.gate(last) + max(0.15, self.length / 2)
        self.box("GatPoly", u1, v - 0.18, u2, v + 0.18)
        self.box("Metal1", u1, v - 0.13, u2, v + 0.13)
        for k in range(first, last + 1):
            u = self.gate(k)
            self.box("Cont", u - 0.08, v - 0.08, u + 0.08, v + 0.08)
        return u1, u2, v


def common_centroid(finger, length, rows, units, size, y, drains, gates, risers, common):
    """Two rows of pmos units on one diffusion each, the second mirrored below the first about y,
    with two dummy fingers on common at each end. rows holds each row's units by letter, units
    each letter's gate and drain, size the fingers of a unit, drains and gates each row's tracks
    (v from the diffusion's edge) and risers the x of each net's riser, common's at both ends.
    A track of common beyond the gate tracks screens them from whatever lies outside. Returns
    the diffusion's left edge and the y of every net's tracks."""
    fingers = size * len(rows[0]) + 4
    left = -(fingers * (length + 0.38) + 0.3) / 2
    ends = {}
    for row, (pattern, drain_v, gate_v) in enumerate(zip(rows, drains, gates)):
        down = row == 1
        dev = Mos("pmos", finger, length, fingers, left, y - 0.5 if down else y + 0.5, down=down)
        for first, strip in ((0, 0), (fingers - 2, fingers)):
            u1, u2, v = dev.bar(first, first + 1)
            u = dev.strip(strip)
            dev.box("Metal1", min(u1, u - 0.08), v - 0.13, max(u2, u + 0.08), v + 0.13)
            dev.box("Metal1", u - 0.08, finger - 0.1, u + 0.08, v)
        for strip in (0, 1, fingers - 1, fingers):
            dev.tap(strip, drain_v[common])
        for index, name in enumerate(pattern):
            gate, drain = units[name]
            first = 2 + size * index
            for k in range(size + 1):
                net = drain if k % 2 else common
                dev.tap(first + k, drain_v[net])
            dev.bar(first, first + size - 1)
            u = dev.strip(first + size // 2)
            dev.box("Metal1", u - 0.13, dev.finger + 0.36, u + 0.13, gate_v[gate] + 0.2)
            dev.tap(first + size // 2, gate_v[gate])

        # Every track runs the width of its kind, out to the outer risers on both sides, so that
        # each net's tracks have the same length and surroundings as its partner's.
        spans = [max(abs(risers[net]) for net in kind) for kind in (drain_v, gate_v)]
        tracks = [(net, v, spans[0]) for net, v in drain_v.items()]
        tracks += [(net, v, spans[1]) for net, v in gate_v.items()]
        tracks.append((common, max(gate_v.values()) + 0.7, spans[1]))
        for net, v, span in tracks:
            track_y = dev.at(0, v)[1]
            box("Metal2", -span - 0.2, track_y - 0.2, span + 0.2, track_y + 0.2)
            via(risers[net], track_y, 2, 3)
            if net == common:
                via(-risers[net], track_y, 2, 3)
            ends.setdefault(net, []).append(track_y)

    # each riser as long as its mirror image's
    for net, ys in ends.items():
        partner = [other for other, x in risers.items() if x == -risers[net] and other != common]
        span = ys + (ends[partner[0]] if partner else [])
        for x in ((-risers[net], risers[net]) if net == common else (risers[net],)):
            wire(3, 0.4, (x, min(span)), (x, max(span)))
    return left, ends


class Channel:
    """A row of pmos over a row of nmos, their gates joined across a channel of Metal2 lines, one
    for each gate net, with rails above and below. Names on the right are the mirror images of
    those on the left (swap)."""

    def __init__(self, row_p, row_n, lines, rail_p, rail_n, swap=None):
        self.row_p, self.row_n, self.rail_p, self.rail_n = row_p, row_n, rail_p, rail_n
        self.y = {net: row_n + 0.8 + 0.7 * index for index, net in enumerate(lines)}
        self.swap = swap or {}
        self.reach = {}

    def own(self, net, t):
        return self.swap.get(net, net) if t > 0 else net

    def line(self, net, x):
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))
        via(x, self.y[net], 1, 2, size=0.36)

    def column(self, d, t, p_finger, n_finger, fingers, gates, outputs, sides=None, length=0.13):
        """A pmos over an nmos at distance d from the axis, gates joined finger by finger with a
        contact on each gate's line, offset to sides[k] (-1 towards strip k, +1 towards strip
        k + 1). outputs maps a strip to its net and the rows it joins, both or one alone."""
        p = Mos("pmos", p_finger, length, fingers, t * d, self.row_p, flip=t > 0)
        n = Mos("nmos", n_finger, length, fingers, t * d, self.row_n, flip=t > 0, down=True)
        for k, net in enumerate(gates):
            x = n.at(n.gate(k), 0)[0]
            pad = n.at(n.gate(k) + 0.2 * (sides[k] if sides else -1), 0)[0]
            y = self.y[self.own(net, t)]
            half = length / 2
            box("GatPoly", x - half, self.row_n + 0.18, x + half, self.row_p - 0.18)
            box("GatPoly", min(x - half, pad - 0.15), y - 0.15, max(x + half, pad + 0.15), y + 0.15)
            box("Cont", pad - 0.08, y - 0.08, pad + 0.08, y + 0.08)
            self.line(self.own(net, t), pad)
        joins = {}
        for k, (net, rows) in outputs.items():
            x = n.at(n.strip(k), 0)[0]
            net = self.own(net, t)
            y = self.y.get(net)
            box("Metal1", x - 0.08, self.row_n if "n" in rows else y, x + 0.08, self.row_p if "p" in rows else y)
            if y is not None:
                joins.setdefault(net, []).append(x)
        for net, xs in joins.items():
            y = self.y[net]
            box("Metal1", min(xs) - 0.13, y - 0.2, max(xs) + 0.13, y + 0.2)
            self.line(net, xs[0])
        return p, n

    def rails(self, dev, strips, up):
        """Source strips to the Metal2 rail above the pmos row or below the nmos row."""
        for k in strips:
            x = dev.at(dev.strip(k), 0)[0]
            y = self.rail_p if up else self.rail_n
            if up:
                box("Metal1", x - 0.08, self.row_p + dev.finger - 0.1, x + 0.08, y)
            else:
                box("Metal1", x - 0.08, y, x + 0.08, self.row_n - dev.finger + 0.1)
            box("Metal1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)
            box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def lines(self):
        """The lines, each pair as long as its mirror image."""
        for net, (low, high) in self.reach.items():
            partner = self.reach.get(self.swap.get(net))
            if partner:
                low, high = min(low, -partner[1]), max(high, -partner[0])
            wire(2, 0.4, (low, self.y[net]), (high, self.y[net]))


# squarers
# Each squarer is four units of four fingers in two rows on one diffusion, two dummy fingers at
# each end. Row 2 is row 1 with p and n exchanged, so every device has its centroid at the
# middle and each net has one track inside and one outside.
square_left, square_ends = common_centroid(
    *SQUARER, ("ACDBACDB", "BDCABDCA"),
    {"A": ("gatep", "detp"), "B": ("gaten", "detp"), "C": ("refp", "detn"), "D": ("refn", "detn")}, 4, 0.0,
    ({"detp": 1.0, "source": 5.0, "detn": 9.0}, {"detn": 1.0, "source": 5.0, "detp": 9.0}),
    ({"gatep": 11.2, "gaten": 11.9, "refp": 12.6, "refn": 13.3},
     {"gaten": 11.2, "gatep": 11.9, "refn": 12.6, "refp": 13.3}), SQUARE_RISERS, "source")

# their own well, tied to source at both ends
for t in (-1, 1):
    x = t * (-square_left + 1.5)
    place("ntap1", {"w": "1u", "l": f"{2 * SQUARER[0] + 1.0}u"}, x - 0.5, -SQUARER[0] - 0.5)
    for y in square_ends["source"]:
        if abs(y) < SQUARER[0]:
            box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
box("NWell", square_left - 2.5, -SQUARER[0] - 0.9, -square_left + 2.5, SQUARER[0] + 0.9)

# loads beside them, detp on the left and detn on the right, on vss at the bottom
box("Metal4", -EDGE, LOW_VSS_Y - 0.3, EDGE, LOW_VSS_Y + 0.3)
for t in (-1, 1):
    x = t * LOAD_X
    rppd(*LOAD, x - LOAD[0] / 2, -LOAD[1] / 2)
    y = LOAD[1] / 2 + 0.28
    via(x, y, 1, 4)
    riser = t * abs(SQUARE_RISERS["detp"])
    wire(4, 0.4, (x, y), (riser, y))
    via(riser, y, 3, 4)
    via(x, -y, 1, 4)
    wire(4, 0.4, (x, -y), (x, LOW_VSS_Y))


# vtarget divider, the p taps on the left and their n partners mirrored on the right
# The bars stand on one line and are joined head to head, top and bottom in turn, from vtarget
# on the left to xrbot on the right. xrbot's first piece mirrors xrtop.
bars = dict(zip(("xrpl", "xrpm", "xrph", "xrtop"), (1.5, 4.5, 7.5, 10.5)))
for name, d in bars.items():
    for t in (-1, 1):
        rppd(RPPD_W, DIVIDER[name], t * d - RPPD_W / 2, DIVIDER_Y)


def join(outer, inner, up, t):
    """Metal1 from head to head of two divider bars; returns the join's middle."""
    if up:
        y = DIVIDER_Y + max(DIVIDER[outer], DIVIDER[inner]) + 0.28
        for name in (outer, inner):
            box("Metal1", t * (bars[name] - 0.98), DIVIDER_Y + DIVIDER[name] + 0.13, t * (bars[name] + 0.98), y + 0.15)
    else:
        y = DIVIDER_Y - 0.28
    box("Metal1", t * (bars[outer] + 0.98), y - 0.15, t * (bars[inner] - 0.98), y + 0.15)
    return t * (bars[outer] + bars[inner]) / 2, y


# tap select switches, refp out to the squarers' riser, taps along Metal2 lines over the divider
tap_y = DIVIDER_Y + max(DIVIDER.values()) + 1.2
SWITCHES = [(19.6, "sel_hi", ("xrtop", "xrph", True)), (17.8, "enmid", ("xrph", "xrpm", False)),
            (16.0, "sel_lo", ("xrpm", "xrpl", True))]
refp_y = DIVIDER_Y + 0.5
for t in (-1, 1):
    for index, (d, select, pair) in enumerate(SWITCHES):
        line = tap_y + 0.7 * index
        dev = Mos("nmos", 1.0, 0.13, 1, t * d, DIVIDER_Y, flip=t > 0)
        dev.tap(0, 0.5)
        u1, u2, v = dev.bar(0, 0, far=False)
        x = dev.at(dev.gate(0), 0)[0]
        box("Metal1", x - 0.13, SELECTS[select] - 0.2, x + 0.13, dev.at(0, v)[1])
        via(x, SELECTS[select], 1, 2)
        x = dev.at(dev.strip(1), 0)[0]
        wire(1, 0.3, (x, refp_y), (x, line))
        via(x, line, 1, 2)
        xj, yj = join(*pair, t)
        wire(1, 0.3, (xj, yj), (xj, line))
        via(xj, line, 1, 2)
        wire(2, 0.4, (x, line), (xj, line))
    riser = t * abs(SQUARE_RISERS["refp"])
    wire(2, 0.4, (riser, refp_y), (t * (SWITCHES[-1][0] - 0.15), refp_y))
    wire(3, 0.4, (riser, 0.0), (riser, refp_y))
    via(riser, refp_y, 2, 3)
for select, y in SELECTS.items():
    wire(2, 0.4, (-27.0, y), (22.0, y))
centre = DIVIDER_Y - 0.28
box("Metal1", -bars["xrpl"] - 0.98, centre - 0.15, bars["xrpl"] + 0.98, centre + 0.15)

# stiff centre above the tap lines: xrsb across the axis, centre at its left head and vss at
# its right, and xrsa on from the left head to vtarget
stiff_y = tap_y + 2 * 0.7 + 0.2 + 0.6
stiff_width, stiff_top, stiff_bottom = STIFF
stiff_middle = stiff_y + stiff_width / 2
rppd(stiff_width, stiff_bottom, stiff_bottom / 2, stiff_y, turn=1)
stiff_end = stiff_bottom / 2 + 0.28
xrsa_head = stiff_end + 1.2
rppd(stiff_width, stiff_top, -xrsa_head - 0.28, stiff_y, turn=1)
box("Metal1", -xrsa_head, stiff_y + 0.3, -stiff_end, stiff_y + stiff_width - 0.3)
xrsa_foot = xrsa_head + stiff_top + 0.56
via(-xrsa_foot, stiff_middle, 1, 4)
wire(4, 0.4, (-xrsa_foot, stiff_middle), (-xrsa_foot, DIVIDER_Y - 0.28))

# centre along xrsb to the axis, and an idle vss image of it on the right
for t in (-1, 1):
    via(t * stiff_end, stiff_middle, 1, 2)
    wire(2, 0.4, (t * stiff_end, stiff_middle), (0.0 if t < 0 else 0.65, stiff_middle))
via(0, stiff_middle, 2, 3)
via(stiff_end, stiff_middle, 2, 4)
wire(4, 0.4, (stiff_end, stiff_middle), (30.0, stiff_middle))
via(30.0, stiff_middle, 4, 5)

# xrbot's long piece, its far end on vss, and vtarget along its mirror image
xrbot = XRBOT - DIVIDER["xrtop"]
xrbot_y = stiff_y + stiff_width + 1.0
VSS_Y = xrbot_y + RPPD_W + 1.2
rppd(RPPD_W, xrbot, xrbot / 2, xrbot_y, turn=1)
end = xrbot / 2 + 0.28
foot = DIVIDER_Y - 0.28
middle = xrbot_y + RPPD_W / 2
via(bars["xrtop"], foot, 1, 4)
wire(4, 0.4, (bars["xrtop"], foot), (end, foot), (end, middle))
via(end, middle, 1, 4)
via(-bars["xrtop"], foot, 1, 4)
wire(4, 0.4, (-bars["xrtop"], foot), (-end, foot))
label("Metal4", "vtarget", -end, foot)
via(-end, middle, 1, 4)
wire(4, 0.4, (-end, middle), (-end, VSS_Y))

# vss rail under the couplers over one substrate tie across the cell
place("ptap1", {"w": f"{2 * EDGE - 4.0:.2f}u", "l": "0.78u"}, 2.0 - EDGE, VSS_Y - 0.39)
box("Metal4", -EDGE, VSS_Y - 0.3, EDGE, VSS_Y + 0.3)
for x in range(-70, 71, 10):
    if abs(x) not in (0, 10, 20):
        via(x, VSS_Y, 1, 4)


# couplers, ifin on the top plate and the squarer gates on the bottom plate, with a channel
# between them for the input, the hold switches and the gate resistors
COUPLER_Y = VSS_Y + 1.2
for t in (-1, 1):
    place("cmim", {"w": f"{COUPLER}u", "l": f"{COUPLER}u"}, t * (CHANNEL + COUPLER / 2) - COUPLER / 2, COUPLER_Y)
    x = t * abs(SQUARE_RISERS["gatep"])
    wire(3, 0.4, (x, max(square_ends["gatep"])), (x, COUPLER_Y + 1.0))
    via(x, COUPLER_Y + 1.0, 3, 5)

# input clamps to the centre tap and their half-size dummies, hold and holdb arriving on Metal2
# lines under them
CLAMP_Y = COUPLER_Y + 1.6
HOLD_LINES = {"hold": COUPLER_Y + 0.45, "holdb": COUPLER_Y - 0.25}
HOLD_DROPS = {"holdd": 8.1, "hold": 8.8, "holdb": 9.5}
for t in (-1, 1):
    clamp = Mos("nmos", CLAMP[0], 0.13, 1, t * 6.0, CLAMP_Y, flip=t > 0)
    dummy = Mos("nmos", CLAMP[1], 0.13, 1, t * 8.0, CLAMP_Y, flip=t > 0)
    for dev, net in ((clamp, "hold"), (dummy, "holdb")):
        dev.bar(0, 0, far=False)
        x = dev.at(dev.gate(0), 0)[0]
        wire(1, 0.26, (x, CLAMP_Y - 0.36), (x, HOLD_LINES[net]))
        via(x, HOLD_LINES[net], 1, 2)

    # the gate side on Metal1 to the bottom plate
    plate_y = CLAMP_Y + CLAMP[0] + 0.45
    for dev, k in ((clamp, 0), (dummy, 0), (dummy, 1)):
        x = dev.at(dev.strip(k), 0)[0]
        box("Metal1", x - 0.08, CLAMP_Y + dev.finger - 0.1, x + 0.08, plate_y)
    box("Metal1", t * 5.72, plate_y - 0.3, t * (CHANNEL - 0.1), plate_y)
    stack(t * (CHANNEL - 0.6), plate_y - 0.3, t * (CHANNEL - 0.1), plate_y + 0.2, 1, 5)
    x, y = clamp.tap(1, 0.5)
    wire(2, 0.4, (x, y), (0, y))
via(0, CLAMP_Y + 0.5, 2, 3)
for net, y in HOLD_LINES.items():
    wire(2, 0.4, (-HOLD_DROPS[net], y), (HOLD_DROPS[net], y))

# input: xrfp from ifp to the top plate, the short as two mirrored halves on the axis
short_y = CLAMP_Y + CLAMP[0] + 2.2
tracks = {-1: short_y + 8.5, 1: short_y + 1.5}
landing = CHANNEL - 2.1
input_y = short_y + 4.2
for t in (-1, 1):
    half = Mos("nmos", 10.0, 0.13, 2, t * 1.92, short_y, flip=t > 0)
    for k in range(3):
        half.tap(k, tracks[t if k % 2 == 0 else -t] - short_y)
    half.bar(0, 1, far=False)

    # top plate to a Metal5 landing in the channel, then to the track
    y = tracks[t]
    box("TopMetal1", t * (CHANNEL + 2.0), y - 1.1, t * (landing - 0.7), y + 1.1)
    box("TopVia1", t * landing - 0.21, y - 0.21, t * landing + 0.21, y + 0.21)
    box("Metal5", t * (landing - 0.5), y - 1.1, t * (landing + 0.5), y + 1.1)
    via(t * landing, y, 2, 5)
    wire(2, 0.4, (t * landing, y), (-t * 1.26, y))

    # input resistor, the head towards the track to it, the other to the port
    rppd(*INPUT_R, t * 4.5 - INPUT_R[0] / 2, input_y)
    heads = (input_y + INPUT_R[1] + 0.28, input_y - 0.28)
    near, far = heads if t < 0 else heads[::-1]
    wire(1, 0.3, (t * 4.5, near), (t * 4.5, y))
    via(t * 4.5, y, 1, 2)
    via(t * 4.5, far, 1, 3)
    label("Metal3", "ifp" if t < 0 else "ifn", t * 4.5, far)
box("Metal1", -0.9, short_y - 0.49, 0.9, short_y - 0.23)

# a substrate tie just above the short, whose far end would otherwise lie 21 um from the one under
# the couplers (the kit's rule LU.b allows 20 um from every part of an n diffusion), on vss down
# mirrored Metal4 lines to that tie's rail, each line crossing one input track
tie_y = short_y + 10.9
place("ptap1", {"w": "5u", "l": "0.78u"}, -2.5, tie_y - 0.39)
for t in (-1, 1):
    via(t * 2.0, tie_y, 1, 4)
    wire(4, 0.4, (t * 2.0, tie_y), (t * 2.0, VSS_Y))

# gate resistors, straight pieces a side from the centre tap on the axis up to the bottom plate
# at the channel's edge
gate_y = short_y + 13.2
piece = GATE_R[1] / GATE_PIECES
pieces = [3.0 + 1.5 * index for index in range(GATE_PIECES)]
heads = (gate_y - 0.28, gate_y + piece + 0.28)
assert heads[1] + 0.5 < COUPLER_Y + COUPLER, "the gate resistors no longer fit beside the couplers"
for t in (-1, 1):
    for index, d in enumerate(pieces):
        rppd(GATE_R[0], piece, t * d - GATE_R[0] / 2, gate_y)
        if index:
            y = heads[index % 2]
            box("Metal1", t * (pieces[index - 1] - 0.23), y - 0.15, t * (d + 0.23), y + 0.15)
    y = heads[GATE_PIECES % 2]
    box("Metal1", t * (pieces[-1] - 0.23), y - 0.15, t * (CHANNEL - 0.1), y + 0.15)
    stack(t * (CHANNEL - 0.6), y - 0.25, t * (CHANNEL - 0.1), y + 0.25, 1, 5)
box("Metal1", -pieces[0] - 0.23, heads[0] - 0.15, pieces[0] + 0.23, heads[0] + 0.15)

# centre tap up the axis to the gate resistors and the clamps
via(0, centre, 1, 3)
via(0, heads[0], 1, 3)
wire(3, 0.4, (0, centre), (0, heads[0]))


# tap select's enable on the left and the hold inverters on the right, each a column group
# whose channel lines are the select or hold nets
LOGIC_N = SELECTS["sel_lo"] - 0.8
LOGIC_P = LOGIC_N + 3.4
nor = Channel(LOGIC_P, LOGIC_N, list(SELECTS), LOGIC_P + 3.4, LOGIC_N - 1.7)
p, n = nor.column(27.0, -1, 1.0, 0.5, 2, ["sel_lo", "sel_hi"], {2: ("enmid", "p"), 1: ("enmid", "n")}, sides=[-1, 1])
nor.rails(p, [0], True)
nor.rails(n, [0, 2], False)
nor.lines()
holds = Channel(LOGIC_P, LOGIC_N, ["holdd", "hold", "holdb"], LOGIC_P + 3.4, LOGIC_N - 1.7)
p, n = holds.column(27.0, 1, 2.0, 1.0, 1, ["hold"], {1: ("holdb", "pn")})
holds.rails(p, [0], True)
holds.rails(n, [0], False)
p, n = holds.column(29.5, 1, 2.0, 1.0, 1, ["holdb"], {1: ("holdd", "pn")}, length=0.3)
holds.rails(p, [0], True)
holds.rails(n, [0], False)

# hold, holdb and holdd down from the channel and out over xrbot's long piece to the inverters
# on the right. Each has an idle mirror image on the left, so that the gate and tap nets see the
# same hold wiring on both sides.
for index, (net, d) in enumerate(HOLD_DROPS.items()):
    turn = 23.8 + 0.7 * index
    y = xrbot_y + 0.3 + 0.7 * index
    top_y = HOLD_LINES.get(net, short_y - 0.36)
    for t in (-1, 1):
        if net == "holdd":
            via(t * 0.5, top_y, 1, 2, bare=True)
            wire(2, 0.4, (t * 0.5, top_y), (t * d, top_y))
        via(t * d, top_y, 2, 3)
        wire(3, 0.4, (t * d, top_y), (t * d, y))
        via(t * d, y, 2, 3)
        wire(2, 0.4, (t * d, y), (t * turn, y))
    via(turn, y, 2, 3)
    wire(3, 0.4, (turn, y), (turn, holds.y[net]))
    via(turn, holds.y[net], 2, 3)
    holds.line(net, turn)
holds.lines()


# tail mirror: eight tails and the bias diode in the middle of one row, two dummies at each end,
# and a well tie along the row
TAIL_UNITS = 9
TAIL_TRACKS = {"ib_det": 0.6, "vdd": 2.0, "source": 3.4}
tail_fingers = 4 * TAIL_UNITS + 4
tail_left = -(tail_fingers * (TAIL[1] + 0.38) + 0.3) / 2
tail = Mos("pmos", *TAIL, tail_fingers, tail_left, TAIL_Y)
for first, strip in ((0, 0), (tail_fingers - 2, tail_fingers)):
    u1, u2, v = tail.bar(first, first + 1, far=False)
    u = tail.strip(strip)
    tail.box("Metal1", min(u1, u - 0.08), v - 0.13, max(u2, u + 0.08), v + 0.13)
    tail.box("Metal1", u - 0.08, v, u + 0.08, 0.1)
for strip in (0, 1, tail_fingers - 1, tail_fingers):
    tail.tap(strip, TAIL_TRACKS["vdd"])
for index in range(TAIL_UNITS):
    drain = "ib_det" if index == TAIL_UNITS // 2 else "source"
    for k in range(5):
        tail.tap(2 + 4 * index + k, TAIL_TRACKS[drain if k % 2 else "vdd"])
tail.bar(2, tail_fingers - 3, far=False)
for net, v in TAIL_TRACKS.items():
    wire(2, 0.4, (tail_left, TAIL_Y + v), (-tail_left, TAIL_Y + v))
place("ntap1", {"w": f"{-2 * tail_left}u", "l": "1u"}, tail_left, TAIL_Y + TAIL[0] + 1.0)
box("NWell", tail_left - 0.5, TAIL_Y - 0.5, -tail_left + 0.5, TAIL_Y + TAIL[0] + 2.5)
for t in (-1, 1):
    x = t * SQUARE_RISERS["source"]
    wire(3, 0.4, (x, min(square_ends["source"])), (x, TAIL_Y + TAIL_TRACKS["source"]))
    via(x, TAIL_Y + TAIL_TRACKS["source"], 2, 3)

# vdd over the row, down to its vdd track and to the well tie
VDD_Y = (TAIL_Y + 1.7, TAIL_Y + TAIL[0] + 1.9)
box("Metal4", -EDGE, VDD_Y[0], EDGE, VDD_Y[1])
for x in (-25.0, -15.0, -6.0, 6.0, 15.0, 25.0):
    via(x, TAIL_Y + TAIL_TRACKS["vdd"], 2, 4)
    via(x, TAIL_Y + TAIL[0] + 1.5, 1, 4)

# the diode from its gate bar over the row to its own drains
x = tail.at(tail.strip(2 * TAIL_UNITS + 1), 0)[0]
via(x, TAIL_Y - 0.36, 1, 3, bare=True)
wire(3, 0.4, (x, TAIL_Y - 0.36), (x, TAIL_Y + TAIL_TRACKS["ib_det"]))
via(x, TAIL_Y + TAIL_TRACKS["ib_det"], 2, 3)
label("Metal2", "ib_det", tail_left + 1.0, TAIL_Y + TAIL_TRACKS["ib_det"])


# comparator
# Its halves mirror each other about the axis: detp, preinn, latn, noden and outn on the left,
# their partners on the right. The input pairs are common-centroid arrays like the squarers.

# preamp input pair, four units of two fingers a device, on the squarers' output risers
PREAMP_RISERS = {"detp": -19.8, "detn": 19.8, "preinn": -10.6, "preinp": 10.6, "ptail": 9.8}
preamp_left, preamp_ends = common_centroid(
    *PREAMP, ("ABAB", "BABA"), {"A": ("detp", "preinn"), "B": ("detn", "preinp")}, 2, PREAMP_Y,
    ({"preinn": 0.6, "ptail": 2.0, "preinp": 3.4}, {"preinp": 0.6, "ptail": 2.0, "preinn": 3.4}),
    ({"detp": 5.2, "detn": 5.9}, {"detn": 5.2, "detp": 5.9}), PREAMP_RISERS, "ptail")
for t in (-1, 1):
    x = t * abs(SQUARE_RISERS["detp"])
    wire(3, 0.4, (x, LOAD[1] / 2 + 0.28), (x, max(preamp_ends["detp"] + preamp_ends["detn"])))

# tail and bias on the left, gates joined over them, the tail's drain to the pair's ptail track
# and the sources up to vdd
ptail_y = PREAMP_Y + 0.5 + 2.0
device_y = ptail_y - 1.0
ptail = Mos("pmos", *PREAMP_TAIL, 6, -19.6, device_y)
pbias = Mos("pmos", *PREAMP_TAIL, 1, -22.78, device_y)
ptail.bar(0, 5)
pbias.bar(0, 0)
bias_link = device_y + PREAMP_TAIL[0] + 0.36
bias_drop = pbias.x - 0.35
box("Metal1", bias_drop - 0.2, bias_link - 0.13, ptail.at(ptail.gate(5) + 0.5, 0)[0], bias_link + 0.13)
x = pbias.at(pbias.strip(1), 0)[0]
box("Metal1", x - 0.08, device_y + PREAMP_TAIL[0] - 0.1, x + 0.08, bias_link)
for k in (1, 3, 5):
    x = ptail.tap(k, 1.0)[0]
wire(2, 0.4, (ptail.at(ptail.strip(1), 0)[0], ptail_y), (PREAMP_RISERS["preinn"], ptail_y))
for dev, k in ((ptail, 0), (ptail, 2), (ptail, 4), (ptail, 6), (pbias, 0)):
    dev.tap(k, 0.35)
wire(2, 0.4, (pbias.at(pbias.strip(0), 0)[0], device_y + 0.35), (ptail.at(ptail.strip(6), 0)[0], device_y + 0.35))
via(-17.0, device_y + 0.35, 2, 3)
wire(3, 0.4, (-17.0, device_y + 0.35), (-17.0, VDD_Y[0] + 0.8))
via(-17.0, VDD_Y[0] + 0.8, 3, 4)

# latch input pair, four units of two fingers a device
LATCH_RISERS = {"latn": -7.6, "latp": 7.6, "noden": -6.9, "nodep": 6.9, "tail": 6.2}
latch_left, latch_ends = common_centroid(
    *LATCH, ("ABAB", "BABA"), {"A": ("latn", "noden"), "B": ("latp", "nodep")}, 2, LATCH_Y,
    ({"noden": 0.35, "tail": 1.0, "nodep": 1.65}, {"nodep": 0.35, "tail": 1.0, "noden": 1.65}),
    ({"latn": 3.2, "latp": 3.9}, {"latp": 3.2, "latn": 3.9}), LATCH_RISERS, "tail")

# preamp loads and ripple filters out to the left and right, the loads on vss at their far ends
load_y = ptail_y + 1.8
filter_y = ptail_y - 1.2
preinn_y = ptail_y - 2.7
latn_y = LATCH_Y + 0.5 + 3.2
for t in (-1, 1):
    rppd(*PREAMP_LOAD, -26.0 if t < 0 else 26.0 + PREAMP_LOAD[1], load_y, turn=1)
    rppd(*FILTER_R, -26.0 if t < 0 else 26.0 + FILTER_R[1], filter_y, turn=1)
    box("Metal1", t * 25.57, filter_y + 0.02, t * 25.87, load_y + 0.48)
    via(t * 25.72, preinn_y, 1, 4)
    wire(1, 0.3, (t * 25.72, filter_y + 0.3), (t * 25.72, preinn_y))
    riser = t * abs(PREAMP_RISERS["preinn"])
    via(riser, preinn_y, 3, 4)
    wire(4, 0.4, (riser, preinn_y), (t * 25.72, preinn_y))
    far = t * (26.0 + PREAMP_LOAD[1] + 0.28)
    via(far, load_y + 0.25, 1, 5)
    wire(5, 0.4, (far, load_y + 0.25), (far, LOW_VSS_Y))
    via(far, LOW_VSS_Y, 4, 5)

    # filter to the cap's top plate and the latch pair's gate riser, the bottom plate on vss
    head = t * (26.0 + FILTER_R[1] + 0.28)
    drop = t * 38.4
    mim(FILTER_C, t * (40.0 + FILTER_C / 2) - FILTER_C / 2, latn_y - FILTER_C / 2, latn_y, drop)
    via(drop, latn_y, 4, 5)
    via(head, filter_y + 0.25, 1, 4)
    wire(4, 0.4, (head, filter_y + 0.25), (drop, filter_y + 0.25), (drop, latn_y), (t * abs(LATCH_RISERS["latn"]), latn_y))
    via(t * abs(LATCH_RISERS["latn"]), latn_y, 3, 4)
    box("Metal5", t * 46.5, latn_y - FILTER_C / 2 - 0.6, t * 47.5, ROW_N - 1.7)
    via(t * 47.0, ROW_N - 1.7, 4, 5)


# latch, resets, output inverters and set-reset latch as columns, the left half drawn and the
# right its image, and the output buffer
SWAP = {"outn": "outp", "noden": "nodep", "outnb": "outpb", "qi": "qb", "latn": "latp"}
SWAP |= {value: key for key, value in SWAP.items()}
digital = Channel(ROW_P, ROW_N, ["clk", "qi", "qb", "outpb", "outnb", "outp", "outn"],
                  ROW_P + 3.6, ROW_N - 1.7, SWAP)
for t in (-1, 1):
    node = t * abs(LATCH_RISERS["noden"])

    # the latch's own pmos and nmos, gate on the other side's output
    p, latch_n = digital.column(3.0, t, 2.0, 1.0, 1, ["outp"], {1: ("outn", "pn")}, sides=[-1])
    digital.rails(latch_n, [0], False)
    x = p.tap(0, 0.5)[0]
    wire(2, 0.4, (x, ROW_P + 0.5), (node, ROW_P + 0.5))
    via(node, ROW_P + 0.5, 2, 3)

    # resets, noden outside and outn inside
    n = Mos("nmos", 0.5, 0.13, 2, t * 5.0, ROW_N, flip=t > 0, down=True)
    n.bar(0, 1, far=False)
    x = n.at(n.strip(1), 0)[0]
    box("Metal1", x - 0.18, ROW_N + 0.36, x + 0.18, digital.y["clk"])
    digital.line("clk", x)
    digital.rails(n, [1], False)
    x = n.tap(0, 0.25)[0]
    wire(2, 0.4, (x, ROW_N - 0.25), (node, ROW_N - 0.25))
    via(node, ROW_N - 0.25, 2, 3)
    x = n.tap(2, 0.25)[0]
    wire(2, 0.4, (x, ROW_N - 0.25), (t * (3.0 - 0.66), ROW_N - 0.25))
    latch_n.tap(1, 0.25)
    wire(3, 0.4, (node, min(latch_ends[digital.own("noden", t)])), (node, ROW_N - 0.25))

    # output inverter
    p, n = digital.column(7.0, t, 1.0, 0.5, 1, ["outn"], {1: ("outnb", "pn")})
    digital.rails(p, [0], True)
    digital.rails(n, [0], False)

    # set-reset half: outnb and qb into qi
    p, n = digital.column(9.5, t, 1.0, 1.0, 2, ["outnb", "qb"], {1: ("qi", "p"), 0: ("qi", "n")}, sides=[-1, 1])
    digital.rails(p, [0, 2], True)
    digital.rails(n, [2], False)

# output buffer on the right
p, n = digital.column(12.0, 1, 2.0, 1.0, 1, ["qi"], {1: ("cmp", "pn")})
digital.rails(p, [0], True)
digital.rails(n, [0], False)

# latch tail on the axis, its drains up to the latch pair's tail
tail_switch = Mos("pmos", 2.0, 0.13, 4, -1.17, ROW_P)
tail_switch.bar(0, 3, far=False)
box("Metal1", -0.13, ROW_P - 0.36, 0.13, digital.y["clk"])
digital.line("clk", 0.0)
digital.rails(tail_switch, [0, 2, 4], True)
for k in (1, 3):
    tail_switch.tap(k, 1.0)
wire(2, 0.4, (-0.51, ROW_P + 1.0), (0.51, ROW_P + 1.0))
via(0.0, ROW_P + 1.0, 2, 3)
wire(3, 0.4, (0.0, ROW_P + 1.0), (0.0, min(latch_ends["tail"])))
via(0.0, min(latch_ends["tail"]), 2, 3)
digital.lines()

# comparator bias resistor along the foot of the cell, pbias coming down on Metal5
bias_y = ROW_N - 3.9
end = BIAS_R[1] / 2 + 0.28
rppd(*BIAS_R, BIAS_R[1] / 2, bias_y, turn=1)
via(bias_drop, bias_link, 1, 5)
wire(5, 0.4, (bias_drop, bias_link), (bias_drop, bias_y + 0.25))
via(bias_drop, bias_y + 0.25, 4, 5)
wire(4, 0.4, (bias_drop, bias_y + 0.25), (-end, bias_y + 0.25))
via(-end, bias_y + 0.25, 1, 4)
via(end, bias_y + 0.25, 1, 4)
wire(4, 0.4, (end, bias_y + 0.25), (end, ROW_N - 1.7))

# comparator well, its tie and rails
box("NWell", -24.0, ROW_P - 0.4, 24.0, TAIL_Y - 0.5)
place("ntap1", {"w": "26u", "l": "1u"}, -13.0, digital.rail_p - 0.5)
place("ptap1", {"w": "26u", "l": "0.78u"}, -13.0, digital.rail_n - 0.49)
for rail in (digital.rail_p, digital.rail_n):
    box("Metal2", -13.0, rail - 0.2, 13.0, rail + 0.2)
    for x in (-12.5, -9.5, -3.5, 3.5, 9.5, 12.5):
        via(x, rail, 2, 4)
box("Metal4", -13.2, digital.rail_p - 0.3, 13.2, digital.rail_p + 0.3)
box("Metal4", -EDGE, digital.rail_n - 0.3, EDGE, digital.rail_n + 0.3)
for t in (-1, 1):
    via(t * 13.0, digital.rail_p, 4, 5)
    wire(5, 0.4, (t * 13.0, digital.rail_p), (t * 13.0, VDD_Y[0] + 0.4))
    via(t * 13.0, VDD_Y[0] + 0.4, 4, 5)


# supplies: vss down both sides from the couplers' rail to the comparator's, vdd up to the logic
for t in (-1, 1):
    for y in (digital.rail_n, LOW_VSS_Y, VSS_Y):
        via(t * 30.0, y, 4, 5)
    wire(5, 0.4, (t * 30.0, digital.rail_n), (t * 30.0, VSS_Y))
for t, group in ((-1, nor), (1, holds)):
    place("ntap1", {"w": "3u", "l": "1u"}, t * 28.0 - 1.5, group.rail_p - 0.5)
    place("ptap1", {"w": "3u", "l": "0.78u"}, t * 28.0 - 1.5, group.rail_n - 0.49)
    box("NWell", t * 25.5, LOGIC_P - 0.4, t * 30.3, group.rail_p + 0.8)
    for rail in (group.rail_p, group.rail_n):
        wire(2, 0.4, (t * 25.5, rail), (t * 30.3, rail))
    via(t * 29.0, group.rail_p, 2, 5)
    wire(5, 0.4, (t * 29.0, group.rail_p), (t * 29.0, VDD_Y[0] + 0.4))
    via(t * 29.0, VDD_Y[0] + 0.4, 4, 5)
    via(t * 28.0, group.rail_n, 2, 4)
    wire(4, 0.4, (t * 28.0, group.rail_n), (t * 28.0, LOW_VSS_Y))

# ports not labelled above
label("Metal4", "vss", 60.0, VSS_Y)
label("Metal4", "vdd", 60.0, (VDD_Y[0] + VDD_Y[1]) / 2)
label("Metal2", "sel_lo", -26.0, SELECTS["sel_lo"])
label("Metal2", "sel_hi", -26.0, SELECTS["sel_hi"])
label("Metal2", "hold", -6.0, HOLD_LINES["hold"])
label("Metal2", "clk", digital.reach["clk"][0], digital.y["clk"])
label("Metal1", "cmp", 12.0 - 0.66, ROW_N + 0.4)

ly.write(out if "out" in globals() else "ferix_sense.gds")
