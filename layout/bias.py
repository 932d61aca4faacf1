"""lawsaw_bias (cells/lawsaw_bias.sp): the bias reference with its self-cascode, the filter
capacitors and the enable buffers, drawn with klayout.db on the kit's PCells through layout/common.py.

Floor plan (origin at the lower left, W x H = 62.5 x 57.2 um):
- VSS: Metal3 strap along the bottom (y 0..2); VDD: Metal3 strap along the top (y 55.2..57.2).
- The three 1 pF MIMs (25.8 um square) fill three quarters of a 2 x 2 grid: CBN (VBN-VSS) lower
  left, CREF (VREF-VSS) lower right, CBP (VBP-VDD) upper left. Their bottom plates (left Metal2
  strips) drop onto the VSS strap or rise to the VDD strap; their top plates (right strips) face the
  middle channel or the right edge, next to the devices that drive them.
- The devices fill the upper right quarter: an NMOS row (a subcell, Activ from y 30.6, drains up;
  its ptap and source bars one Metal2 plate fed with VSS by CREF's bottom-plate strip), a channel
  of Metal3 tracks (one per net; Metal2 stubs rise or drop onto them through Via2), and a PMOS row
  (a subcell placed mirrored: drains down into the same channel, sources, NWell tie and the Metal2
  plate up towards VDD). Each row reaches only its own half of the channel; EN, ENAB and ENA, on
  both halves, are joined by Metal4 links at the right. RBN (rppd 1 x 1.7 um) sits at the left end
  of the NMOS row; xsr, the VREF switch, at its right end.
- The self-cascode xmc / xmc1 stands vertically along the right edge (x 58.4..61.0, y 16.4..32.5),
  beside CREF: CREF's top-plate strip (VREF) runs up beside it as its source bar and goes on to both
  VREF tracks (the NMOS half's for xn0 and xsr, the PMOS half's for the port). Its gate strap
  rises in Metal1 to the IBIAS track, xmc1's drain bar in Metal2 to the VBP track; a ptap strip
  along its far side (x 61.4..62.0) runs from the VSS strap up to its end.
- Ports IBIAS VBN VBP EN ENAB ENA VREF: their Metal3 tracks run out to the right edge.

Matching:
- xn0, the reference: four 1 um fingers, separate one-finger parts at one pitch (1.7 um) and one
  orientation, with a shorted dummy finger (gate, drain and source on VSS) at each end.
- xmc and xmc1 (l = 0.5 um): one 18-finger PCell, so every finger has the same pitch and poly
  surroundings; fingers 1..16 are the pair, and fingers 0 and 17 dummies with gate and both strips on
  VREF. All 16 gates share one contacted poly strap (IBIAS) and all sources are on VREF. Each drain
  strip serves two fingers of opposite orientation, so each device has four fingers of each; the
  eight drain strips are interdigitated A B B A A B B A (A = xmc, whose strips join the strap
  through Via1; B = xmc1), so both have their centroid at the middle of the group.
- xp1, the PMOS diode: two 2-finger parts at the ends of a run of four 2-finger parts at one pitch
  (2.2 um) and one orientation; the middle two are dummies, with one-finger dummies beyond, all with
  gate, drain and source on VDD, in one NWell with its tie.

Checks run on this drawing: the kit's KLayout DRC (no violation) and LVS (15 devices and 9 ports
match) through `signoff run signoff/lawsaw_bias.toml` (the whole configuration passes, the settling
row included), and `signoff extract signoff/lawsaw_bias.toml lawsaw_bias` with
tools/merge_fingers.py. Run: `klayout -zz -r layout/bias.py` from the project root writes
build/layout/lawsaw_bias.gds.
"""
import os
import sys

sys.path.insert(0, "layout")
import common as c  # noqa: E402
import klayout.db as db  # noqa: E402

CELL = "lawsaw_bias"
W, H = 62.5, 57.2
MIM = 25.8                  # 1 pF cap_cmim, square
X0, X1 = 1.5, 31.1          # MIM columns (MIM lower-left x): 29.6 apart, TopMetal1 1.76 apart
Y0, Y1 = 2.0, 29.6          # MIM rows: the bottom row's stack Metal3 0.5 above the VSS strap;
                            # 27.6 apart so the TopMetal1 plates stay 1.76 apart
YN = 30.6                   # NMOS row: Activ bottom (tap and source bar below, above the MIM row)
YP = 45.5                   # PMOS row (mirrored subcell): Activ edge facing the channel
TRK = 0.36                  # Metal3 track height; tracks 0.72 apart
# channel tracks (bottom y): the NMOS stubs reach only the lower set, the PMOS stubs the upper set,
# so stubs of the two rows never meet in Metal2
NT = {"IBIAS": 34.10, "VBN": 34.82, "VREF": 35.54, "EN": 36.26, "ENAB": 36.98, "ENA": 37.70}
PT = {"VBP": 38.78, "EN": 39.50, "ENAB": 40.22, "ENA": 40.94, "VREF": 41.66}
LINK = {"EN": 55.16, "ENAB": 55.82, "ENA": 56.48}                 # Metal4 links NT <-> PT
PORTS_N = ("IBIAS", "VBN")                                        # ports on the NMOS set
PORTS_P = ("VBP", "EN", "ENAB", "ENA", "VREF")                    # ports on the PMOS set

# (x, w, ng, gate, drain); gate None = a dummy with gate, drain and source on the rail.
# Pitch 1.7 after a 1-finger part, 2.2 after a 2-finger one (gate riser 0.25 from the last strip).
NROW = [
    (34.4, 1, 1, None, None),           # dummy
    (36.1, 1, 1, "IBIAS", "VREF"),      # xn0: the reference, gate on the IBIAS node, drain at VREF
    (37.8, 1, 1, "IBIAS", "VREF"),      # xn0
    (39.5, 1, 1, "IBIAS", "VREF"),      # xn0
    (41.2, 1, 1, "IBIAS", "VREF"),      # xn0
    (42.9, 1, 1, None, None),           # dummy
    (44.9, 2, 2, "ENAB", "IBIAS"),      # xns0: off switch, beside the reference whose gate it shorts
    (47.2, 2, 1, "EN", "ENAB"),         # xne1: first inverter
    (49.0, 4, 2, "ENAB", "ENA"),        # xne2: second inverter
    (51.2, 0.5, 1, "ENAB", "VREF"),     # xsr: off switch on VREF
]
PROW = [
    (34.4, 1, 1, None, None),           # dummy
    (36.1, 2, 2, "VBP", "VBP"),         # xp1: the PMOS diode
    (38.3, 2, 2, None, None),           # dummy, the same two fingers as xp1's parts
    (40.5, 2, 2, None, None),           # dummy
    (42.7, 2, 2, "VBP", "VBP"),         # xp1
    (44.9, 1, 1, None, None),           # dummy
    (47.2, 2, 2, "ENA", "VBP"),         # xps1: off switch on VBP
    (49.4, 4, 2, "EN", "ENAB"),         # xpe1: first inverter
    (51.6, 8, 4, "ENAB", "ENA"),        # xpe2: second inverter
]

# The self-cascode xmc / xmc1: one PCell of 18 fingers of 1u/0.5u, fingers 1 to 16 the pair and
# fingers 0 and 17 dummies. Sources (VREF) on the odd strips 1..17 and the end strips; the drains on
# the even strips 2..16, each strip two fingers of opposite orientation, in this order:
CASC = "ABBAABBA"           # A = xmc (drain IBIAS), B = xmc1 (drain VBP): centroids both at 3.5
LC, NGC = 0.5, 18           # finger length, fingers (with the two dummies)
PC = 0.38 + LC              # strip pitch
XC, YC = 58.95, 32.5        # the group's origin in the top frame (rotated -90 degrees): its
                            # channel's source edge at x = XC, its Activ's upper end at y = YC


def stub(cell, x1, x2, y1, ty, spans, key):
    """A Metal2 stub from y1 up to the track at ty (frame of cell) and a Via2 onto it."""
    c.rect(cell, "Metal2", x1, y1, x2, ty + TRK)
    c.via(cell, "Metal2", x1, ty, x2, ty + TRK)
    spans.setdefault(key, []).extend([x1, x2])


def row(cell, kind, parts, tracks, spans, side):
    """A row of transistors with Activ bottoms at y = 0 of cell's frame, gates and drains on stubs
    up to tracks[net] (bottom y in this frame), sources on one Metal2 bar below, and a tie (ptap
    for NMOS, ntap for PMOS) under the bar joined to it."""
    right = 0.0
    for x, w, ng, g, d in parts:
        c.mos(cell, kind, w, ng, x, 0.0)
        wf = w / ng
        xd = x + 0.66                                   # first drain strip's centre
        right = max(right, x + 0.30 + 0.51 * ng)        # Activ's right edge
        if g is None:
            # dummy: gate riser down to the tie's Metal1, drain strip down to the source bar
            c.rect(cell, "Metal1", x - 0.66, -1.77, x - 0.30, -0.44)
            c.rect(cell, "Metal2", xd - 0.115, -1.12, xd + 0.115, 0.0)
            continue
        # gate: Via1 on the riser's top end, stub beside the first strip (0.335 clear of it)
        c.via12(cell, x - 0.66, wf - 0.10, x - 0.30, wf + 0.46)
        stub(cell, x - 0.66, x - 0.30, wf - 0.10, tracks[g], spans, (side, g))
        # drain: 0.30 wide above the drain bar, so a Via2 fits; 0.23 from the next gate stub
        stub(cell, xd - 0.15, xd + 0.15, wf + 0.70, tracks[d], spans, (side, d))
    xa, xb = parts[0][0] - 0.9, right                   # the first riser lands on the tie
    if kind == "nmos":
        c.ptap(cell, xa, -1.92, xb, -1.32)
    else:
        c.ntap(cell, xa, -1.92, xb, -1.32)
        wfmax = max(w / ng for _, w, ng, _, _ in parts)
        # one NWell over every PMOS well and the tie
        c.rect(cell, "NWell", xa - 0.24, -2.16, xb + 0.31, wfmax + 0.31)
    c.via12(cell, xa + 0.21, -1.77, xb - 0.21, -1.47)
    c.rect(cell, "Metal2", xa + 0.21, -1.77, xb - 0.21, -0.70)   # tie and source bars: one plate
    return xa, xb


def cascode(ly):
    """The self-cascode group in its own frame (fingers along x, channel from y = 0 to 1): one
    PCell, a poly strap above the channel on every gate of the pair (IBIAS; xmc's drain strips
    join it through Via1, so xmc is the diode), xmc1's drain strips up to a Metal2 bar above the
    strap (VBP), the sources down to y = -0.55 (where the top frame's VREF strip runs), and the two
    end fingers dummies with gate and both strips on VREF (poly brought out below the channel)."""
    cell = ly.create_cell("lawsaw_bias_cascode")
    wf = 1.0
    c.place(cell, c.pcell(ly, "nmos", w=NGC * wf, l=LC, ng=NGC), 0.0, 0.0)
    xs = [0.15 + k * PC for k in range(NGC + 1)]      # strip centres
    gl = [0.34 + i * PC for i in range(NGC)]          # gate left edges
    drains = {2 + 2 * j: net for j, net in enumerate(CASC)}
    for k, xc in enumerate(xs):
        c.rect(cell, "Metal1", xc - 0.115, 0.0, xc + 0.115, wf)
        c.via1_column(cell, xc - 0.115, xc + 0.115, 0.05, wf - 0.05)
        net = drains.get(k)
        if net is None:                               # source (VREF): down to the VREF strip
            c.rect(cell, "Metal2", xc - 0.115, -0.55, xc + 0.115, wf)
        elif net == "A":                              # xmc: up onto the strap, Via1 there
            c.rect(cell, "Metal2", xc - 0.115, 0.0, xc + 0.115, wf + 0.49)
            c.rect(cell, "Via1", xc - 0.095, wf + 0.245, xc + 0.095, wf + 0.435)
        else:                                         # xmc1: past the strap up to the VBP bar
            c.rect(cell, "Metal2", xc - 0.115, 0.0, xc + 0.115, wf + 0.71)
    # the gate strap over fingers 1..16, contacted along its length; its Metal1 runs on to x = -0.2
    # (the IBIAS lead continues from there in the top frame)
    gx1, gx2 = gl[1], gl[NGC - 2] + LC
    ys = wf + 0.18
    c.rect(cell, "GatPoly", gx1, ys, gx2, ys + 0.30)
    n = int((gx2 - gx1 - 0.30) / 0.36) + 1
    c0 = (gx1 + gx2) / 2 - (n * 0.36 - 0.20) / 2
    for i in range(n):
        c.rect(cell, "Cont", c0 + i * 0.36, ys + 0.07, c0 + i * 0.36 + 0.16, ys + 0.23)
    c.rect(cell, "Metal1", -0.2, ys + 0.04, gx2, ys + 0.28)
    # xmc1's drain bar (0.38 wide: under 0.39, so 0.22 from the A strips' ends is enough)
    kb = max(k for k, net in drains.items() if net == "B")
    c.rect(cell, "Metal2", -0.2, wf + 0.71, xs[kb] + 0.115, wf + 1.09)
    # dummies: poly out below the channel, contacted, Metal1 over both their strips (VREF)
    for i in (0, NGC - 1):
        c.rect(cell, "GatPoly", gl[i], -0.55, gl[i] + LC, -0.18)
        xm = gl[i] + LC / 2
        c.rect(cell, "Cont", xm - 0.08, -0.45, xm + 0.08, -0.29)
        c.rect(cell, "Metal1", xs[i] - 0.115, -0.50, xs[i + 1] + 0.115, -0.24)
        for k in (i, i + 1):
            c.rect(cell, "Metal1", xs[k] - 0.115, -0.50, xs[k] + 0.115, 0.0)
    return cell


def mim(top, x, y):
    """A 25.8 um MIM (1 pF) at (x, y), its plates brought down to Metal2 (common.mim)."""
    return c.mim(top, MIM, MIM, x, y)


def draw(ly):
    top = ly.create_cell(CELL)
    spans = {}

    # --- MIMs: two along the VSS strap, the VDD one above the left one ---
    bn_t, bn_b = mim(top, X0, Y0)                       # xcbn: VBN (top plate) - VSS
    rf_t, rf_b = mim(top, X1, Y0)                       # xcref: VREF - VSS
    bp_t, bp_b = mim(top, X0, Y1)                       # xcbp: VBP - VDD
    # bottom plates onto the rails
    c.rect(top, "Metal2", bn_b.left, 0.3, bn_b.right, bn_b.bottom)
    c.via(top, "Metal2", bn_b.left, 0.3, bn_b.right, 1.7)
    c.rect(top, "Metal2", rf_b.left, 0.3, rf_b.right, YN - 0.70)  # also feeds the NMOS tie
    c.via(top, "Metal2", rf_b.left, 0.3, rf_b.right, 1.7)
    c.rect(top, "Metal2", bp_b.left, bp_b.top, bp_b.right, H - 0.2)
    c.via(top, "Metal2", bp_b.left, H - 1.8, bp_b.right, H - 0.2)

    # --- NMOS row (drains up into the channel) ---
    nrow = top.layout().create_cell("lawsaw_bias_nrow")
    xa, xb = row(nrow, "nmos", NROW, {k: v - YN for k, v in NT.items()}, spans, "n")
    c.place(top, nrow, 0, YN)
    # the tie's plate west to CREF's bottom plate strip (VSS from the strap)
    c.rect(top, "Metal2", rf_b.left, YN - 1.77, xa + 0.5, YN - 0.70)

    # RBN at the row's left end: IBIAS head down, VBN head up, each on a stub to its track
    xr = 32.0
    rb, rt = c.res(top, "rppd", 1, 1.7, xr, YN)
    c.via12(top, rb.left, rb.bottom, rb.right, rb.top)
    stub(top, rb.left, rb.left + 0.30, rb.bottom, NT["IBIAS"], spans, ("n", "IBIAS"))
    # (the VBN stub 0.36 wide: at 0.23 from the IBIAS stub, a line over 0.39 would break M2.e)
    c.via12(top, rt.right - 0.36, rt.bottom, rt.right, rt.top)
    stub(top, rt.right - 0.36, rt.right, rt.bottom, NT["VBN"], spans, ("n", "VBN"))

    # --- PMOS row: a subcell mirrored about its Activ edge, so its "up" points down ---
    prow = top.layout().create_cell("lawsaw_bias_prow")
    ptl = {k: YP - v - TRK for k, v in PT.items()}      # the tracks in the subcell's frame
    pspans = {}
    pxa, pxb = row(prow, "pmos", PROW, ptl, pspans, "p")
    spans.update(pspans)
    top.insert(db.DCellInstArray(prow.cell_index(), db.DCplxTrans(1.0, 0, True, 0, YP)))
    # the tie's plate up to the VDD strap, at both ends and the middle
    for x in (pxa + 0.3, (pxa + pxb) / 2 - 0.4, pxb - 1.1):
        c.rect(top, "Metal2", x, YP + 1.0, x + 0.8, H - 0.2)
        c.via(top, "Metal2", x, H - 1.8, x + 0.8, H - 0.2)

    # --- top plates ---
    # CBN (VBN): its strip up into the gap between the MIM rows, Metal3 east, Metal4 up to the track
    c.rect(top, "Metal2", bn_t.left, bn_t.top, bn_t.right, 28.26)
    c.via(top, "Metal2", bn_t.left, 27.90, bn_t.right, 28.26)
    c.rect(top, "Metal3", bn_t.left, 27.90, 31.36, 28.26)
    c.via(top, "Metal3", 31.0, 27.90, 31.36, 28.26)
    c.rect(top, "Metal4", 31.0, 27.90, 31.36, NT["VBN"] + TRK)
    c.via(top, "Metal3", 31.0, NT["VBN"], 31.36, NT["VBN"] + TRK)
    spans[("n", "VBN")].extend([31.0, 31.36])
    # CBP (VBP): its strip faces the channel; the VBP track runs west onto it
    # (in Metal3 over its stack's Metal3 at y 38.17..38.78: a Via2 there would crowd the stack's)
    c.rect(top, "Metal3", bp_t.left, 38.0, bp_t.right, PT["VBP"] + TRK)
    spans[("p", "VBP")].extend([bp_t.left])
    # CREF (VREF): its strip up the right edge of the grid to both VREF tracks (the NMOS set's for
    # xn0 and xsr, the PMOS set's for the port); beside the MIM it is the self-cascode's source bar
    c.rect(top, "Metal2", rf_t.left, rf_t.top, rf_t.right, PT["VREF"] + TRK)
    for net in (("n", "VREF"), ("p", "VREF")):
        ty = NT["VREF"] if net[0] == "n" else PT["VREF"]
        c.via(top, "Metal2", rf_t.left, ty, rf_t.right, ty + TRK)
        spans.setdefault(net, []).extend([rf_t.left, rf_t.right])

    # --- the self-cascode xmc / xmc1 along the right edge, beside CREF ---
    wf = 1.0
    top.insert(db.DCellInstArray(cascode(ly).cell_index(), db.DCplxTrans(1.0, 270, False, XC, YC)))
    # IBIAS: the gate strap's Metal1 on up to the IBIAS track, Via1 and Via2 onto it
    xs1, xs2 = XC + wf + 0.22, XC + wf + 0.46
    c.rect(top, "Metal1", xs1, YC, xs2, NT["IBIAS"] + TRK)
    c.via12(top, xs2 - 0.36, NT["IBIAS"] - 0.2, xs2, NT["IBIAS"] + TRK)   # (M2.d: 0.144 um2)
    c.via(top, "Metal2", xs2 - 0.36, NT["IBIAS"], xs2, NT["IBIAS"] + TRK)
    # VBP: xmc1's drain bar on up to the PMOS set's VBP track
    stub(top, XC + wf + 0.71, XC + wf + 1.09, YC, PT["VBP"], spans, ("p", "VBP"))
    # substrate tie along the group, down to the VSS strap
    xt1, xt2 = 61.4, 62.0
    c.ptap(top, xt1, 0.3, xt2, YC)
    c.via12(top, xt1, 0.35, xt2, 1.7)
    c.via(top, "Metal2", xt1, 0.35, xt2, 1.7)

    # --- Metal4 links between the two sets of tracks ---
    for net, x in LINK.items():
        c.via(top, "Metal3", x, NT[net], x + 0.36, NT[net] + TRK)
        c.via(top, "Metal3", x, PT[net], x + 0.36, PT[net] + TRK)
        c.rect(top, "Metal4", x, NT[net], x + 0.36, PT[net] + TRK)
        spans[("n", net)].append(x + 0.36)
        spans[("p", net)].append(x + 0.36)

    # --- tracks, each from its westmost to its eastmost stub; ports run out to the right edge ---
    for (side, net), xs in spans.items():
        ty = NT[net] if side == "n" else PT[net]
        x2 = W if (side == "n" and net in PORTS_N) or (side == "p" and net in PORTS_P) else max(xs)
        c.rect(top, "Metal3", min(xs), ty, x2, ty + TRK)

    # --- rails and ports ---
    c.pin(top, "Metal3", "VSS", db.DBox(0, 0, W, 2.0))
    c.pin(top, "Metal3", "VDD", db.DBox(0, H - 2.0, W, H))
    for net in PORTS_N:
        c.pin(top, "Metal3", net, db.DBox(W - 1.0, NT[net], W, NT[net] + TRK))
    for net in PORTS_P:
        c.pin(top, "Metal3", net, db.DBox(W - 1.0, PT[net], W, PT[net] + TRK))
    return top


if __name__ == "__main__":
    ly = c.new_layout()
    top = draw(ly)
    c.write(ly, top, "build/layout/lawsaw_bias.gds")
    b = top.dbbox()
    print(f"{CELL}: bbox {b}, W x H = {W} x {H} um, area {W * H:.0f} um2")
