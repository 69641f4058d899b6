# First DIV2/3 cell: PMOS row over NMOS row, gate pads and tracks in the channel between
import klayout.db as db

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
    "metal1.label": (8, 25), "metal2.label": (10, 25),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("div23_tspc")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    top.shapes(index[layer + ".label"]).insert(db.Text(text, db.Trans(db.Point(x, y))))


# Rows and channel (nm)
L = 130
N_TOP = 3220
ZONE0 = N_TOP + 350
PITCH = 480
ZONES = [ZONE0 + PITCH * k for k in range(4)]
P_BOTTOM = ZONES[-1] + 350
P_HIGHEST = P_BOTTOM + 3000

VSS_RAIL = (0, 460)
PTAP = (80, 380)
VDD_RAIL = (P_HIGHEST + 200, P_HIGHEST + 700)
NTAP = (P_HIGHEST + 330, P_HIGHEST + 630)
TOP = NTAP[1] + 240

straps = {}
gates = {}


def contact_column(x, y0, height):
    count = (height - 300) // 340 + 1
    span = 160 + (count - 1) * 340
    start = y0 + (height - span) // 2 // 5 * 5
    for k in range(count):
        box("cont", x, start + 340 * k, x + 160, start + 340 * k + 160)
    return start, start + span


def chain(kind, x0, items):
    """One diffusion strip; items alternate regions (net, width, contacted) and gates (name, net, w)."""
    def rows(w):
        return (N_TOP - w, N_TOP) if kind == "n" else (P_BOTTOM, P_BOTTOM + w)

    placed = []
    x = x0
    for item in items:
        placed.append((item, x))
        x += item[1] if isinstance(item[2], bool) else L
    stop = x
    widths = [None if isinstance(item[2], bool) else item[2] for item, _ in placed]

    # Gates: a wider gate stops its diffusion 80 nm short of a narrower neighbour
    for k in range(1, len(placed), 2):
        (name, net, w), x = placed[k]
        reach = []
        for side in (-1, 1):
            region = placed[k + side][0]
            other = widths[k + 2 * side] if 0 <= k + 2 * side < len(placed) else None
            reach.append(region[1] - (80 if other is not None and other < w else 0))
        y1, y2 = rows(w)
        box("activ", x - reach[0], y1, x + L + reach[1], y2)
        box("poly", x, y1 - 180 if kind == "n" else y1, x + L, y2 if kind == "n" else y2 + 180)
        gates[name] = x + L // 2

    # Contacts sit next to the wider of the two gates
    for k in range(0, len(placed), 2):
        (net, width, contacted), x = placed[k]
        if not contacted:
            continue
        before = widths[k - 1] if k > 0 else 0
        after = widths[k + 1] if k + 1 < len(placed) else 0
        if k == 0 or after > before:
            cx = x + width - 270
        elif k + 1 == len(placed) or before > after:
            cx = x + 110
        else:
            cx = x + (width - 160) // 10 * 5
        height = max(before, after)
        low, high = contact_column(cx, rows(height)[0], height)
        straps.setdefault((net, kind), []).append([cx + 80, low, high])
    return stop


def end(net):
    return (net, 340, True)


def gap(net, width):
    return (net, width, False)


def mid(net, width=380):
    return (net, width, True)


# Modulus flip-flop output stage and inverter
X1 = 310
chain("n", X1, [end("mo"), ("n17", "tb", 1200), mid("vss", 420), ("n16", "clk", 2000), gap("n15", 180),
                ("n15", "y1", 2000), end("tb")])
chain("p", X1, [end("mo"), ("p16", "tb", 2500), mid("vdd", 730), ("p15", "y1", 1500), end("tb")])

# Modulus flip-flop first and second stages
X2 = X1 + 1880
chain("n", X2, [end("y1"), ("n13", "x1", 1500), gap("n13", 180), ("n14", "clk", 1500), mid("vss", 620),
                ("n12", "mi", 1000), gap("n12", 180), ("n11", "fol", 1000), end("x1")])
chain("p", X2 + 310, [end("y1"), ("p14", "clk", 1500), mid("vdd", 420), ("p11", "clk", 3000), mid("n11"),
                      ("p12", "fol", 3000), mid("x1", 420), ("p13", "mi", 500), end("n11")])

# Output inverters, fol next to the modulus flip-flop
X3 = X2 + 2940
chain("n", X3, [end("fol"), ("n31", "fob", 1500), mid("vss", 420), ("n30", "fob", 2000), end("fo")])
chain("p", X3, [end("fol"), ("p29", "fob", 1000), mid("vdd", 420), ("p28", "fob", 3000), end("fo")])

# Prescaler third and second stages
X4 = X3 + 1570
chain("n", X4, [end("fob"), ("n28", "y", 2500), gap("n28", 180), ("n29", "clk", 2500), mid("vss", 580),
                ("n26", "clk", 2500), mid("n25"), ("n25", "x", 2500), mid("y"), ("n27", "rst", 2500), end("n25")])
chain("p", X4, [end("fob"), ("p27", "y", 3000), mid("vdd", 890), ("p26", "clk", 2500), end("y")])

# Prescaler first stage
X5 = X4 + 2550
chain("p", X5, [end("vdd"), ("p22", "clk", 2000), mid("n22"), ("p23", "fob", 2000), mid("x", 420),
                ("p25", "tb", 1000), gap("n23", 380), ("p24", "pb", 1000), end("n22")])
chain("n", X5 + 510, [end("x"), ("n22", "fob", 1500), mid("n24", 420), ("n24", "tb", 1000), mid("vss"),
                      ("n23", "pb", 1000), end("n24")])

# Swallow input inverter
X6 = X5 + 2590
right = chain("n", X6, [end("pb"), ("n21", "p", 300), end("vss")])
chain("p", X6, [end("pb"), ("p21", "p", 300), end("vdd")])
RIGHT = right + 310


# Gate columns through the channel, each with its pad at a zone of the channel
def pad(x, zone, shift=0, bar=None):
    cx, y = x + shift, ZONES[zone]
    start, stop = bar if bar else (x - L // 2, x + L // 2)
    box("poly", min(cx - 150, start), y - 150, max(cx + 150, stop), y + 150)
    box("cont", cx - 80, y - 80, cx + 80, y + 80)
    box("metal1", cx - 150, y - 150, cx + 150, y + 150)
    return cx, y


def column(nmos, pmos, zone, shift=0):
    x = gates[nmos or pmos]
    bottom = N_TOP if nmos else ZONES[zone] - 150
    high = P_BOTTOM if pmos else ZONES[zone] + 150
    box("poly", x - L // 2, bottom, x + L // 2, high)
    return pad(x, zone, shift)


pads = {
    "tb": [column("n17", "p16", 3, 165), column("n24", "p25", 3, 115)],
    "clk": [column("n16", None, 2, -105), column("n14", "p14", 2), column(None, "p11", 2),
            column("n29", None, 2, 105), column("n26", "p26", 2), column(None, "p22", 2)],
    "y1": [column("n15", "p15", 1, 105)],
    "x1": [column("n13", None, 0, -105)],
    "mi": [column("n12", None, 1, -105), column(None, "p13", 1)],
    "fol": [column("n11", "p12", 3)],
    "y": [column("n28", "p27", 3)],
    "x": [column("n25", None, 1)],
    "rst": [column("n27", None, 0)],
    "fob": [column("n22", "p23", 0)],
    "pb": [column("n23", "p24", 0)],
    "p": [column("n21", "p21", 2, 200)],
}

# Both fob columns of the output inverters meet on one bar
first, second = gates["n31"], gates["n30"]
for x in (first, second):
    box("poly", x - L // 2, N_TOP, x + L // 2, P_BOTTOM)
pads["fob"].append(pad((first + second) // 2, 0, bar=(first - L // 2, second + L // 2)))


# Source and drain straps, and jumpers between the pieces of one node
def via1(x, y):
    box("via1", x - 95, y - 95, x + 95, y + 95)


def via2(x, y):
    box("via2", x - 95, y - 95, x + 95, y + 95)


JUMPERS = {("n11", "p"): P_BOTTOM + 2600, ("n22", "p"): P_BOTTOM + 1500,
           ("n24", "n"): N_TOP - 1300, ("n25", "n"): N_TOP - 1500}

for (net, kind), found in straps.items():
    for x, low, high in found:
        y1, y2 = low - 70, high + 70
        if net == "vss":
            y1 = VSS_RAIL[0]
        if net == "vdd":
            y2 = VDD_RAIL[1]
        if y2 - y1 < 420 and kind == "n":
            y1 = y2 - 420
        elif y2 - y1 < 420:
            y2 = y1 + 420
        if (net, kind) in JUMPERS:
            y = JUMPERS[net, kind]
            y1, y2 = min(y1, y - 145), max(y2, y + 145)
            via1(x, y)
        box("metal1", x - 110, y1, x + 110, y2)

for (net, kind), y in JUMPERS.items():
    xs = [x for x, _, _ in straps[net, kind]]
    box("metal2", min(xs) - 150, y - 100, max(xs) + 150, y + 100)


# Drains of both rows meet on Metal3, stacked on Via1 and Via2 at the channel side of each row
def landing(net, kind):
    x, low, high = straps[net, kind][0]
    if kind == "n":
        y = high - 80
        box("metal2", x - 150, y - 330, x + 150, y + 150)
    else:
        y = low + 80
        box("metal2", x - 150, y - 150, x + 150, y + 330)
    via1(x, y)
    via2(x, y)
    return x, y


def drain(net, upright="n"):
    (xn, yn), (xp, yp) = landing(net, "n"), landing(net, "p")
    x = xn if upright == "n" else xp
    box("metal3", x - 100, yn - 145, x + 100, yp + 145)
    if xn != xp:
        y, other = (yp, xp) if upright == "n" else (yn, xn)
        box("metal3", min(x, other) - 145, y - 100, max(x, other) + 145, y + 100)
    return x


# Where no gate pad is near, a drain crosses the channel on its own Metal1 strap
def straight(net):
    (xn, _, high), (xp, low, _) = straps[net, "n"][0], straps[net, "p"][0]
    box("metal1", xn - 110, high, xn + 110, low)
    return xn


verticals = {
    "mo": drain("mo"), "tb": drain("tb"), "y1": drain("y1"), "x1": drain("x1"), "fol": straight("fol"),
    "fo": straight("fo"), "fob": drain("fob"), "y": drain("y", upright="p"), "x": drain("x", upright="p"),
    "pb": straight("pb"),
}

# tb spans the cell, so it runs on Metal3 over the PMOS row, clear of the channel tracks
TB_TRACK = P_BOTTOM + 1200
for x, y in pads["tb"]:
    box("metal2", x - 150, y - 150, x + 330, y + 150)
    via1(x, y)
    via2(x, y)
    box("metal3", x - 100, y - 145, x + 100, TB_TRACK + 100)
box("metal3", pads["tb"][0][0] - 100, TB_TRACK - 100, pads["tb"][1][0] + 100, TB_TRACK + 100)
box("metal3", verticals["tb"] - 100, P_BOTTOM, verticals["tb"] + 100, TB_TRACK + 100)

# Channel tracks on Metal2
for net, found in pads.items():
    if net == "tb":
        continue
    xs = [x for x, _ in found]
    y = found[0][1]
    if len(xs) == 1 and net not in verticals:
        continue
    for x in xs:
        via1(x, y)
    if net in verticals:
        xs.append(verticals[net])
        (via1 if net in ("fol", "fo", "pb") else via2)(verticals[net], y)
    if len(xs) > 1:
        box("metal2", min(xs) - 150, y - 100, max(xs) + 150, y + 100)

# Rails with their substrate and well ties
box("metal1", 0, VSS_RAIL[0], RIGHT, VSS_RAIL[1])
box("metal1", 0, VDD_RAIL[0], RIGHT, VDD_RAIL[1])
for tie in (PTAP, NTAP):
    box("activ", 240, tie[0], RIGHT - 240, tie[1])
    for x in range(310, RIGHT - 470, 340):
        box("cont", x, tie[0] + 70, x + 160, tie[0] + 230)
box("psd", 210, PTAP[0] - 30, RIGHT - 210, PTAP[1] + 30)
box("psd", X1 - 200, P_BOTTOM - 300, RIGHT - 100, P_HIGHEST + 300)
box("nwell", 0, P_BOTTOM - 310, RIGHT, TOP)

# Ports
for net, kind in (("mo", "n"), ("fo", "n"), ("fob", "n")):
    x, low, high = straps[net, kind][0]
    label("metal1", net, x, (low + high) // 2)
for net in ("clk", "mi"):
    x, y = pads[net][0]
    label("metal2", net, x, y)
for net in ("p", "rst"):
    x, y = pads[net][0]
    label("metal1", net, x, y)
label("metal1", "vss", RIGHT // 2, sum(VSS_RAIL) // 2)
label("metal1", "vdd", RIGHT // 2, sum(VDD_RAIL) // 2)

layout.write(output)
