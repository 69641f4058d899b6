# Re-timer layout, one row of NMOS below and PMOS above a channel of six gate tracks
import klayout.db as db

# Columns are counted in half pitches: even for a source or drain strip, odd for a gate.
HALF = 0.255
Y_NTOP = 3.8
Y_TRACK0 = Y_NTOP + 0.35
# Gate tracks and gate pads are 0.28 um high: none is wider than 0.3 um, and tracks on the 0.5 um
# pitch are 0.22 um apart (M1.e).
TRACK_HALF = 0.14
Y_PBOT = Y_TRACK0 + 5 * 0.5 + 0.35
Y_PTOP = Y_PBOT + 4.0
Y_VDD = Y_PTOP + 0.75
LAST = 108

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("retimer")
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0)}
LABELS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25)}
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def um(value):
    return int(round(value * 1000))


def rect(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def y_of(track):
    return Y_TRACK0 + 0.5 * track


def label(layer, net, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.Text(net, db.Trans(db.Point(um(x), um(y)))))


# devices, each by its left strip
cells = {}


def device(kind, strip, width):
    key = (kind, width)
    if key not in cells:
        cells[key] = layout.create_cell(kind, "SG13_dev", {"w": f"{width}u", "l": "0.13u", "ng": 1})
    y = Y_NTOP - width if kind == "nmos" else Y_PBOT
    top.insert(db.CellInstArray(cells[key].cell_index(), db.Trans(db.Point(um(x_of(2 * strip + 1) - 0.405), um(y)))))


NMOS = [  # name, left strip, width
    ("xng", 0, 0.3), ("xnl0", 2, 0.4), ("xnl1", 4, 0.4), ("xnl2", 6, 0.4),
    ("xne1", 8, 0.3), ("xne2", 9, 0.4), ("xne3", 10, 0.4), ("xne", 12, 0.3),
    ("xns2", 15, 0.6), ("xna2", 17, 1.5), ("xna1", 18, 1.5),
    ("xnm2", 20, 0.6), ("xnm3", 21, 0.6), ("xnm5", 22, 0.6), ("xnm4", 23, 0.6), ("xni", 25, 0.5),
    ("xnd3", 27, 0.4), ("xnd1", 28, 3.0), ("xnd2", 29, 3.0), ("xnd4", 30, 3.0), ("xnclr", 31, 1.5),
    ("xn6aa", 33, 3.0), ("xn6ab", 34, 3.0), ("xn6bb", 35, 0.8), ("xn6ba", 36, 0.8),
    ("xn51", 38, 2.0), ("xn53", 39, 1.5), ("xn52", 40, 1.5), ("xn54", 42, 2.0), ("xn55", 43, 2.0),
    ("xn76", 44, 3.0), ("xn74", 45, 3.0), ("xn75", 46, 3.0), ("xn71", 48, 1.5), ("xn73", 49, 2.25), ("xn72", 50, 2.25),
    ("xnf1", 52, 1.5), ("xnf2", 53, 1.5)]
PMOS = [
    ("xpg", 0, 0.5), ("xpl0", 2, 0.4), ("xpl1", 4, 0.4), ("xpl2", 6, 0.4),
    ("xpe1", 8, 0.6), ("xpe2", 9, 0.6), ("xpe3", 10, 0.6), ("xpe", 12, 0.5),
    ("xps1", 14, 0.6), ("xps2", 15, 0.6), ("xpm1", 17, 1.0), ("xpa1", 18, 1.0), ("xpa2", 19, 1.0),
    ("xpm3", 21, 0.5), ("xpm4", 22, 0.8), ("xpi", 25, 1.0),
    ("xpd3", 27, 1.0), ("xpd1", 28, 1.0), ("xpd2", 29, 1.0), ("xpd4", 30, 1.0), ("xpclr", 31, 3.0),
    ("xp6aa", 33, 1.5), ("xp6ab", 34, 1.5), ("xp6bb", 35, 3.0), ("xp6ba", 36, 0.8),
    ("xp52", 38, 1.2), ("xp51", 39, 1.2), ("xp54", 42, 1.5), ("xp53", 43, 1.0),
    ("xp72", 45, 1.2), ("xp71", 46, 1.2), ("xp76", 47, 1.5), ("xp74", 48, 3.0), ("xp73", 49, 1.5),
    ("xpf2", 52, 4.0), ("xpf1", 53, 4.0)]
# A strip shared by two widths is widened by DELTA: the narrower gate's end would otherwise come
# 0.04 um from the wider diffusion (Gat.d). Columns right of it move over by the same amount.
DELTA = 0.04
widened = set()
for table in (NMOS, PMOS):
    width_at = {strip: width for name, strip, width in table}
    widened |= {strip for strip in width_at if strip - 1 in width_at and width_at[strip - 1] != width_at[strip]}


def x_of(column):
    return column * HALF + DELTA * sum(1 for strip in widened if 2 * strip < column)


for name, strip, width in NMOS:
    device("nmos", strip, width)
for name, strip, width in PMOS:
    device("pmos", strip, width)

# The PCells' contacts on a shared strip of two widths overlap into bars, so all diffusion
# contacts are drawn again, on the wider device's strip.
top.flatten(True)
top.shapes(index["cont"]).clear()
for table, kind in ((NMOS, "nmos"), (PMOS, "pmos")):
    strips = {}
    for name, strip, width in table:
        for side, x in ((strip, x_of(2 * strip + 1) - 0.255), (strip + 1, x_of(2 * strip + 1) + 0.255)):
            if width > strips.get(side, (0, 0))[0]:
                strips[side] = (width, x)
    for width, x in strips.values():
        bottom = Y_NTOP - width if kind == "nmos" else Y_PBOT
        count = int((width - 0.3) / 0.34 + 1e-6) + 1
        step = (width - 0.3) / (count - 1) if count > 1 else 0
        for number in range(count):
            y = round((bottom + 0.15 + number * step) / 0.005) * 0.005
            rect("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

# wells, implant and taps
right = x_of(LAST)
rect("nwell", -0.6, Y_PBOT - 0.31, right + 0.6, Y_VDD + 0.45)
rect("psd", -0.33, Y_PBOT - 0.3, right + 0.33, Y_PTOP + 0.3)
rect("m1", -0.5, 0.0, right + 0.5, 0.6)
rect("m1", -0.5, Y_VDD - 0.3, right + 0.5, Y_VDD + 0.3)
rect("activ", -0.35, 0.15, right + 0.35, 0.45)
rect("psd", -0.4, 0.12, right + 0.4, 0.48)
rect("activ", -0.35, Y_VDD - 0.15, right + 0.35, Y_VDD + 0.15)
tap = -0.2
while tap + 0.15 <= right + 0.35:
    square("cont", tap, 0.3, 0.16)
    square("cont", tap, Y_VDD, 0.16)
    tap += 0.4
label("m1", "vss", 0.0, 0.3)
label("m1", "vdd", 0.0, Y_VDD)

# sources to the rails
for strip in (0, 8, 11, 13, 17, 22, 25, 27, 31, 35, 39, 44, 49, 53):
    rect("m1", x_of(2 * strip) - 0.08, 0.3, x_of(2 * strip) + 0.08, Y_NTOP)
for strip in (0, 8, 13, 14, 17, 22, 25, 31, 33, 35, 37, 40, 43, 47, 49, 54):
    rect("m1", x_of(2 * strip) - 0.08, Y_PBOT, x_of(2 * strip) + 0.08, Y_VDD)


# wiring primitives
def via1(x, y):
    square("via1", x, y, 0.19)


def strip_via(column, zone):
    x, y = x_of(column), (Y_PBOT + 0.15 if zone == "p" else Y_NTOP - 0.15)
    # The pad runs on along the strip, away from the channel, for 0.09 um2 of Metal1 on short strips.
    if zone == "p":
        rect("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.305)
    else:
        rect("m1", x - 0.105, y - 0.305, x + 0.105, y + 0.145)
    via1(x, y)
    return y


def m2(column, y0, y1):
    x = x_of(column)
    rect("m2", x - 0.1, min(y0, y1) - 0.145, x + 0.1, max(y0, y1) + 0.145)


def gate(column, zone, track):
    x, y = x_of(column), y_of(track)
    low = Y_NTOP if "n" in zone else y - 0.15
    high = Y_PBOT if "p" in zone else y + 0.15
    rect("poly", x - 0.065, low, x + 0.065, high)
    square("poly", x, y, 0.3)
    square("cont", x, y, 0.16)
    rect("m1", x - 0.155, y - TRACK_HALF, x + 0.155, y + TRACK_HALF)


# Each end of a gate track runs 0.155 um past its last column, which holds a via's 0.05 um end
# enclosure on both ends (V1.c1). A track of one column runs 0.165 um past it, for 0.09 um2 of
# Metal1 (M1.d).
def track(number, first, last):
    end = 0.165 if first == last else 0.155
    rect("m1", x_of(first) - end, y_of(number) - TRACK_HALF, x_of(last) + end, y_of(number) + TRACK_HALF)


def drop(column, zone, number):
    m2(column, strip_via(column, zone), y_of(number))
    via1(x_of(column), y_of(number))


def strap(column, *numbers):
    m2(column, strip_via(column, "n"), strip_via(column, "p"))
    for number in numbers:
        via1(x_of(column), y_of(number))


def jumper(column, low, high):
    m2(column, y_of(low), y_of(high))


def stack(column, number):
    x, y = x_of(column), y_of(number)
    via1(x, y)
    square("m2", x, y, 0.38)
    square("via2", x, y, 0.19)


def metal3(number, first, last):
    rect("m3", x_of(first) - 0.145, y_of(number) - 0.1, x_of(last) + 0.145, y_of(number) + 0.1)


# group latches and to_rt inverter
gate(1, "np", 0)
for column in (5, 9, 13):
    gate(column, "p", 5)
    gate(column, "n", 0)
track(0, 1, 16)
track(5, 2, 13)
strap(2, 5)
for column, net in ((4, "g0"), (8, "g1"), (12, "p1")):
    strap(column)
    label("m2", net, x_of(column), y_of(2.5))
strap(6, 1)
strap(10, 2)
strap(14, 3)
track(1, 6, 19)
# lg1 runs on past its gate to the decode column, where lp1 ends too
track(2, 10, 22)
track(3, 14, 22)
label("m1", "to_rt", x_of(1), y_of(0))

# early reset select
gate(17, "np", 2)
gate(19, "np", 1)
gate(21, "np", 5)
track(5, 21, 22)
jumper(22, 2, 5)
via1(x_of(22), y_of(5))
via1(x_of(22), y_of(3))  # early select decode, lp1 on track 3 (lg1 passes on track 2)
gate(25, "np", 4)
track(4, 18, 31)
drop(18, "n", 4)
drop(20, "p", 4)
strap(24, 5)
track(5, 24, 31)

# ne2 is too short a strip for Metal1 area on its own
rect("m1", x_of(20) - 0.12, Y_NTOP - 0.4, x_of(20) + 0.12, Y_NTOP)

# ne1 over the top of pe1 to pe3
for strip in (9, 11):
    rect("m1", x_of(2 * strip) - 0.08, Y_PBOT, x_of(2 * strip) + 0.08, Y_PBOT + 1.6)
rect("m1", x_of(18) - 0.08, Y_PBOT + 1.35, x_of(22) + 0.08, Y_PBOT + 1.6)

# bit2 select
strap(32, 1)
track(1, 31, 32)
label("m1", "out2b", x_of(32), y_of(1))
gate(29, "p", 4)
gate(31, "n", 4)
gate(31, "p", 5)
strap(30, 2)
track(2, 30, 39)

# arm
gate(35, "n", 2)
gate(35, "p", 4)
gate(37, "np", 3)
track(3, 37, 37)
label("m1", "out3", x_of(37), y_of(3))
gate(39, "p", 2)
strap(38, 1)
gate(41, "n", 1)
track(1, 38, 41)
gate(43, "np", 4)
gate(45, "n", 4)
track(4, 35, 45)
label("m1", "out1", x_of(43), y_of(4))
gate(45, "p", 5)
gate(47, "n", 5)
drop(40, "n", 5)
drop(42, "p", 5)
track(5, 40, 47)
gate(51, "np", 3)
drop(46, "p", 3)
drop(48, "n", 3)
track(3, 46, 51)
strap(52, 1)
track(1, 52, 59)

# nm1 over the top of pm1, pa1 and pa2
for strip in (18, 20):
    rect("m1", x_of(2 * strip) - 0.08, Y_PBOT, x_of(2 * strip) + 0.08, Y_PBOT + 1.6)
rect("m1", x_of(36) - 0.08, Y_PBOT + 1.35, x_of(40) + 0.08, Y_PBOT + 1.6)

# clear
gate(55, "np", 0)
track(0, 54, 55)
square("m2", x_of(54), y_of(0), 0.38)
via1(x_of(54), y_of(0))  # restart pin via
label("m2", "restart", x_of(54), y_of(0))
gate(57, "np", 3)
track(3, 57, 57)
label("m1", "out1b", x_of(57), y_of(3))
gate(59, "np", 1)
gate(61, "np", 4)
track(4, 61, 61)
label("m1", "out4", x_of(61), y_of(4))
drop(56, "n", 2)
drop(54, "p", 2)
gate(63, "np", 2)
track(2, 54, 71)
strap(64)
square("via2", x_of(64), y_of(2), 0.19)

# nd1 over the top of pd1, pd2 and pd4, with vdd of pd1 and pd2 taken up on Metal2
for strip in (28, 30):
    rect("m1", x_of(2 * strip) - 0.08, Y_PBOT, x_of(2 * strip) + 0.08, Y_PBOT + 1.6)
rect("m1", x_of(56) - 0.08, Y_PBOT + 1.35, x_of(60) + 0.08, Y_PBOT + 1.6)
rect("m1", x_of(58) - 0.105, Y_PBOT + 0.5, x_of(58) + 0.105, Y_PBOT + 0.79)
via1(x_of(58), Y_PBOT + 0.645)
rect("m2", x_of(58) - 0.1, Y_PBOT + 0.5, x_of(58) + 0.1, Y_VDD + 0.145)
via1(x_of(58), Y_VDD)

# hold latch
gate(67, "np", 5)
track(5, 67, 84)
gate(69, "np", 4)
drop(72, "p", 4)
drop(74, "n", 4)
track(4, 69, 74)
gate(71, "np", 2)
gate(73, "np", 3)
drop(66, "n", 3)
drop(68, "p", 3)
track(3, 66, 97)

# sampler
gate(77, "np", 0)
track(0, 77, 78)
stack(16, 0)
stack(78, 0)
metal3(0, 16, 78)
gate(79, "np", 1)
gate(87, "np", 1)
strap(76, 2)
gate(81, "n", 2)
track(2, 76, 81)
gate(85, "np", 4)
drop(82, "n", 4)
drop(88, "p", 4)
track(4, 82, 88)
strap(84, 5)

# output flip-flop, CKV on one Metal1 track
gate(93, "np", 1)
gate(99, "np", 1)
track(1, 79, 99)
label("m1", "ckv", x_of(90), y_of(1))
for column in (89, 97):
    gate(column, "n", 3)
for column in (91, 95):
    gate(column, "p", 3)
gate(91, "n", 2)
track(2, 91, 92)
jumper(92, 2, 4)
via1(x_of(92), y_of(2))
via1(x_of(92), y_of(4))
gate(97, "p", 4)
drop(100, "p", 4)
drop(102, "n", 4)
track(4, 92, 102)
gate(101, "n", 0)
drop(90, "p", 0)
drop(96, "n", 0)
track(0, 90, 101)
drop(94, "n", 5)
drop(96, "p", 5)
track(5, 94, 105)

# FB gate
gate(105, "np", 5)
gate(107, "np", 2)
track(2, 107, 107)
stack(107, 2)
metal3(2, 64, 107)
strap(104, 0)
drop(108, "n", 0)
track(0, 104, 108)
label("m1", "fb", x_of(106), y_of(0))

layout.write(output)
