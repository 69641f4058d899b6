# Last DIV2/3 cell, one NMOS and one PMOS row with seven tracks between
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("div23_static")
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0)}
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

# Half pitches in nm, even columns for sources and drains, odd ones for gates
HALF = 255
L = 130
FIRST, LAST = -4, 56
X0 = 600 - FIRST * HALF
N_TOP = 1600
TRACK0 = N_TOP + 350
P_BOTTOM = TRACK0 + 6 * 500 + 350
P_TOP = P_BOTTOM + 800
VDD_Y = P_TOP + 750
VSS_Y = 300
INTERNAL = {"n1", "n2", "n3", "uf1", "uf2", "uf3", "uf4", "tf1", "tf2", "tf3", "tf4"}


def x_of(column):
    return X0 + column * HALF


def y_of(track):
    return TRACK0 + 500 * track


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def label(net, x, y):
    top.shapes(layout.layer(8, 25)).insert(db.Text(net, db.Trans(db.Point(x, y))))


def rows(kind, width):
    return (N_TOP - width, N_TOP) if kind == "n" else (P_BOTTOM, P_BOTTOM + width)


def strip(kind, start, items):
    """A diffusion strip from column start, items alternating nets and (gate net, width in nm)."""
    nodes, gates = items[0::2], items[1::2]
    widths = [width for _, width in gates]
    # A wider gate stops its diffusion 80 nm short of a narrower neighbour (Gat.d)
    for k, width in enumerate(widths):
        x = x_of(start + 2 * k + 1)
        if k == 0:
            left = x - L // 2 - 340
        else:
            left = x_of(start + 2 * k - 1) + L // 2 + (80 if widths[k - 1] < width else 0)
        if k == len(widths) - 1:
            right = x + L // 2 + 340
        else:
            right = x_of(start + 2 * k + 3) - L // 2 - (80 if widths[k + 1] < width else 0)
        y1, y2 = rows(kind, width)
        rect("activ", left, y1, right, y2)
        if kind == "n":
            rect("poly", x - L // 2, y1 - 180, x + L // 2, y2)
        else:
            rect("poly", x - L // 2, y1, x + L // 2, y2 + 180)
    # Contacts stay inside the narrower neighbour's width
    for j, net in enumerate(nodes):
        if net in INTERNAL:
            continue
        beside = [widths[k] for k in (j - 1, j) if 0 <= k < len(widths)]
        y1, y2 = rows(kind, min(beside))
        count = (y2 - y1 - 300) // 340 + 1
        step = (y2 - y1 - 300) // (count - 1) // 5 * 5 if count > 1 else 0
        x = x_of(start + 2 * j)
        centres = [y1 + 150 + n * step for n in range(count)]
        for y in centres:
            square("cont", x, y, 160)
        low, high = centres[0] - 130, centres[-1] + 130
        if net == "vss":
            low = VSS_Y
        if net == "vdd":
            high = VDD_Y
        rect("m1", x - 80, low, x + 80, high)


def via1(x, y):
    square("via1", x, y, 190)


def strip_via(column, kind):
    # The pad runs on along the strip, away from the channel, for 0.09 um2 of Metal1
    x = x_of(column)
    if kind == "p":
        y = P_BOTTOM + 150
        rect("m1", x - 105, y - 145, x + 105, y + 305)
    else:
        y = N_TOP - 150
        rect("m1", x - 105, y - 305, x + 105, y + 145)
    via1(x, y)
    return y


def m2(column, y1, y2):
    x = x_of(column)
    rect("m2", x - 100, min(y1, y2) - 145, x + 100, max(y1, y2) + 145)


def strap(column, track):
    m2(column, strip_via(column, "n"), strip_via(column, "p"))
    via1(x_of(column), y_of(track))


def drop(column, kind, track):
    m2(column, strip_via(column, kind), y_of(track))
    via1(x_of(column), y_of(track))


def gate(column, kind, track):
    x, y = x_of(column), y_of(track)
    low = N_TOP if "n" in kind else y
    high = P_BOTTOM if "p" in kind else y
    rect("poly", x - L // 2, low, x + L // 2, high)
    square("poly", x, y, 300)
    square("cont", x, y, 160)
    square("m1", x, y, 310)


def track(number, first, last):
    y = y_of(number)
    rect("m1", x_of(first) - 155, y - 105, x_of(last) + 155, y + 105)


# Tracks from the NMOS row up. The long tracks alternate with tracks of short pieces where they can.
CLK_LOW, SWB, LOCAL, CLKB, GATES, FO, CLK_HIGH = range(7)

# Modulus latch, clock inverter and restart pull-up
strip("p", -4, ["swb", ("rstb", 800), "vdd", ("clk", 800), "clkb"])
strip("n", 0, ["clkb", ("clk", 400), "vss", ("fo", 500), "n1", ("mi", 500), "d1", ("clkb", 500), "s1",
               ("clk", 300), "uf1", ("mo", 300), "vss", ("s1", 500), "mo"])
strip("p", 2, ["d1", ("fo", 500), "vdd", ("mi", 500), "d1", ("clk", 500), "s1", ("clkb", 300), "tf1",
               ("mo", 300), "vdd", ("s1", 800), "mo"])

# Swallow latch
strip("n", 16, ["vss", ("mo", 500), "n2", ("p", 500), "d2", ("clk", 500), "swb", ("clkb", 300), "uf2",
                ("sw", 300), "vss", ("swb", 300), "sw"])
strip("p", 16, ["d2", ("mo", 500), "vdd", ("p", 500), "d2", ("clkb", 500), "swb", ("clk", 300), "tf2",
                ("sw", 300), "vdd", ("swb", 500), "sw"])

# Prescaler master, slave and fo inverter
strip("n", 30, ["vss", ("swb", 500), "n3", ("fob", 500), "d3", ("clkb", 500), "s3", ("clk", 300), "uf3",
                ("a", 300), "vss", ("s3", 300), "a", ("clk", 500), "s4", ("clkb", 300), "uf4",
                ("fob", 300), "vss", ("fob", 500), "fo"])
strip("p", 30, ["d3", ("swb", 500), "vdd", ("fob", 500), "d3", ("clk", 500), "s3", ("clkb", 300), "tf3",
                ("a", 300), "vdd", ("s3", 500), "a", ("clkb", 500), "s4", ("clk", 300), "tf4",
                ("fob", 300), "vdd", ("fob", 800), "fo"])

# Slave inverter and restart pull-down
strip("n", 52, ["fob", ("s4", 500), "vss", ("rst", 800), "s4"])
strip("p", 52, ["fob", ("s4", 800), "vdd"])

# The transmission gate and keeper clocks swap between the rows, so clk has a track at each edge
# of the channel and clkb runs between them.
gate(-3, "p", CLKB)
gate(-1, "p", CLK_HIGH)
gate(1, "n", CLK_LOW)
for column in (7, 23, 35, 45):
    gate(column, "n", CLKB)
    gate(column, "p", CLK_HIGH)
for column in (9, 21, 37, 43):
    gate(column, "n", CLK_LOW)
    gate(column, "p", CLKB)
gate(55, "n", GATES)

# Shared gate columns
for column, number in ((3, FO), (5, GATES), (11, GATES), (13, LOCAL), (17, GATES), (19, GATES),
                       (25, LOCAL), (27, SWB), (31, SWB), (33, SWB), (39, GATES), (41, LOCAL),
                       (47, SWB), (49, SWB), (53, LOCAL)):
    gate(column, "np", number)

# Drains and drops
for column, number in ((0, CLKB), (6, LOCAL), (8, LOCAL), (14, GATES), (20, LOCAL), (22, SWB),
                       (28, LOCAL), (34, LOCAL), (36, LOCAL), (42, GATES), (44, LOCAL), (50, FO),
                       (52, SWB)):
    strap(column, number)
for column, kind, number in ((-4, "p", SWB), (2, "p", LOCAL), (16, "p", LOCAL), (30, "p", LOCAL),
                             (56, "n", LOCAL)):
    drop(column, kind, number)

# Both clk tracks joined
m2(4, y_of(CLK_LOW), y_of(CLK_HIGH))
via1(x_of(4), y_of(CLK_LOW))
via1(x_of(4), y_of(CLK_HIGH))

# Channel tracks
track(CLK_LOW, 1, 43)
track(CLK_HIGH, -1, 45)
track(CLKB, 0, 45)
track(FO, 3, 50)
track(SWB, -4, 31)
track(SWB, 33, 52)
track(GATES, 11, 17)
track(GATES, 39, 42)
for first, last in ((2, 6), (8, 13), (16, 20), (25, 28), (30, 34), (36, 41), (44, 56)):
    track(LOCAL, first, last)

# Wells, implant and ties
left, right = x_of(FIRST), x_of(LAST)
rect("nwell", left - 600, P_BOTTOM - 310, right + 600, VDD_Y + 450)
rect("psd", left - 330, P_BOTTOM - 300, right + 330, P_TOP + 300)
rect("m1", left - 500, VSS_Y - 300, right + 500, VSS_Y + 300)
rect("m1", left - 500, VDD_Y - 300, right + 500, VDD_Y + 300)
rect("activ", left - 350, VSS_Y - 150, right + 350, VSS_Y + 150)
rect("psd", left - 400, VSS_Y - 180, right + 400, VSS_Y + 180)
rect("activ", left - 350, VDD_Y - 150, right + 350, VDD_Y + 150)
for x in range(left - 200, right + 201, 400):
    square("cont", x, VSS_Y, 160)
    square("cont", x, VDD_Y, 160)

# Ports
label("vss", x_of(26), VSS_Y)
label("vdd", x_of(26), VDD_Y)
for net, column, number in (("clk", 1, CLK_LOW), ("mi", 5, GATES), ("p", 19, GATES), ("rst", 55, GATES),
                            ("rstb", -3, CLKB), ("mo", 15, GATES), ("fob", 51, SWB), ("fo", 27, FO)):
    label(net, x_of(column), y_of(number))

layout.write(output)
