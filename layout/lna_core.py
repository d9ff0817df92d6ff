# ----------------------------------------------------------------------------
# lna_core.py: layout of the first stage (lna_core), the kit's PCells placed
# ----------------------------------------------------------------------------
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lna_core.py
# Writes build/layout/lna_core.gds. Devices are the kit's SG13_dev PCells (pmosHV,
# nmosHV, cmim, ntap1, ptap1), one instance each; wiring is drawn here:
#   rows      devices left to right, S/D strips and gate pads strapped down in Metal2
#   channel   one Metal3 track per net under each row
#   trunks    one Metal4 trunk per net between the rows and the capacitor array
#   array     C1/C2 common centroid in a ring of dummies, Metal5 and TopMetal1/2
# Floor plan, bottom to top: pseudo-resistor rows D (MN), C (MS), B (MR CG MF
# MD1) and A (MA MB), one column an element; nmos loads, bias, settle switch
# and clamp; input pair with the tail filter's capacitors CF; tail with the
# filter's MFD and MFR; pmos mirror with MPX, MNY and MFN; trunks, then the
# capacitor array on the right.
import os
import re
import pya

# Sizes shared with the schematic: pseudo-resistor element (lna_prel.sch) and
# its references (lna_core.sch); another branch may resize these.
MA = ("0.4u", "25u")     # w, l[, ng]
MB = ("0.4u", "25u")
MF = ("1u", "4u")
MD1 = ("1u", "4u")
MR = ("10u", "1u")
MS = ("0.4u", "20u")
MN = ("1u", "40u")
CG = ("3.6u", "3.6u")    # cmim w, l
MFD = ("10u", "1u", 10)   # tail gate filter (lna_core.sch): replica diode,
MFR = ("0.4u", "40u")     # the filter's pseudo-resistor,
MFN = ("1u", "40u")       # the replica's current (unit of MNY)
CF = ("80u", "9u")        # and each of its two capacitors, tg to vdd
MPX = ("0.76u", "20u", 2) # fingers: 0.95 of a unit of MS
MNY = ("4u", "40u", 4)    # fingers: units of MN
MRS = ("0.6u", "0.45u")   # settle switch across C2,
MRD = ("0.3u", "0.9u")    # its charge dummy on inn,
MRP = ("0.6u", "0.4u")    # and the inverter rst -> rstb
MRN = ("0.3u", "0.45u")
MTS = ("0.6u", "0.4u")    # tail filter's settle switch, tg to ib

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout", "lna_core.gds")

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("lna_core")
LAY = {n: ly.layer(*ld) for n, ld in dict(
    activ=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), v1=(19, 0), m2=(10, 0), v2=(29, 0),
    m3=(30, 0), v3=(49, 0), m4=(50, 0), v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0),
    tv2=(133, 0), tm2=(134, 0), nwell=(31, 0), tgo=(44, 0), psd=(14, 0),
    m4t=(50, 25), tm2t=(134, 25)).items()}


def box(layer, x0, y0, x1, y1):
    top.shapes(LAY[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def pcell(name, params, x, y):
    c = ly.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(pya.DVector(x, y))))


def um(s):
    return float(s.rstrip("u"))


def hf(dev):
    """Finger width of a size tuple (w, l[, ng])."""
    return um(dev[0]) / (dev[2] if len(dev) > 2 else 1)


def via(kind, x, y):
    """One cut with its two metals' pads (Metal pads 0.39 or the top vias' own)."""
    lo, hi, a, e = dict(v1=("m1", "m2", 0.19, 0.1), v2=("m2", "m3", 0.19, 0.1),
                        v3=("m3", "m4", 0.19, 0.1), v4=("m4", "m5", 0.19, 0.1),
                        tv1=("m5", "tm1", 0.42, 0.42), tv2=("tm1", "tm2", 0.9, 0.55))[kind]
    box(kind, x - a / 2, y - a / 2, x + a / 2, y + a / 2)
    for m in (lo, hi):
        d = a / 2 + (0.82 if m in ("tm1", "tm2") else e)
        box(m, x - d, y - d, x + d, y + d)


# ----------------------------------------------------------------------------
# Rows of devices; each terminal is an attachment (channel, net, x, y_from)
# ----------------------------------------------------------------------------
ATT = []            # (channel, net, x, y_start)
BORROWED = set()    # attachments from another row's devices: last in a channel's track order
ROW_Y = {}          # channel -> row bottom y
PITCH_T = 0.9       # Metal3 track pitch
DGAP = 2.2          # Activ to Activ inside a group: room for the next gate pad
GGAP = 2.0          # group edge to group edge (NW.b1 1.8 between wells of two nets)


def attach(ch, net, x, y, borrowed=False):
    """A terminal at (x, y) to be strapped to net's track in channel ch."""
    ATT.append((ch, net, x, y))
    if borrowed:
        BORROWED.add(ATT[-1])


def mos(kind, w, l, ng, x, y, s, d, g, ch, gate_ch=None, up=()):
    """A kit MOS at Activ origin (x, y); even strips on s, odd on d, strapped to
    the row's channel ch, or for the nets in `up` to the channel above the row;
    gate bar above, pad left of the device, strapped to channel gate_ch
    (default: the row's)."""
    w, l, ng = um(w), um(l), int(ng)
    pcell(kind, {"w": "%gu" % w, "l": "%gu" % l, "ng": str(ng)}, x, y)
    h = w / ng
    for i in range(ng + 1):
        cx = x + 0.15 + i * (l + 0.38)
        box("m1", cx - 0.15, y, cx + 0.15, y + 0.3)
        via("v1", cx, y + 0.15)
        net = s if i % 2 == 0 else d
        if net in up:
            attach(ROWS[ROWS.index(ch) + 1], net, cx, y + 0.15, borrowed=True)
        else:
            attach(ch, net, cx, y + 0.15)
    yb = y + h + 0.5
    for i in range(ng):
        fx = x + 0.34 + i * (l + 0.38)
        box("poly", fx, y + h, fx + l, yb + 0.4)
    box("poly", x - 1.2, yb, x + 0.34 + (ng - 1) * (l + 0.38) + l, yb + 0.4)
    box("poly", x - 1.2, yb - 0.1, x - 0.6, yb + 0.5)
    gx, gy = x - 0.9, yb + 0.2
    box("cont", gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
    box("m1", gx - 0.2, gy - 0.2, gx + 0.2, gy + 0.2)
    via("v1", gx, gy)
    attach(gate_ch or ch, g, gx, gy, borrowed=gate_ch not in (None, ch))
    return x + ng * (l + 0.38) + 0.3, h


def tap_ring(kind, x0, y0, x1, y1, net=None, ch=None):
    """A guard ring of the kit's taps (ntap1 in a well, ptap1 on the substrate),
    Activ from (x0, y0) to (x1, y1), 1 um wide; four pieces that abut, with a
    Metal1 frame over them. Strapped down from its lower left corner."""
    # the side pieces stop 0.1 um short of the corners so that contacts of two
    # pieces keep Cnt.b; Activ, Metal1 (and pSD) drawn over the whole ring close it
    for px, py, w, l in ((x0, y0, x1 - x0, 1), (x0, y1 - 1, x1 - x0, 1),
                         (x0, y0 + 1.1, 1, y1 - y0 - 2.2), (x1 - 1, y0 + 1.1, 1, y1 - y0 - 2.2)):
        pcell(kind, {"w": "%gu" % w, "l": "%gu" % l}, px, py)
    for a, b, c, d in ((x0, y0, x1, y0 + 1), (x0, y1 - 1, x1, y1), (x0, y0, x0 + 1, y1), (x1 - 1, y0, x1, y1)):
        box("activ", a, b, c, d)
        box("m1", a, b, c, d)
        if kind == "ptap1":
            box("psd", a - 0.03, b - 0.03, c + 0.03, d + 0.03)
    if ch:
        via("v1", x0 + 0.5, y0 + 0.5)
        ATT.append((ch, net, x0 + 0.5, y0 + 0.5))


def group(x, y, ch, well, devices):
    """Devices side by side inside a guard ring: a pmos group in its own n-well
    with an ntap ring on `well`, an nmos group in a ptap ring on vss. Rings keep
    every device within the kit's latch-up distance of a tie (LU.a, LU.b)."""
    hmax = max(um(dv[1]) / int(dv[3]) for dv in devices if dv[0] != "gap")
    xd = x + 3.5
    for dv in devices:
        if dv[0] == "gap":
            xd += dv[1]
            continue
        kind, w, l, ng, s, d, g = dv[:7]
        right, h = mos(kind, w, l, ng, xd, y, s, d, g, ch, *dv[7:])
        xd = right + DGAP
    x1 = xd - DGAP + 1.7 + 1.0
    tap_ring("ntap1" if well else "ptap1", x + 0.8, y - 2.0, x1, y + hmax + 2.4, well or "vss", ch)
    if well:
        box("nwell", x, y - 2.62, x1 + 0.8, y + hmax + 3.02)
    return x1 + 0.8, hmax


def group_width(devices):
    """Width that group() takes for these devices, ring and well included."""
    return 3.5 + sum(dv[1] if dv[0] == "gap" else int(dv[3]) * (um(dv[2]) + 0.38) + 0.3 + DGAP
                     for dv in devices) - DGAP + 2.7 + 0.8


def P(w, l, ng, s, d, g, *gate_ch):
    return ("pmosHV", w, l, ng, s, d, g) + gate_ch


def GAP(dx):
    """Extra room before the next device of a group."""
    return ("gap", dx)


def N(w, l, ng, s, d, g, gate_ch=None, up=()):
    return ("nmosHV", w, l, ng, s, d, g, gate_ch, up)


# ----------------------------------------------------------------------------
# Row contents
# ----------------------------------------------------------------------------
E_PITCH = 60.0      # pseudo-resistor element column: MA and MB of 25 um in line


def gate_cap(x, y, g, ch, size=CG, bottom="vss"):
    """A cap_cmim (CG by default) drawn from (x, y): top plate (TopMetal1) out to
    the left to a stack down to Metal2 on g, bottom plate (Metal5) out to the
    right to a stack down on `bottom`; both strapped into channel ch. Returns
    the right edge."""
    w, l = um(size[0]), um(size[1])
    xc, yc = x + 2.93 + 0.6, y + 0.6                       # MIM origin
    pcell("cmim", {"w": size[0], "l": size[1]}, xc, yc)
    xg, yg = xc - 1.9, yc + l / 2
    box("tm1", xg, yc + 0.54, xc + w - 0.54, yc + l - 0.54)   # the plate's whole height: no notch (TM1.b)
    for v in ("tv1", "v4", "v3", "v2"):
        via(v, xg, yg)
    ATT.append((ch, g, xg, yg))
    xv = xc + w + 1.6
    box("m5", xc + w, yg - 0.5, xv + 0.2, yg + 0.5)
    for v in ("v4", "v3", "v2"):
        via(v, xv, yg)
    ATT.append((ch, bottom, xv, yg))
    return xv + 0.2


def prel_rows(yd, yc, yb, ya):
    """Six elements in a chain, fb -> r1 ... r5 -> inn, one column each. Row A
    holds MA and MB in line, sources facing (m is a 3 um stub) and each MB's
    drain facing the next MA's drain (a and b of neighbours a few um apart, no
    well tap between). Row B holds MR in its own q well, CG beside it (g a few um
    from MR's pads), MF right under the m stub with its gate strapped up into row
    A's channel, and MD1; row C the current source MS, row D the mirror MN."""
    chain = ["fb", "r1", "r2", "r3", "r4", "r5", "inn"]
    right = 0.0
    for k in range(6):
        x0 = 2.0 + k * E_PITCH
        e = "e%d_" % k
        m, g, q, p = e + "m", e + "g", e + "q", e + "p"
        # row A: q well with its tap row above, none between elements
        xa = x0 + 2.0
        xm, _ = mos("pmosHV", MA[0], MA[1], 1, xa, ya, chain[k], m, g, "A")
        xb = xm + 3.0                                      # MB's gate pad and MF's gate strap both in the gap
        xr, ha = mos("pmosHV", MB[0], MB[1], 1, xb, ya, m, chain[k + 1], g, "A")
        # q well: a row of ntaps above the gate bars, strapped down over MA's middle
        pcell("ntap1", {"w": "%gu" % (xr - xa), "l": "1u"}, xa, ya + ha + 1.4)
        xqt = xa + 0.34 + um(MA[1]) / 2
        via("v1", xqt, ya + ha + 1.9)
        ATT.append(("A", q, xqt, ya + ha + 1.9))
        box("nwell", x0, ya - 0.92, xr + 0.9, ya + ha + 3.02)
        # row B: MR in the q well, CG, MF (under the m stub) and MD1 in the p well
        xq, hq = group(x0 + 3.6, yb, "B", q, [P(MR[0], MR[1], 1, q, g, g)])
        xcg = gate_cap(xq + GGAP, yb + 2.4, g, "B")
        xmid = (xm - 0.15 + xb - 0.9) / 2                  # between MA's m strip and MB's gate strap
        assert xcg + GGAP <= xmid + 0.9 - 3.5, ("CG pushes MF off the m stub", xcg - x0)
        xp, _ = group(xmid + 0.9 - 3.5, yb, "B", p,
                      [P(MF[0], MF[1], 1, p, "vss", m, "A"), P(MD1[0], MD1[1], 1, p, q, q)])
        # row C: MS in a vdd well; row D: MN
        xs, _ = group(x0 + 3.6, yc, "C", "vdd", [P(MS[0], MS[1], 1, "vdd", p, "ib")])
        xn, _ = group(x0 + 3.6, yd, "D", None, [N(MN[0], MN[1], 1, "vss", g, "nref")])
        right = max(right, xr + 0.9, xp, xs, xn)
        assert right < x0 + E_PITCH - GGAP, ("element wider than its column", right - x0)
    return right


def amp_rows(y2, y3, y4, y5):
    """Amplifier rows. Pairs placed mirror-symmetric about a common axis, dummies
    (all terminals on their rail, dropped by LVS) at the ends of matched groups."""
    D6 = N("6u", "24u", 1, "vss", "vss", "vss")
    # nmos: loads M3/M4 inside, mirror outputs M5/M6 outside (ABBA), cascodes, bias
    x, _ = group(2.0, y2, "R2", None, [
        D6, N("6u", "24u", 1, "vss", "c5", "a"), N("6u", "24u", 1, "vss", "a", "a"),
        N("6u", "24u", 1, "vss", "b", "b"), N("6u", "24u", 1, "vss", "c6", "b"), D6])
    x, _ = group(x + GGAP, y2, "R2", None, [
        N("10u", "2u", 1, "c5", "pm", "vbn"), N("10u", "2u", 1, "c6", "out", "vbn"),
        N("10u", "0.5u", 1, "xbn", "vbn", "vbn"), N("1u", "20u", 1, "vss", "xbn", "xbn"),
        N("1u", "4u", 1, "vss", "nr", "nr"), N("1u", "4u", 1, "vss", "vbp", "nr")])
    # settle switch and overload clamp across C2 at the row's right end, a
    # short hop from the fb and inn trunks. Their inn ends go up into the
    # pair's channel, where inn runs already: this channel then holds no inn,
    # rst's track crosses no inn strap, and fb to inn is 1.7 fF (2.9 with both
    # here). rst and rstb put opposite charges on inn at release, so their
    # wiring to inn is kept small and alike: 0.13 and 0.15 fF.
    # Switch: the inverter MRP/MRN first, so that rstb stays local and meets
    # inn only at MRD's gate; MRD, both ends on inn; 4 um on, where MRS's rst
    # strap is clear of MRD's inn end (0.26 fF beside it), MRS, fb end first
    xc = 2.0 + 6 * E_PITCH - 16.0
    inv_p = [P(MRP[0], MRP[1], 1, "vdd", "rstb", "rst")]
    switch = [N(MRN[0], MRN[1], 1, "vss", "rstb", "rst"), N(MRD[0], MRD[1], 1, "inn", "inn", "rstb", up=["inn"]),
              GAP(4.0), N(MRS[0], MRS[1], 1, "fb", "inn", "rst", up=["inn"])]
    xs = xc - GGAP - group_width(switch) - GGAP - group_width(inv_p)
    assert x + GGAP <= xs, ("settle switch overlaps the bias group", x - xs)
    x, _ = group(xs, y2, "R2", "vdd", inv_p)
    x, _ = group(x + GGAP, y2, "R2", None, switch)
    # clamp: MCA (inn diode onto fb) and MCB (fb diode onto inn); MCA's gate
    # goes up with the inn ends
    assert x + GGAP <= xc, ("clamp overlaps the settle switch", x - xc)
    x, _ = group(xc, y2, "R2", None, [N("0.6u", "2u", 1, "fb", "inn", "inn", gate_ch="R3", up=["inn"]),
                                      N("0.6u", "2u", 1, "inn", "fb", "fb", up=["inn"])])
    r2 = x
    # input pair: 1-D common centroid D A B B A A B B A D, own n-well on its
    # source (tail), so that the gates' 0.5 pF to the well and every wire over
    # it ride with the pair; dummies shorted to the tail
    A = P("100u", "1u", 10, "tail", "a", "inn")
    B = P("100u", "1u", 10, "tail", "b", "vcm")
    Dp = P("100u", "1u", 10, "tail", "tail", "tail")
    r3, _ = group(2.0, y3, "R3", "tail", [Dp, A, B, B, A, A, B, B, A, Dp])
    # tail gate filter's capacitors beside the pair, plates strapped up into
    # the tail's channel, away from the pair's channel where inn runs
    xcf = r3 + GGAP
    for _ in range(2):
        xcf = gate_cap(xcf, y3 - 0.6, "tg", "R4", CF, "vdd") + GGAP
    r3 = xcf
    # tail: 12 units of the ib diode with the diode MIB in the middle, gates
    # on the filtered tg; then the filter's replica MFD, resistor MFR and its
    # settle switch MTS in an n-well on ib
    T = P("4u", "4u", 4, "vdd", "tail", "tg")
    r4, _ = group(2.0, y4, "R4", "vdd", [T] * 6 + [P("4u", "4u", 4, "vdd", "ib", "ib")] + [T] * 6)
    r4, _ = group(r4 + GGAP, y4, "R4", "ib", [P(MFD[0], MFD[1], MFD[2], "ib", "vf", "vf"),
                                              P(MFR[0], MFR[1], 1, "ib", "tg", "vf"),
                                              P(MTS[0], MTS[1], 1, "ib", "tg", "rstb")])
    # pmos mirror M7/M8 and cascodes M7C/M8C side by side, bias pmos, MPX; then
    # MNY, the nref diode, in its own ring beside MPX (nref a short hop)
    r5, _ = group(2.0, y5, "R5", "vdd", [
        P("10u", "16u", 1, "vdd", "c7", "pm"), P("10u", "16u", 1, "vdd", "c8", "pm"),
        P("20u", "2u", 1, "c7", "pm", "vbp"), P("20u", "2u", 1, "c8", "out", "vbp"),
        P("1u", "4u", 1, "vdd", "vbn", "ib"), P("1u", "4u", 1, "vdd", "nr", "ib"),
        P("2u", "4u", 1, "vdd", "xbp", "xbp"), P("10u", "0.5u", 1, "xbp", "vbp", "vbp"),
        P(MPX[0], MPX[1], MPX[2], "vdd", "nref", "ib")])
    r5, _ = group(r5 + GGAP, y5, "R5", None, [N(MNY[0], MNY[1], MNY[2], "vss", "nref", "nref"),
                                              N(MFN[0], MFN[1], 1, "vss", "vf", "nref")])
    return max(r2, r3, r4, r5)


# ----------------------------------------------------------------------------
# Channels and trunks
# ----------------------------------------------------------------------------
def key_of(n):
    """Track key: element nets share a track by role (their spans are disjoint
    columns), and so do the links r1..r5."""
    if re.match(r"e\d_", n):
        return n.split("_", 1)[1]
    return "r" if re.match(r"r\d$", n) else n


def tracks_for(ch):
    """Track keys of a channel, top down, in order of first use; where both
    plates of C2 come into one channel, fb takes the top track and inn the
    bottom one (the clamp's row: side by side over 150 um they added 17 fF to
    C2's 100 fF and cost 1.2 dB of gain). vss runs next to inn where both are
    present: a bias net beside it there (vbp, 2.1 fF) coupled vdd into inn.
    In the settle switch's channel fb, rst, rstb and vdd take the top tracks
    and vss the bottom one, next to the pseudo-resistor row under it: there
    rst put 0.23 fF and vbp 0.68 fF on element 5's q, which holds its charge
    for milliseconds."""
    keys = []
    for a in sorted(ATT, key=lambda a: a in BORROWED):
        if a[0] == ch and key_of(a[1]) not in keys:
            keys.append(key_of(a[1]))
    if "fb" in keys and "inn" in keys:
        keys = ["fb"] + [k for k in keys if k not in ("fb", "inn")] + ["inn"]
    if "inn" in keys and "vss" in keys:
        keys = [k for k in keys if k not in ("vss", "inn")] + ["vss", "inn"]
    if "rst" in keys:
        first = [k for k in ("fb", "rst", "rstb", "vdd") if k in keys]
        keys = first + [k for k in keys if k not in first + ["vss"]] + ["vss"]
    return keys


ROWS = ["D", "C", "B", "A", "R2", "R3", "R4", "R5"]
HEIGHT = {"D": hf(MN), "C": hf(MS), "B": max(hf(MR), hf(MF), hf(MD1)),
          "A": max(hf(MA), hf(MB)), "R2": 10.0, "R3": 10.0,
          "R4": 1.0, "R5": max(20.0, hf(MPX), hf(MNY))}
NTRACKS = {"D": 3, "C": 3, "B": 4, "A": 6, "R2": 15, "R3": 6, "R4": 6, "R5": 13}


def floor_plan():
    y, ys = 6.0, {}
    for r in ROWS:
        y += 3.2 + NTRACKS[r] * PITCH_T
        ys[r] = y
        y += HEIGHT[r] + 3.02 + 0.5
    return ys, y


ys, ytop = floor_plan()
ytop += 2.5
xr = max(prel_rows(ys["D"], ys["C"], ys["B"], ys["A"]), amp_rows(ys["R2"], ys["R3"], ys["R4"], ys["R5"]))

PORTS = ["vdd", "vss", "in", "vcm", "ib", "out", "fb", "rst"]
chans = {}
for c, n, x, y in ATT:
    chans.setdefault(n, set()).add(c)
LOCAL = re.compile(r"e\d_")
trunk_nets = sorted([n for n in chans if (len(chans[n]) > 1 or n in PORTS) and not LOCAL.match(n)],
                    key=lambda n: (n in ("inn", "fb", "vss"), n))
# fb and inn, the feedback capacitor's plates, next to the array with vss between
# them: a Metal4 pair side by side would add to C2
trunk_nets = [n for n in trunk_nets if n not in ("inn", "fb", "vss")] + ["fb", "vss", "inn"]
XT0 = xr + 3.0
TX = {n: XT0 + i * PITCH_T for i, n in enumerate(trunk_nets)}

# local nets of an element that span two channels get a lane at the element's left
for n in chans:
    if n.startswith("e") and len(chans[n]) > 1:
        k = int(n[1]); slot = ["g", "q", "p", "m"].index(n.split("_")[1])
        TX[n] = 2.0 + k * E_PITCH + 0.6 + slot * PITCH_T

TY = {}             # net -> list of track ys
for ch in ROWS:
    keys = tracks_for(ch)
    assert len(keys) <= NTRACKS[ch], (ch, keys)
    yrow = ys[ch]
    segs = {}
    for c, n, x, y in ATT:
        if c != ch:
            continue
        yt = yrow - 3.2 - keys.index(key_of(n)) * PITCH_T
        box("m2", x - 0.15, min(y, yt) - 0.2, x + 0.15, max(y, yt) + 0.2)
        via("v2", x, yt)
        segs.setdefault(n, [yt, []])[1].append(x)
    for n, (yt, xs) in segs.items():
        if n in TX:
            xs = xs + [TX[n]]
            via("v3", TX[n], yt)
            TY.setdefault(n, []).append(yt)
        box("m3", min(xs) - 0.3, yt - 0.2, max(xs) + 0.3, yt + 0.2)


def shield(ch, net):
    """A Metal1 plate on `net` under the whole of channel ch, tied up to that
    net's track just right of the rows. Under the tail's channel it puts the
    filtered tg's track over vdd rather than over the substrate: with 24 fF of
    tg to vss, tg followed a ripple on vdd by 0.989 and the tail current moved."""
    keys = tracks_for(ch)
    ytop_t = ys[ch] - 3.2
    ybot_t = ytop_t - (len(keys) - 1) * PITCH_T
    box("m1", 2.0, ybot_t - 0.6, xr + 1.6, ytop_t + 0.6)
    yt = ytop_t - keys.index(net) * PITCH_T
    via("v1", xr + 1.2, yt)
    via("v2", xr + 1.2, yt)


shield("R4", "vdd")


# ----------------------------------------------------------------------------
# Capacitor array: 13 x 12 units, ring of 46 dummies around an 11 x 10 core;
# C2 in the middle column with the core's 9 dummies above and below it, so C1's
# 100 units (columns 0-4 and 6-10) have their centroid on the array's centre and
# C2 sits half a pitch from it. Every unit sees the same neighbours' edges.
# ----------------------------------------------------------------------------
AP = 10.4           # unit pitch: Metal5 plates 1.08 apart, TopMetal1 plates 2.84
XA = TX["inn"] + 8.0
YA = 8.0


def unit_kind(i, j):
    """i in 0..12 columns, j in 0..11 rows; core (1..11, 1..10)."""
    if i in (0, 12) or j in (0, 11):
        return "D"
    if i == 6:
        return "C2" if j == 5 else "D"
    return "C1"


def cap_array():
    kinds = {(i, j): unit_kind(i, j) for i in range(13) for j in range(12)}
    assert sum(k == "C1" for k in kinds.values()) == 100 and sum(k == "D" for k in kinds.values()) == 55
    for (i, j), k in kinds.items():
        x, y = XA + i * AP, YA + j * AP
        pcell("cmim", {"w": "8.12u", "l": "8.12u"}, x, y)
        # joins to the right and up between units of one net
        for di, dj in ((1, 0), (0, 1)):
            nb = kinds.get((i + di, j + dj))
            if nb is None:
                continue
            same_bot = (k == "D") == (nb == "D")
            same_top = k == nb or (k == "D" and nb == "D")
            # C1 joins: 2 um Metal5 and TopMetal1 straps at opposite ends of the
            # side, so that no top plate wire lies over a bottom plate wire (in over
            # inn would add to C1 alone); dummy joins are whole and carry TopVia1
            dummy = k == "D" and nb == "D"
            b0, b1 = (-0.6, 8.72) if dummy else (0.0, 2.0)
            t0, t1 = (0.28, 7.84) if dummy else (5.84, 7.84)
            if di:
                if same_bot:
                    box("m5", x + 8.72, y + b0, x + AP - 0.6, y + b1)
                if same_top:
                    box("tm1", x + 7.84, y + t0, x + AP + 0.28, y + t1)
                if dummy:
                    via("tv1", x + 8.12 + (AP - 8.12) / 2, y + 4.06)
            else:
                if same_bot:
                    box("m5", x + b0, y + 8.72, x + b1, y + AP - 0.6)
                if same_top:
                    box("tm1", x + t0, y + 7.84, x + t1, y + AP + 0.28)
    # in: a TopMetal2 strap over core row 8 joins both C1 halves, leaves left
    yin = YA + 8 * AP + 4.06
    box("tm2", XA - 12.0, yin - 1.5, XA + 11 * AP + 8.12, yin + 1.5)
    for i in (1, 11):
        via("tv2", XA + i * AP + 4.06, yin)
    top.shapes(LAY["tm2t"]).insert(pya.DText("in", XA - 10.0, yin))
    # fb: C2's top plate up through TopMetal2 down column 6 over dummies, out below
    xf = XA + 6 * AP + 4.06
    yf = YA + 5 * AP + 4.06
    via("tv2", xf, yf)
    ybot = YA - 5.0
    box("tm2", xf - 1.5, ybot - 1.5, xf + 1.5, yf + 1.5)
    box("tm2", TX["fb"] - 1.5, ybot - 1.5, xf + 1.5, ybot + 1.5)
    stack_down(TX["fb"], ybot)
    TY["fb"].append(ybot)
    # inn: core bottom plates down to Metal4 under the left ring, to its trunk
    yi = YA + 3 * AP + 4.06
    via("v4", XA + AP + 2.0, yi)
    box("m4", TX["inn"] - 0.2, yi - 0.6, XA + AP + 2.2, yi + 0.6)
    TY["inn"].append(yi)
    # vss: the dummies' plates through Metal5 from the left ring to the vss trunk
    yv = YA + 1 * AP + 4.06
    box("m5", TX["vss"] - 0.3, yv - 1.0, XA, yv + 1.0)
    via("v4", TX["vss"], yv)
    TY["vss"].append(yv)


def stack_down(x, y):
    """TopMetal2 to Metal4 at one trunk."""
    via("tv2", x, y)
    via("tv1", x, y)
    via("v4", x, y)


cap_array()

# trunks, with the port labels on them
for n, x in TX.items():
    y0, y1 = min(TY[n]), max(TY[n])
    if n in PORTS:
        y1 = max(y1, ytop + 1.0)
    box("m4", x - 0.2, y0 - 0.2, x + 0.2, y1 + 0.2)
    if n in PORTS:
        top.shapes(LAY["m4t"]).insert(pya.DText(n, x, y1))

# ----------------------------------------------------------------------------
# Guard ring of substrate taps around the transistors, on vss; thick-gate
# oxide over the whole transistor area (every device is a 3.3 V one)
# ----------------------------------------------------------------------------
gx1 = XT0 + len(trunk_nets) * PITCH_T + 2.0
tap_ring("ptap1", 0.0, 0.0, gx1, ytop)
box("tgo", 1.5, 1.5, gx1 - 1.5, ytop - 1.5)
# ring to vss: a stack up to Metal4 on the bottom side at the vss trunk
via("v1", TX["vss"], 0.5)
via("v2", TX["vss"], 0.5)
via("v3", TX["vss"], 0.5)
box("m4", TX["vss"] - 0.2, 0.3, TX["vss"] + 0.2, min(TY["vss"]))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print("wrote", OUT, top.dbbox())
