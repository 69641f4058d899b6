# DIV2/3 cell of stages 2 and 3, PMOS row over NMOS row on one gate grid with a channel between
import klayout.db as db

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
    "metal1.label": (8, 25), "metal2.label": (10, 25),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("div23")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    top.shapes(index[layer + ".label"]).insert(db.Text(text, db.Trans(db.Point(x, y))))


# Rows and channel (nm)
L = 130
N_TOP = 2220
ZONE0 = N_TOP + 350
PITCH = 480
ZONES = [ZONE0 + PITCH * k for k in range(4)]
P_BOTTOM = ZONES[-1] + 350
P_HIGHEST = P_BOTTOM + 2000

VSS_RAIL = (0, 460)
PTAP = (80, 380)
VDD_RAIL = (P_HIGHEST + 200, P_HIGHEST + 700)
NTAP = (P_HIGHEST + 330, P_HIGHEST + 630)
TOP = NTAP[1] + 240

# Every gate sits on a grid of 0.55 um, so that both rows share columns. A break between two
# strips leaves one column empty.
FIRST = 650
GRID = 550
SPAN = GRID - L
WIDE = 2 * GRID - L


def column_x(number):
    return FIRST + GRID * number


straps = {}
gates = {}
actives = []


def contact_column(x, y0, height):
    count = (height - 300) // 340 + 1
    span = 160 + (count - 1) * 340
    start = y0 + (height - span) // 2 // 5 * 5
    for k in range(count):
        box("cont", x, start + 340 * k, x + 160, start + 340 * k + 160)
    return start, start + span


def chain(kind, first, items):
    """One diffusion strip whose first gate sits on grid column first. Items alternate regions
    (net, width, contacted) and gates (name, net, w)."""
    def rows(w):
        return (N_TOP - w, N_TOP) if kind == "n" else (P_BOTTOM, P_BOTTOM + w)

    placed = []
    x = column_x(first) - items[0][1]
    for item in items:
        placed.append((item, x))
        x += item[1] if isinstance(item[2], bool) else L
    widths = [None if isinstance(item[2], bool) else item[2] for item, _ in placed]

    # Gates: a wider gate stops its diffusion 80 nm short of a narrower neighbour
    for k in range(1, len(placed), 2):
        (name, net, w), x = placed[k]
        assert (x - FIRST) % GRID == 0, name
        reach = []
        for side in (-1, 1):
            region = placed[k + side][0]
            other = widths[k + 2 * side] if 0 <= k + 2 * side < len(placed) else None
            reach.append(region[1] - (80 if other is not None and other < w else 0))
        y1, y2 = rows(w)
        box("activ", x - reach[0], y1, x + L + reach[1], y2)
        actives.append((x - reach[0], x + L + reach[1]))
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


def end(net):
    return (net, 340, True)


def gap(net, width=SPAN):
    return (net, width, False)


def mid(net, width=SPAN):
    return (net, width, True)


# Swallow latch, columns 0 to 6, with the mo gates on the side of the modulus latch
chain("n", 0, [end("swb"), ("n27", "sw", 400), mid("vss"), ("n26", "rst", 300), mid("sw"), ("n24", "x2", 400),
               gap("n23"), ("n25", "clk", 400), mid("vss"), ("n23", "mo", 500), gap("n22"), ("n22", "p", 500),
               gap("n21"), ("n21", "clk", 500), end("x2")])
chain("p", 0, [end("swb"), ("p24", "sw", 500), end("vdd")])
chain("p", 2, [end("sw"), ("p23", "x2", 500), mid("vdd", WIDE), ("p22", "mo", 300), mid("x2"), ("p21", "p", 300),
               end("vdd")])

# Modulus latch, columns 7 to 11
chain("n", 8, [end("mo"), ("n13", "x1", 1500), mid("vss", WIDE), ("n12", "mi", 1000), gap("n12"),
               ("n11", "fo", 1000), end("x1")])
chain("p", 7, [end("mo"), ("p15", "clk", 2000), gap("n13"), ("p14", "x1", 2000), mid("vdd"), ("p11", "clk", 1500),
               mid("n11"), ("p12", "mi", 600), mid("x1"), ("p13", "fo", 1500), end("n11")])

# Output inverter and the prescaler's third and second stages, columns 13 to 18
chain("n", 13, [end("fo"), ("n37", "fob", 1000), mid("vss"), ("n36", "clk", 1200), gap("n35"), ("n35", "y", 1200),
                end("fob")])
chain("p", 13, [end("fo"), ("p37", "fob", 2000), mid("vdd", WIDE), ("p35", "y", 1500), mid("fob"),
                ("p36", "rstb", 500), mid("vdd", WIDE), ("p34", "clk", 800), end("y")])
chain("n", 17, [end("y"), ("n33", "xa", 1200), gap("n33"), ("n34", "clk", 1200), mid("vss", WIDE),
                ("n32", "swb", 800), gap("n32"), ("n31", "fob", 800), end("xa")])

# Prescaler first stage, columns 20 to 22
chain("p", 20, [end("n31"), ("p33", "swb", 800), mid("xa"), ("p32", "fob", 800), mid("n31"), ("p31", "clk", 800),
                end("vdd")])

LEFT_ACTIVE = min(a for a, _ in actives)
RIGHT = max(b for _, b in actives) + 310


# Gate columns through the channel, each with its pad at a zone of the channel
def pad(x, zone):
    y = ZONES[zone]
    box("poly", x - 150, y - 150, x + 150, y + 150)
    box("cont", x - 80, y - 80, x + 80, y + 80)
    box("metal1", x - 150, y - 150, x + 150, y + 150)
    return x, y


def column(nmos, pmos, zone):
    x = gates[nmos or pmos]
    if nmos and pmos:
        assert gates[pmos] == x, (nmos, pmos)
    bottom = N_TOP if nmos else ZONES[zone] - 150
    high = P_BOTTOM if pmos else ZONES[zone] + 150
    box("poly", x - L // 2, bottom, x + L // 2, high)
    return pad(x, zone)


pads = {
    "clk": [column("n25", None, 0), column("n21", None, 0), column(None, "p15", 0), column(None, "p11", 0),
            column("n36", None, 0), column("n34", "p34", 0), column(None, "p31", 0)],
    "x2": [column("n24", "p23", 1)],
    "x1": [column("n13", "p14", 1)],
    "y": [column("n35", "p35", 1)],
    "mo": [column("n23", "p22", 2)],
    "fo": [column("n11", "p13", 2)],
    "xa": [column("n33", None, 2)],
    "rstb": [column(None, "p36", 2)],
    "sw": [column("n27", "p24", 3)],
    "fob": [column("n37", "p37", 3), column("n31", "p32", 3)],
    "mi": [column("n12", "p12", 3)],
    "p": [column("n22", "p21", 3)],
    "rst": [column("n26", None, 1)],
    "swb": [column("n32", "p33", 1)],
}


# Source and drain straps, and jumpers between the pieces of one node
def via1(x, y):
    box("via1", x - 95, y - 95, x + 95, y + 95)


def via2(x, y):
    box("via2", x - 95, y - 95, x + 95, y + 95)


JUMPERS = {("n11", "p"): P_BOTTOM + 1100, ("n31", "p"): P_BOTTOM + 1000}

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


# x2 rises at its PMOS drain, so that its jog at the NMOS edge stays clear of the mo jog
verticals = {net: drain(net) for net in ("sw", "swb", "mo", "x1", "fo", "fob", "y", "xa")}
verticals["x2"] = drain("x2", upright="p")

# swb spans the cell, so it runs on Metal3 over the NMOS row and rises to its pad in the empty
# column left of its gates, clear of the y and xa drains
SWB_TRACK = N_TOP - 900
start = verticals["swb"]
verticals["swb"] = pads["swb"][0][0] - GRID + 130
box("metal3", start - 100, SWB_TRACK - 100, start + 100, N_TOP)
box("metal3", start - 100, SWB_TRACK - 100, verticals["swb"] + 100, SWB_TRACK + 100)
box("metal3", verticals["swb"] - 100, SWB_TRACK - 100, verticals["swb"] + 100, ZONES[1] + 145)

# Channel tracks on Metal2, joined to the drains by Via2
for net, found in pads.items():
    xs = [x for x, _ in found]
    y = found[0][1]
    if len(xs) == 1 and net not in verticals:
        continue
    for x in xs:
        via1(x, y)
    if net in verticals:
        xs.append(verticals[net])
        via2(verticals[net], y)
    box("metal2", min(xs) - 150, y - 100, max(xs) + 150, y + 100)

# Rails with their substrate and well ties
box("metal1", 0, VSS_RAIL[0], RIGHT, VSS_RAIL[1])
box("metal1", 0, VDD_RAIL[0], RIGHT, VDD_RAIL[1])
for tie in (PTAP, NTAP):
    box("activ", 240, tie[0], RIGHT - 240, tie[1])
    for x in range(310, RIGHT - 470, 340):
        box("cont", x, tie[0] + 70, x + 160, tie[0] + 230)
box("psd", 210, PTAP[0] - 30, RIGHT - 210, PTAP[1] + 30)
box("psd", LEFT_ACTIVE - 200, P_BOTTOM - 300, RIGHT - 100, P_HIGHEST + 300)
box("nwell", 0, P_BOTTOM - 310, RIGHT, TOP)

# Ports
for net in ("mo", "fo", "fob"):
    x, low, high = straps[net, "n"][0]
    label("metal1", net, x, (low + high) // 2)
x, y = pads["clk"][0]
label("metal2", "clk", x, y)
for net in ("mi", "p", "rst", "rstb"):
    x, y = pads[net][0]
    label("metal1", net, x, y)
label("metal1", "vss", RIGHT // 2, sum(VSS_RAIL) // 2)
label("metal1", "vdd", RIGHT // 2, sum(VDD_RAIL) // 2)

layout.write(output)
