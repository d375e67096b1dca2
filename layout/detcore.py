import sys

import klayout.db as db

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/detcore.gds"

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "poly": (66, 20), "polyres": (66, 13), "rpm": (86, 20), "npc": (95, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("detcore")
shapes = {name: db.Region() for name in LAYERS}
labels = []


def box(layer, x1, y1, x2, y2):
    shapes[layer].insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).to_itype(ly.dbu))


def square(layer, cx, cy, size):
    box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def label(layer, text, x, y):
    labels.append((layer, text, x, y))


def row_of(layer, size, x1, x2, y, pitch):
    """Cuts of one size along x, centred in [x1, x2]."""
    n = int((x2 - x1 - size) / pitch + 1e-9) + 1
    start = (x1 + x2) / 2 - ((n - 1) * pitch) / 2
    for k in range(n):
        square(layer, start + k * pitch, y, size)


def column_of(layer, size, x, y1, y2, pitch):
    n = int((y2 - y1 - size) / pitch + 1e-9) + 1
    start = (y1 + y2) / 2 - ((n - 1) * pitch) / 2
    for k in range(n):
        square(layer, x, start + k * pitch, size)


def via1(cx, cy):
    """met1 to met2, both pads 0.32 um (0.085 um enclosure all round, via.5a, m2.5)."""
    square("met1", cx, cy, 0.32)
    square("via1", cx, cy, 0.15)
    square("met2", cx, cy, 0.32)


def via2(cx, cy):
    """met2 to met3 (met2 0.085 um round the 0.2 um cut, via2.5; met3 0.065, m3.4)."""
    square("met2", cx, cy, 0.37)
    square("via2", cx, cy, 0.2)
    square("met3", cx, cy, 0.4)


def ring(x1, y1, x2, y2, cuts_right=True):
    """Tap ring on vss: 0.17 um tap with licons, li, and met1 over it (inner edges at x1..x2).
    Where two rings share a side, only one of them places its contacts there."""
    w = 0.17
    sides = [(x1 - w, y1 - w, x2 + w, y1), (x1 - w, y2, x2 + w, y2 + w),
             (x1 - w, y1, x1, y2), (x2, y1, x2 + w, y2)]
    for sx1, sy1, sx2, sy2 in sides:
        box("tap", sx1, sy1, sx2, sy2)
        box("li", sx1, sy1, sx2, sy2)
        box("psdm", sx1 - 0.125, sy1 - 0.125, sx2 + 0.125, sy2 + 0.125)   # psd.5a
        box("met1", sx1 - 0.03, sy1 - 0.03, sx2 + 0.03, sy2 + 0.03)
    cy1, cy2 = y1 - w / 2, y2 + w / 2
    cx1, cx2 = x1 - w / 2, x2 + w / 2
    for y in (cy1, cy2):                                                 # licon.7: 0.12 along
        row_of("licon", 0.17, x1 + 0.1, x2 - 0.1, y, 0.34)
        row_of("mcon", 0.17, x1 + 0.1, x2 - 0.1, y, 0.36)
    for x in (cx1, cx2) if cuts_right else (cx1,):
        column_of("licon", 0.17, x, y1 + 0.1, y2 - 0.1, 0.34)
        column_of("mcon", 0.17, x, y1 + 0.1, y2 - 0.1, 0.36)


# squarer quad
# row 1 holds mp1 | mf1 and row 2 mf2 | mp2, so each pair sits on a diagonal around the centre
L, W, SD = 16.0, 16.0, 0.29           # gate 16/16 um (256 um2 for matching); 0.29 um source/drain
GX = [SD, 2 * SD + L]                 # left edges of the two gates in a row
ROWLEN = 3 * SD + 2 * L               # drain | gate | shared source | gate | drain
SDX = [0.0, SD + L, 2 * SD + 2 * L]   # left edges of the three source/drain strips
CH = 4.4                              # channel between the rows: four tracks at 0.8 um pitch
Y2, Y1 = 0.0, W + CH                  # bottom edges of row 2 and row 1 diffusion


def mos_row(yb, contact_top):
    box("diff", 0, yb, ROWLEN, yb + W)
    box("nsdm", -0.125, yb - 0.125, ROWLEN + 0.125, yb + W + 0.125)      # nsd.5a
    for gx in GX:
        box("poly", gx, yb - 0.44, gx + L, yb + W + 0.44)               # poly.8 endcap
    for sx in SDX:
        column_of("licon", 0.17, sx + SD / 2, yb + 0.095, yb + W - 0.095, 0.34)
        box("li", sx + 0.06, yb - 0.02, sx + 0.23, yb + W + 0.02)
        column_of("mcon", 0.17, sx + SD / 2, yb + 0.1, yb + W - 0.1, 0.36)
        box("met1", sx + 0.03, yb, sx + 0.26, yb + W)
    # gate contacts on one side only; the other side's endcap is the mirror of it
    yl = yb + W + 0.19 if contact_top else yb - 0.36                     # licon.14: 0.19 to diff
    box("npc", GX[0] - 0.005, yl - 0.1, GX[1] + L + 0.005, yl + 0.27)   # npc.5: 0.1 round licon
    ends = []
    for gx in GX:
        row_of("licon", 0.17, gx + 0.095, gx + L - 0.095, yl + 0.085, 0.34)
        box("li", gx, yl, gx + L, yl + 0.17)
        row_of("mcon", 0.17, gx + 0.175, gx + L - 0.175, yl + 0.085, 0.36)
        box("met1", gx + 0.02, yl - 0.03, gx + L - 0.02, yl + 0.2)
        ends.append((gx, yl - 0.03, gx + L, yl + 0.2))
    return ends


gates1 = mos_row(Y1, True)        # Mp1 (left), Mf1 (right)
gates2 = mos_row(Y2, False)       # Mf2 (left), Mp2 (right)

cxl, cxm, cxr = SDX[0] + SD / 2, SDX[1] + SD / 2, SDX[2] + SD / 2
T_NB_L, T_VSS, T_NA, T_NB_R = W + 0.9, W + 1.7, W + 2.5, W + 3.3
# na: drain of Mp1 (row 1 left) and of Mp2 (row 2 right), on one met2 track
box("met1", cxl - 0.16, T_NA, cxl + 0.16, Y1)
box("met1", cxr - 0.16, Y2 + W, cxr + 0.16, T_NA)
via1(cxl, T_NA)
via1(cxr, T_NA)
box("met2", cxl - 0.16, T_NA - 0.16, cxr + 0.16, T_NA + 0.16)
label("met2", "na", (cxl + cxr) / 2, T_NA)
# nb: drain of Mf2 (row 2 left) and of Mf1 (row 1 right), crossing na on met3
box("met1", cxl - 0.16, Y2 + W, cxl + 0.16, T_NB_L)
box("met1", cxr - 0.16, T_NB_R, cxr + 0.16, Y1)
for x, y in ((cxl, T_NB_L), (cxr, T_NB_R)):
    via1(x, y)
    via2(x, y)
box("met3", cxl - 0.2, T_NB_L - 0.2, cxm + 0.2, T_NB_L + 0.2)
box("met3", cxm - 0.2, T_NB_L - 0.2, cxm + 0.2, T_NB_R + 0.2)
box("met3", cxm - 0.2, T_NB_R - 0.2, cxr + 0.2, T_NB_R + 0.2)
label("met3", "nb", (cxl + cxm) / 2, T_NB_L)
# vss: the shared sources, joined through the channel and out to the ring on a met2 track
box("met1", cxm - 0.16, Y2 + W, cxm + 0.16, Y1)
via1(cxm, T_VSS)

# quad ring: 1.0 um clear of the gate contacts and the drain stubs
QX1, QX2 = -1.2, ROWLEN + 1.2
QY1, QY2 = Y2 - 1.3, Y1 + W + 1.3
ring(QX1, QY1, QX2, QY2, cuts_right=False)
# a tap across the channel, joined to the ring: no n-diffusion lies 15 um or more from a tap (LU.2)
T_TAP = (T_VSS + T_NA) / 2
box("tap", QX1, T_TAP - 0.085, QX2, T_TAP + 0.085)
box("psdm", QX1, T_TAP - 0.21, QX2, T_TAP + 0.21)
box("li", QX1, T_TAP - 0.085, QX2, T_TAP + 0.085)
row_of("licon", 0.17, QX1 + 0.3, QX2 - 0.3, T_TAP, 0.34)
square("mcon", cxm, T_TAP, 0.17)
box("met2", QX1 - 0.085, T_VSS - 0.16, QX2 + 0.085, T_VSS + 0.16)
via1(QX1 - 0.085, T_VSS)
via1(QX2 + 0.085, T_VSS)
label("met1", "vss", QX1 - 0.085, (QY1 + QY2) / 2)

# gate labels; the feedback gates get the divider taps below
(mp1, mf1), (mf2, mp2) = gates1, gates2
label("met1", "gp", (mp1[0] + mp1[2]) / 2, (mp1[1] + mp1[3]) / 2)
label("met1", "gn", (mp2[0] + mp2[2]) / 2, (mp2[1] + mp2[3]) / 2)

# divider
RW, RL, HEAD, PITCH = 1.41, 42.0, 2.08, 1.89   # 1.41 um strips, 0.48 um apart (as the kit's own)
NPLACE = 26
TRACK0, TRACKP = 0.6, 0.8                     # first met2 track beyond the head, track pitch
DX = QX2 + 0.17 + 0.48 + 0.2                  # first (dummy) strip: 0.48 um poly to tap
NTRACK = 6
DY = QY1 + TRACK0 + NTRACK * TRACKP + 0.3
STRIP_H = 2 * HEAD + RL


def strip_x(place):
    """Left edge of the strip at a place; places -1 and 26 are the dummies."""
    return DX + (place + 1) * PITCH


def strip(place):
    x = strip_x(place)
    y0, y1 = DY, DY + STRIP_H
    box("poly", x, y0, x + RW, y1)
    box("polyres", x, y0 + HEAD, x + RW, y1 - HEAD)
    box("npc", x - 0.095, y0 - 0.095, x + RW + 0.095, y1 + 0.095)
    for yh0, yh1, yli0, yli1 in ((y0 + 0.08, y0 + HEAD, y0, y0 + HEAD + 0.08),
                                 (y1 - HEAD, y1 - 0.08, y1 - HEAD - 0.08, y1)):
        for sx in (0.255, 0.965):                                        # two 0.19 um slots
            box("licon", x + sx, yh0, x + sx + 0.19, yh1)
        box("li", x, yli0, x + RW, yli1)
        for k in range(4):
            for j in range(6):
                ym = yh0 + 0.015 + 0.085 + j * 0.36 if yh0 < y0 + 1 else yh1 - 0.015 - 0.085 - j * 0.36
                square("mcon", x + 0.08 + 0.085 + k * 0.36, ym, 0.17)
        box("met1", x + 0.05, yli0 + 0.03, x + RW - 0.05, yli1 - 0.025)


for place in range(-1, NPLACE + 1):
    strip(place)
box("rpm", strip_x(-1) - 0.2, DY - 0.2, strip_x(NPLACE) + RW + 0.2, DY + STRIP_H + 0.2)


def cx_of(place):
    return strip_x(place) + RW / 2


def head_edge(side):
    return DY + STRIP_H if side == "top" else DY


def track_y(side, k):
    return head_edge(side) + TRACK0 + k * TRACKP if side == "top" else head_edge(side) - TRACK0 - k * TRACKP


def stub(place, side, k):
    """met1 from a head to track k, with the via to met2 there."""
    x, y = cx_of(place), track_y(side, k)
    box("met1", x - 0.15, head_edge(side) + (-1.0 if side == "top" else 1.0), x + 0.15, y)
    via1(x, y)


def link(a, b, side, k):
    stub(a, side, k)
    stub(b, side, k)
    y = track_y(side, k)
    box("met2", cx_of(min(a, b)) - 0.16, y - 0.16, cx_of(max(a, b)) + 0.16, y + 0.16)


# outp half: even places; R1 = {0,4,6,8,12,16,18,20,24}, R2 = {2,10,14,22} (both centroids at 12)
# chain outp -(bottom of 0)- 0 4 6 8 12 16 18 20 24 -fp- 22 14 10 2 -(top of 2)- cm
# links (a, b, side); the outn half is the same turned by 180 degrees (p -> 25 - p). Each link and
# its turned copy take the lowest met2 track on which neither meets another link.
P_LINKS = [
    (0, 4, "top"), (4, 6, "bottom"), (6, 8, "top"), (8, 12, "bottom"), (12, 16, "top"),
    (16, 18, "bottom"), (18, 20, "top"), (20, 24, "bottom"), (24, 22, "top"), (22, 14, "bottom"),
    (14, 10, "top"), (10, 2, "bottom"),
]
FP = (24, 22, "top")
FLIP = {"top": "bottom", "bottom": "top"}
used = {}
track_of = {}
for a, b, side in sorted(P_LINKS, key=lambda l: -abs(l[0] - l[1])):
    pair = [(min(a, b), max(a, b), side), (min(25 - a, 25 - b), max(25 - a, 25 - b), FLIP[side])]
    k = 0
    while any(not (hi < lo2 or hi2 < lo) for lo, hi, s in pair for lo2, hi2 in used.get((s, k), [])):
        k += 1
    if k >= NTRACK - 1:
        raise SystemExit("detcore.py: the divider's links need more tracks than NTRACK - 1")
    for lo, hi, s in pair:
        used.setdefault((s, k), []).append((lo, hi))
        link(lo, hi, s, k)
    track_of[(a, b, side)] = k

# cm: top of place 2 (outp half) and bottom of place 23 (outn half), joined past the right dummy
K_CM = NTRACK - 1
stub(2, "top", K_CM)
stub(23, "bottom", K_CM)
xr = strip_x(NPLACE) + RW + 0.6
for side, place in (("top", 2), ("bottom", 23)):
    y = track_y(side, K_CM)
    box("met2", cx_of(place) - 0.16, y - 0.16, xr + 0.16, y + 0.16)
box("met2", xr - 0.16, track_y("bottom", K_CM), xr + 0.16, track_y("top", K_CM))
label("met2", "cm", xr, DY + STRIP_H / 2)

# outp and outn: the free heads of places 0 (bottom) and 25 (top)
label("met1", "outp", cx_of(0), DY + 1.0)
label("met1", "outn", cx_of(25), DY + STRIP_H - 1.0)

# dummies: both heads to the ring's met1 by a short met1 strap
for place in (-1, NPLACE):
    x = strip_x(place)
    for yc in (DY + 1.05, DY + STRIP_H - 1.05):
        if place < 0:
            box("met1", QX2, yc - 0.4, x + RW - 0.05, yc + 0.4)
        else:
            box("met1", x + 0.05, yc - 0.4, xr + 0.9, yc + 0.4)

# divider ring: shares its left side with the quad ring's right side
RX1, RX2 = QX2 + 0.17, xr + 0.9
RY1, RY2 = DY - TRACK0 - NTRACK * TRACKP - 0.3, DY + STRIP_H + TRACK0 + NTRACK * TRACKP + 0.3
ring(RX1, RY1, RX2, RY2)
box("psdm", RX1, RY1, RX2, RY2)            # the resistors' p+ implant, as the kit draws them

# feedback gates
# fp: from the fp link's track, on met3 over the top tracks, to Mf1's gate contact (row 1 right)
yfp = track_y("top", track_of[FP])
xfp = cx_of(23)
yroute = RY2 + 1.0
via2(xfp, yfp)
box("met3", xfp - 0.2, yfp, xfp + 0.2, yroute + 0.2)
gx = (mf1[0] + mf1[2]) / 2
box("met3", gx - 0.2, yroute - 0.2, xfp + 0.2, yroute + 0.2)
box("met3", gx - 0.2, mf1[1] + 0.16, gx + 0.2, yroute + 0.2)


def gate_drop(gate, x):
    """met3 down to a gate's met1 strip: the pads stand on the strip's outer side."""
    y1, y2 = gate[1], gate[3]
    outer_top = y2 > Y1
    yc = y1 + 0.16 if outer_top else y2 - 0.16
    box("met1", x - 0.16, yc - 0.16, x + 0.16, yc + 0.16)
    square("via1", x, yc, 0.15)
    square("met2", x, yc, 0.37)
    square("via2", x, yc, 0.2)
    square("met3", x, yc, 0.4)
    return yc


gate_drop(mf1, gx)
label("met3", "fp", gx, yroute)

# fn: the turned copy, from the outn half's fn link under the bottom tracks to Mf2 (row 2 left)
yfn = track_y("bottom", track_of[FP])
xfn = cx_of(2)
yroute_n = RY1 - 1.0
via2(xfn, yfn)
box("met3", xfn - 0.2, yroute_n - 0.2, xfn + 0.2, yfn)
gx = (mf2[0] + mf2[2]) / 2
box("met3", gx - 0.2, yroute_n - 0.2, xfn + 0.2, yroute_n + 0.2)
box("met3", gx - 0.2, yroute_n - 0.2, gx + 0.2, mf2[3] - 0.16)
gate_drop(mf2, gx)
label("met3", "fn", gx, yroute_n)

# write
for name, (layer, datatype) in LAYERS.items():
    top.shapes(ly.layer(layer, datatype)).insert(shapes[name].merged())
for layer, text, x, y in labels:
    l, d = TEXT[layer]
    top.shapes(ly.layer(l, d)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
ly.write(OUT)
print(f"detcore.py: wrote {OUT}")
