"""lawsaw_driver (cells/lawsaw_driver.sp): the regulated-cascode output stage, drawn on klayout.db.

What it draws: one cell, W x 50 um, in the core's frame: VSS Metal3 strap at y 0..2, the tracks ENA
ENAB VBP VBN VREF at y 2.6..8.0, VDD strap at y 48..50, IN on the left edge and XOUT on the right
edge at y 10..10.6.

How it is laid out:
- Signal stack along the bottom, IN at the left, XOUT at the right, each device one kit PCell wired
  by comb() with a single gate strap and no Metal2 along its channel (one net's strips cross the
  strap in Metal2 from a via pad at their end, the other net's strips run on in Metal1), so the
  two nets of a device face each other only in the PCell's Metal1 strips. M1 is one row of 80
  fingers of 1 um (vertical like the bias block's reference xn0), x 11.3..52.1: sources down in Metal1
  onto a substrate-tie row (VSS bar in Metal2, seven 1.6 um drops to the VSS strap), G1 strap on
  top 0.4 um off the strip ends, drains over it in Metal2 to the D1 bar (Metal2, y 11.25..11.7).
  The cascode M2 (25 fingers of 4 um) sits on the D1 bar at the right end (x 60..73.2), its VG2
  strap below, sources down to the bar, drains up in Metal1 to a short XOUT bar (Metal1, 16 um)
  shared with the PMOS load (31 fingers of 4 um) mirrored above it: drains down to the bar, GP strap
  on top, sources over it to the VDD bar on the NWell tie. XOUT goes down a Metal1 riser right of
  M2 to RL's bottom head (rppd 2 x 8, x 77.5, up to the VDD bar) and the pin. The VDD bar runs left
  to the tail xmt and right to a 3.3 um Metal3 strap that brings VDD down from the top strap. GP
  runs from xcp's stack along the load's strap in Metal1; VG2 comes down a Metal3 line left of M2
  from the band's VG2 line; D1 goes up a Metal2 line at x 28 from the D1 bar to the input pair.
- Left strip: Metal2 verticals take ENAB, ENA, VBP, VREF and VSS from the tracks up past the stack;
  the gate bias (xrf, xrg) sits next to M1's gate contact, fed by VBN straight from its track; the
  ENAB switches of D1 and VG2 sit beside short Metal2 verticals of D1 (from the D1 bar) and VG2.
- A band of Metal3 lines above the stack (VBP, VG2, VREF, ENA) feeds the auxiliary amplifier:
  NMOS mirrors on the left (xna/xno, xnb/xnx, each pair interdigitated A B B A A B B A A B with
  dummies at the ends), PMOS on the right (input pair xmpa/xmpb likewise, the tail xmt, and the mirror
  xpd/xpo as A B B A of 10-finger parts). Each row's two drain nets run on two Metal3 lines; the
  rows are placed so that NA and PD cross between the columns on straight lines.
- MIMs over everything (Metal5/TopMetal1 only): xcc (24 x 24) top left, its bottom plate brought
  down a Metal5 strip to IN and its top plate down a TopMetal1 strip to M1's gate; xcf (18 x 18)
  and xcl (18 x 18) stacked in the middle, their bottom plates joined and taken down to the VSS
  strap in Metal5; xcp (28 x 28) on the right, its bottom plate on the VDD strap. Each top plate
  comes down on via stacks where its net is: F beside the gate bias, GP left of the load's
  strap, VG2 onto the mirror's VG2 line.

Run as a KLayout script it writes build/layout/lawsaw_driver.gds with pin labels. Run on this
drawing, inside lawsaw_core: `signoff run signoff/lawsaw_core.toml --only drc,lvs` (the kit's DRC,
no violation; LVS matches, which compares total widths, not finger counts), `signoff extract
signoff/lawsaw_core.toml lawsaw_core`, and the loop benches on that extraction.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as c  # noqa: E402
import klayout.db as db  # noqa: E402

CELL = "lawsaw_driver"
W = 80.2
H = c.FRAME_H
# xrf as drawn (w, l), the schematic's: 0.5 um is the kit's shortest rhigh body (Rhi.f).
XRF = (0.5, 0.5)
TRACKS = c.FRAME_TRACKS                    # name -> (y1, y2), the core's five Metal3 tracks


def g(v):
    """Snap to the 5 nm grid."""
    return round(v / 0.005) * 0.005


def box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2)


def cuts(cell, cut, x1, y1, x2, y2, m=0.06):
    """Vias (0.19 um) filling [x1, x2] x [y1, y2] less m all round: 0.22 apart, or 0.29 apart in y
    when the array has more than 3 rows and columns (V1.b1, V2.b1)."""
    def count(a, b, p):
        return max(1, int((b - a - 2 * m - 0.19) / p + 1e-6) + 1)
    nx, ny, py = count(x1, x2, 0.41), count(y1, y2, 0.41), 0.41
    if nx > 3 and ny > 3:
        py = 0.48
        ny = count(y1, y2, py)
    x0 = g((x1 + x2) / 2 - ((nx - 1) * 0.41 + 0.19) / 2)
    y0 = g((y1 + y2) / 2 - ((ny - 1) * py + 0.19) / 2)
    for i in range(nx):
        for j in range(ny):
            c.rect(cell, cut, x0 + i * 0.41, y0 + j * py, x0 + i * 0.41 + 0.19, y0 + j * py + 0.19)


def v1(cell, x1, y1, x2, y2):
    """Metal1 and Metal2 over the box, joined by Via1s."""
    c.rect(cell, "Metal1", x1, y1, x2, y2)
    c.rect(cell, "Metal2", x1, y1, x2, y2)
    cuts(cell, "Via1", x1, y1, x2, y2)


def v2(cell, x1, y1, x2, y2):
    """Metal2 and Metal3 over the box, joined by Via2s."""
    c.rect(cell, "Metal2", x1, y1, x2, y2)
    c.rect(cell, "Metal3", x1, y1, x2, y2)
    cuts(cell, "Via2", x1, y1, x2, y2)


def pitch(ng, l, gap=0.25):
    """Distance between the origins of two mos() parts side by side: the right strip's Metal1,
    gap, then the next part's gate riser (0.66 left of its Activ)."""
    return g(0.265 + ng * (0.38 + l) + gap + 0.66)


class Part:
    """A mos() part with what its caller wires to: x (Activ's left), ng, strip centres, strap end."""

    def __init__(self, m, x, y, wf, ng, l, bar):
        self.m, self.x, self.y, self.wf, self.ng, self.l, self.bar = m, x, y, wf, ng, l, bar
        p = 0.38 + l
        self.xs = [x + 0.15 + k * p for k in range(ng + 1)]
        gx1 = x + 0.34
        self.px2 = max(gx1 + (ng - 1) * p + l, gx1 + 0.30)   # right end of the gate straps
        self.top = y + wf + 0.70                              # drain bar y1
        self.bot = y - 0.70 - bar                             # source bar y1

    def drains(self):
        return [xc for k, xc in enumerate(self.xs) if k % 2]


def row(cell, kind, wf, l, ngs, x, y, bar=0.42, gap=0.25):
    """mos() parts of fingers wf x l side by side from x, one per entry of ngs."""
    parts = []
    for ng in ngs:
        m = c.mos(cell, kind, g(wf * ng), ng, x, y, l=l, bar=bar)
        parts.append(Part(m, x, y, wf, ng, l, bar))
        x = g(x + pitch(ng, l, gap))
    return parts


def bridge_gates(cell, parts, top_too=True):
    """Joins the gate straps of parts (one net) in Metal1 along the bottom (and top) strap."""
    a, b = parts[0], parts[-1]
    c.rect(cell, "Metal1", a.x - 0.66, a.y - 0.44, b.px2, a.y - 0.20)
    if top_too:
        c.rect(cell, "Metal1", a.x - 0.66, a.y + a.wf + 0.22, b.px2, a.y + a.wf + 0.46)


def dummy(cell, p):
    """Shorts a dummy part: gate riser, source strip and drain bar on one Metal2 piece."""
    c.rect(cell, "Metal2", p.x - 0.66, p.bot, p.x + 0.265, p.top + p.bar)
    c.rect(cell, "Metal2", p.x - 0.66, p.top, p.xs[1] + 0.115, p.top + p.bar)
    cuts(cell, "Via1", p.x - 0.66, p.y - 0.44, p.x - 0.30, p.y + p.wf + 0.46)
    return box(p.x - 0.66, p.bot, p.x + 0.265, p.top + p.bar)


def drains_to(cell, p, y1, y2):
    """Via2s from each drain bar of p to a Metal3 line at the bar's level (y1..y2)."""
    for xc in p.drains():
        v2(cell, xc - 0.115, max(y1, p.top), xc + 0.115, min(y2, p.top + p.bar))


def drains_up(cell, p, y1, y2):
    """Metal2 stubs from each drain bar of p up to a Metal3 line at y1..y2, with Via2s."""
    for xc in p.drains():
        c.rect(cell, "Metal2", xc - 0.115, p.top, xc + 0.115, y2)
        v2(cell, xc - 0.115, y1, xc + 0.115, y2)


def tm1_stack(cell, x, y, bottom="Metal2"):
    c.stack(cell, "TopMetal1", x, y, bottom_layer=bottom)


def m5_stack(cell, x, y, bottom="Metal2"):
    c.stack(cell, "Metal5", x, y, bottom_layer=bottom)


def comb(cell, kind, wf, ng, x, y, strap, cross, y_open, y_cross, nv=1, l=0.13, gap=0.0):
    """A kit PCell of ng fingers wf x l, Activ's lower left at (x, y), wired for little
    capacitance between its nets: one poly gate strap on the strap side ("top" or "bottom"),
    contacted and covered in Metal1 from x - 0.66; the strips of the net that leaves on the strap
    side (cross: "d" drains, "s" sources) get a Metal1 pad with nv Via1s at that end and a
    0.23 um Metal2 strip over the strap to y_cross; the other strips go on in Metal1 (the
    PCell's 0.16 um) to y_open. No Metal2 runs along the channel. gap > 0 moves the strap that
    much further from the channel (the gates are lengthened in poly to reach it), away from the
    strip ends."""
    c.place(cell, c.pcell(cell.layout(), kind, w=g(wf * ng), l=l, ng=ng), x, y)
    p = 0.38 + l
    xs = [g(x + 0.15 + k * p) for k in range(ng + 1)]
    gx1 = x + 0.34
    px1, px2 = (gx1 if ng > 1 else gx1 - 0.07), max(gx1 + (ng - 1) * p + l, gx1 + 0.30)
    ys = y + wf + 0.18 + gap if strap == "top" else y - 0.48 - gap
    if gap > 0:
        e1, e2 = (y + wf + 0.18, ys) if strap == "top" else (ys + 0.30, y - 0.18)
        for i in range(ng):
            c.rect(cell, "GatPoly", gx1 + i * p, e1, gx1 + i * p + l, e2)
    c.rect(cell, "GatPoly", px1, ys, px2, ys + 0.30)
    n = max(1, int((px2 - px1 - 0.30) / 0.36) + 1)
    c0 = g((px1 + px2) / 2 - (n * 0.36 - 0.20) / 2)
    for i in range(n):
        c.rect(cell, "Cont", c0 + i * 0.36, ys + 0.07, c0 + i * 0.36 + 0.16, ys + 0.23)
    c.rect(cell, "Metal1", x - 0.66, ys + 0.04, px2, ys + 0.28)
    ph = 0.10 + 0.19 * nv + 0.22 * (nv - 1)                  # pad height
    for k, xc in enumerate(xs):
        crossing = (k % 2 == 1) == (cross == "d")
        if crossing:
            if strap == "top":
                y1, y2 = y + wf + 0.01 - ph, y + wf + 0.01
                c.rect(cell, "Metal2", xc - 0.115, y1, xc + 0.115, y_cross)
            else:
                y1, y2 = y - 0.01, y - 0.01 + ph
                c.rect(cell, "Metal2", xc - 0.115, y_cross, xc + 0.115, y2)
            c.rect(cell, "Metal1", xc - 0.115, y1, xc + 0.115, y2)
            for j in range(nv):
                vy = y1 + 0.05 + j * 0.41
                c.rect(cell, "Via1", xc - 0.095, vy, xc + 0.095, vy + 0.19)
        elif strap == "top":
            c.rect(cell, "Metal1", xc - 0.08, y_open, xc + 0.08, y)
        else:
            c.rect(cell, "Metal1", xc - 0.08, y + wf, xc + 0.08, y_open)
    return xs


def draw(ly, labels=True):
    top = ly.create_cell(CELL)
    R = c.rect

    # ------------------------------------------------------------------ frame (pin contract)
    vss = R(top, "Metal3", 0, c.FRAME_VSS[0], W, c.FRAME_VSS[1])
    vdd = R(top, "Metal3", 0, c.FRAME_VDD[0], W, c.FRAME_VDD[1])
    tracks = {n: R(top, "Metal3", 0, y1, W, y2) for n, (y1, y2) in TRACKS.items()}
    pin_in = box(0, c.FRAME_SIGNAL[0], 1.0, c.FRAME_SIGNAL[1])
    pin_out = box(W - 1.0, c.FRAME_SIGNAL[0], W, c.FRAME_SIGNAL[1])
    R(top, "Metal3", pin_in.left, pin_in.bottom, pin_in.right, pin_in.top)
    R(top, "Metal3", pin_out.left, pin_out.bottom, pin_out.right, pin_out.top)

    # ------------------------------------------------------------------ signal stack
    # M1: 80 fingers of 1 um in one row (x 11.3..52.1), channel y 9.45..10.45; gate strap on top (G1, 0.4 um off the strip ends), drains
    # (D1) over it in Metal2 to the D1 bar, sources (VSS) down in Metal1 onto the substrate tie.
    X1, Y1 = 11.3, 9.45
    comb(top, "nmos", 1.0, 80, X1, Y1, "top", "d", 8.6, 11.7, gap=0.2)
    c.ptap(top, 10.9, 8.2, 68.2, 8.95)
    R(top, "Metal2", 10.9, 8.3, 68.2, 8.9)                   # VSS bar on the tie, eight drops
    c.via1_row(top, 11.1, 68.0, 8.5, 8.7)
    for k in range(7):
        x = g(12.0 + 8.2 * k)
        R(top, "Metal2", x, 0.2, x + 1.6, 8.6)
        cuts(top, "Via2", x, 0.2, x + 1.6, 1.8)
    # G1: the strap goes on left in Metal1 to the gate contact (x 8.47..9.17)
    R(top, "Metal1", 8.47, Y1 + 1.42, X1, Y1 + 1.66)
    R(top, "Metal1", 8.47, 10.3, 9.17, 11.11)
    # D1 bar (Metal2, y 11.25..11.7) under M1's drain strips and M2's source strips
    R(top, "Metal2", 9.6, 11.25, 73.3, 11.7)

    # M2 (cascode): 25 fingers of 4 um, channel y 11.85..15.85, gate strap below (VG2), sources
    # (D1) down over it in Metal2 to the D1 bar, drains (XOUT) up in Metal1 to the XOUT bar.
    XM2, Y2 = 60.0, 11.85
    comb(top, "nmos", 4.0, 25, XM2, Y2, "bottom", "s", 16.3, 11.25, nv=2)
    R(top, "Metal1", XM2 - 0.66, Y2 - 0.44, XM2 - 0.30, 13.5)         # VG2 riser, up to Metal3
    v1(top, XM2 - 0.66, 12.9, XM2 - 0.26, 13.5)
    v2(top, XM2 - 0.66, 12.9, XM2 - 0.26, 13.5)
    R(top, "Metal3", XM2 - 0.66, 12.9, XM2 - 0.26, 23.4)
    # XOUT bar (Metal1, y 16.05..16.3) between M2 and the load; XOUT goes down a Metal1 riser
    # right of M2 to RL's bottom head and the pin.
    R(top, "Metal1", 60.55, 16.05, 76.04, 16.3)
    R(top, "Metal1", 74.0, 10.87, 74.4, 16.3)

    # PMOS load: 31 fingers of 4 um, channel y 16.5..20.5, gate strap on top (GP), sources (VDD)
    # up over it in Metal2 to the VDD bar, drains (XOUT) down in Metal1 to the XOUT bar.
    XPL, YP = 60.0, 16.5
    comb(top, "pmos", 4.0, 31, XPL, YP, "top", "s", 16.05, 21.8, nv=2)
    # GP from xcp's stack at (47.82, 21.4) along the strap's Metal1
    xg = 47.82
    R(top, "Metal1", xg - 0.22, 20.65, xg + 0.22, 21.05)
    R(top, "Metal1", xg, YP + 4.22, XPL, YP + 4.46)
    R(top, "Metal2", xg - 0.2, 20.65, xg + 0.2, 21.4)
    cuts(top, "Via1", xg - 0.2, 20.65, xg + 0.2, 21.05, m=0.02)
    # VDD bar over the NWell tie, out left to the tail xmt and right to the VDD strap
    R(top, "Metal2", 49.0, 21.25, 79.9, 21.8)
    c.ntap(top, 60.1, 21.25, 76.0, 21.8)
    c.via1_row(top, 60.3, 75.8, 21.4, 21.65)
    R(top, "NWell", XPL - 0.31, YP - 0.31, 76.42, 22.04)
    R(top, "Metal3", 76.6, 21.25, 79.9, 48.0)                 # VDD strap down the right end
    cuts(top, "Via2", 76.8, 21.25, 79.4, 21.8)
    # RL (rppd 2 x 8) from XOUT up to the VDD bar; XOUT to the pin at its bottom head
    rlb, rlt = c.res(top, "rppd", 2.0, 8.0, 77.5, 11.3)
    R(top, "Metal1", 74.0, rlb.bottom, rlb.right, rlb.top)
    v1(top, rlb.left, rlb.bottom, rlb.right, rlb.top)
    R(top, "Metal2", 77.6, 10.0, 78.6, rlb.top)
    v2(top, 77.6, 10.0, 78.6, 10.6)
    R(top, "Metal3", 77.6, 10.0, W, 10.6)
    v1(top, rlt.left, rlt.bottom, rlt.right, rlt.top)
    R(top, "Metal2", rlt.left, rlt.bottom, rlt.right, 21.8)

    # ------------------------------------------------------------------ left strip
    # Metal2 verticals from the tracks up past the stack (left to right): ENAB, ENA, VBP, VREF, VSS.
    ys = {n: y1 for n, (y1, _) in TRACKS.items()}
    for n, x1, x2, ytop in (("ENAB", 0.4, 0.7, 35.5), ("ENA", 0.95, 1.25, 24.5),
                            ("VBP", 1.5, 1.8, 22.3), ("VREF", 2.05, 2.35, 23.95)):
        R(top, "Metal2", x1, ys[n], x2, ytop)
        v2(top, x1, ys[n], x2, ys[n] + 0.6)
    R(top, "Metal2", 2.6, 0.2, 3.4, 32.1)                     # VSS, to the NMOS rows of the aux amp
    cuts(top, "Via2", 2.6, 0.2, 3.4, 1.8)

    # gate bias: VBN -> xrf -> F -> xrg -> G1, next to M1's gate contact at x 8.47..9.17
    xb, xf = c.res(top, "rhigh", XRF[0], XRF[1], g(7.15 - XRF[0] / 2), 7.7)   # xrf, body from y 7.7
    gb, gt = c.res(top, "rhigh", 0.5, 0.6, 6.9, 10.0)          # xrg, body y 10.0..10.6
    R(top, "Metal2", 6.95, 6.2, 7.35, xb.top)                 # VBN straight up from its track
    v2(top, 6.95, 6.2, 7.35, 6.8)
    v1(top, xb.left, xb.bottom, xb.right, xb.top)
    R(top, "Metal1", xf.left, xf.bottom, gb.right, gb.top)    # F: xrf top head to xrg bottom head
    R(top, "Metal1", gt.left, gt.bottom, 8.5, gt.top)         # G1: xrg top head to the gate contact
    # F goes left in Metal1, up a Metal2 vertical (x 4.0..4.4) and right in Metal3 to xcf's stack
    R(top, "Metal1", 4.0, 9.2, xf.right, 9.6)
    v1(top, 4.0, 9.2, 4.4, 9.6)
    R(top, "Metal2", 4.0, 9.2, 4.4, 21.7)
    v2(top, 4.0, 21.1, 4.4, 21.7)
    R(top, "Metal3", 4.0, 21.1, 12.47, 21.7)

    # G1 contact: xcc's top plate comes down a TopMetal1 strip onto a stack here
    tm1_stack(top, 8.82, 10.6)
    cuts(top, "Via1", 8.47, 10.3, 9.17, 10.9)

    # D1 and VG2 verticals of the left channel, up to their band lines
    R(top, "Metal2", 9.6, 11.25, 10.0, 15.62)
    R(top, "Metal2", 10.4, 12.36, 10.8, 23.4)

    # enable switches of VG2 (xs1) and D1 (xs2) beside those verticals, on a substrate tie
    sw = row(top, "nmos", 0.5, 0.13, [1, 1], 6.2, 14.0)
    bridge_gates(top, sw)
    R(top, "Metal1", 0.4, 14.1, sw[0].x - 0.30, 14.4)         # ENAB in Metal1 under the verticals
    v1(top, 0.4, 14.1, 0.7, 14.4)
    R(top, "Metal2", sw[0].xs[0] - 0.115, 12.3, sw[1].xs[0] + 0.115, 13.3)   # sources
    c.ptap(top, 5.4, 11.9, 8.4, 12.6)
    R(top, "Metal1", 2.6, 12.3, sw[1].xs[0] + 0.115, 12.7)    # VSS in Metal1
    cuts(top, "Via1", 2.6, 12.3, 3.4, 12.7)
    cuts(top, "Via1", sw[0].xs[0] - 0.115, 12.3, sw[1].xs[0] + 0.115, 12.7)
    d = sw[1].xs[1]
    R(top, "Metal2", d - 0.115, sw[1].top, 9.6, sw[1].top + 0.42)             # xs2 drain to D1
    d = sw[0].xs[1]
    v2(top, d - 0.115, sw[0].top + 0.06, d + 0.115, sw[0].top + 0.36)        # xs1 drain to VG2
    R(top, "Metal3", d - 0.115, sw[0].top + 0.06, 10.8, sw[0].top + 0.36)
    v2(top, 10.4, sw[0].top + 0.06, 10.8, sw[0].top + 0.36)

    # ------------------------------------------------------------------ band of Metal3 lines
    LINES = {"VBP": 22.0, "VG2": 23.1, "VREF": 23.65, "ENA": 24.2}
    def line(n, x1, x2):
        return R(top, "Metal3", x1, LINES[n], x2, LINES[n] + 0.3)
    def drop(n, x1, x2):
        v2(top, x1, LINES[n], x2, LINES[n] + 0.3)
    line("VBP", 1.5, 46.18); drop("VBP", 1.5, 1.8)
    line("VG2", 10.4, XM2 - 0.26); drop("VG2", 10.4, 10.8); drop("VG2", 25.3, 25.7); drop("VG2", 27.1, 27.5)
    line("VREF", 2.05, 29.3); drop("VREF", 2.05, 2.35); drop("VREF", 28.9, 29.3)
    line("ENA", 0.95, 30.16); drop("ENA", 0.95, 1.25); drop("ENA", 29.8, 30.16)

    # PMOS gate filter xrp (VBP -> GP) beside xcp's GP stack
    pb, pt = c.res(top, "rhigh", 0.5, 1.2, 45.7, 21.3)
    v1(top, pb.left, pb.bottom, pb.right, pb.top)
    R(top, "Metal2", pb.left, pb.bottom, xg + 0.35, pb.top + 0.05)
    v1(top, pt.left, pt.bottom, pt.right, pt.top)
    R(top, "Metal2", pt.left, LINES["VBP"], pt.right, pt.top)
    v2(top, pt.left, LINES["VBP"], pt.right, LINES["VBP"] + 0.3)

    # ------------------------------------------------------------------ auxiliary amplifier
    # Each pair: parts of 1 and 2 fingers in the order D A B B A A B B A A B D (A 1+2+2, B 2+2+1
    # fingers: centroids 4.4 and 4.6 of 10 positions), D dummies shorted to the rail.
    PAIR = [1, 1, 2, 2, 2, 2, 1, 1]
    A_IX, B_IX = (1, 3, 5), (2, 4, 6)
    YE, YB = 26.7, 26.7                       # lower rows: xna/xno and the input pair
    YF, YA = 32.8, 32.8                       # upper rows: xnb/xnx and xpd/xpo
    LO_E, HI_E = (29.4, 29.82), (30.2, 30.5)  # Metal3 lines of the lower rows (drain bar, above)
    LO_F, HI_F = (35.5, 35.92), (36.3, 36.6)  # and of the upper rows

    def nmos_pair(y, lo, hi, diode_hi):
        """NMOS mirror pair at row y on a substrate tie, common gate, sources to the VSS vertical;
        A drains on the low line, B drains on the high line; the diode's gate to its line."""
        ps = row(top, "nmos", 2.0, 0.5, PAIR, 6.0, y)
        bridge_gates(top, [ps[i] for i in range(1, 7)])
        for i in (0, 7):
            dummy(top, ps[i])
        R(top, "Metal2", 2.6, ps[0].bot, ps[7].xs[0] + 0.115, ps[0].bot + 0.42)
        c.ptap(top, 4.3, y - 1.5, 25.0, y - 0.75)
        c.via1_row(top, 4.5, 24.0, y - 1.07, y - 0.88)
        for i in A_IX:
            drains_to(top, ps[i], *lo)
        for i in B_IX:
            drains_up(top, ps[i], *hi)
        dp = ps[2] if diode_hi else ps[1]
        ytop = hi[1] if diode_hi else lo[1]
        c.rect(top, "Metal2", dp.x - 0.66, y - 0.44, dp.x - 0.30, ytop)
        cuts(top, "Via1", dp.x - 0.66, y - 0.44, dp.x - 0.30, y + 2.46)
        v2(top, dp.x - 0.66, (hi if diode_hi else lo)[0], dp.x - 0.30, ytop)
        return ps

    def switch(y, lo_y1, yhop, ybar):
        """ENAB switch (0.5/0.13) left of a row: drain bar on the line at lo_y1, source down to the
        row's source bar, gate from the ENAB vertical in Metal1."""
        p = row(top, "nmos", 0.5, 0.13, [1], 4.3, y)[0]
        R(top, "Metal2", p.xs[0] - 0.115, ybar, p.xs[0] + 0.115, y + 0.5)
        v2(top, p.xs[1] - 0.115, lo_y1, p.xs[1] + 0.115, lo_y1 + 0.3)
        R(top, "Metal1", 0.4, yhop, p.x - 0.30, yhop + 0.3)
        v1(top, 0.4, yhop, 0.7, yhop + 0.3)
        return p

    # xna (A, diode) / xno (B -> VG2)
    e = nmos_pair(YE, LO_E, HI_E, False)
    s3 = switch(28.2, LO_E[0], 28.3, YE - 1.12)                           # xs3 on NA
    # xnx (A -> PD) / xnb (B, diode on NB)
    f = nmos_pair(YF, LO_F, HI_F, True)
    s4 = switch(35.1, HI_F[0], 35.2, YF - 1.12)                           # xs4 on NB

    # input pair xmpa (A: gate VREF, drain NA) / xmpb (B: gate D1, drain NB), sources on T
    b = row(top, "pmos", 2.0, 0.26, PAIR, 31.1, YB)
    for i in (0, 7):
        dummy(top, b[i])
        R(top, "Metal2", b[i].x - 0.66, b[i].top, b[i].x + 0.265, 32.1)   # dummies to VDD (row a)
    R(top, "Metal1", 28.9, YB - 1.05, b[5].x - 0.30, YB - 0.81)         # VREF bus below
    R(top, "Metal1", 28.0, YB + 2.81, b[6].x - 0.30, YB + 3.05)         # D1 bus above
    for i in A_IX:
        R(top, "Metal1", b[i].x - 0.66, YB - 1.05, b[i].x - 0.30, YB - 0.44)
        drains_to(top, b[i], *LO_E)
    for i in B_IX:
        R(top, "Metal1", b[i].x - 0.66, YB + 2.46, b[i].x - 0.30, YB + 3.05)
        drains_up(top, b[i], *HI_E)
    R(top, "Metal2", 28.9, LINES["VREF"], 29.3, YB - 0.81)
    v1(top, 28.9, YB - 1.05, 29.3, YB - 0.81)
    R(top, "Metal2", 28.0, 11.25, 28.4, YB + 3.05)
    v1(top, 28.0, YB + 2.81, 28.4, YB + 3.05)
    tb = R(top, "Metal2", b[1].xs[0] - 0.115, b[1].bot, b[6].xs[0] + 0.115, b[1].bot + 0.42)
    # tail xmt (8/0.13): gate GP from xcp's stack, source VDD down to the VDD bus, drain T
    mt = row(top, "pmos", 1.0, 0.13, [8], 48.28, YB)[0]
    R(top, "Metal2", mt.x - 0.66, 21.4, mt.x - 0.30, YB + 1.46)
    cuts(top, "Via1", mt.x - 0.66, YB - 0.44, mt.x - 0.30, YB + 1.46)
    R(top, "Metal2", 49.0, 21.25, 52.0, mt.bot + 0.42)
    R(top, "Metal2", mt.xs[-2] - 0.115, mt.top, 53.3, mt.top + 0.42)
    R(top, "Metal2", 52.9, tb.bottom, 53.3, mt.top + 0.42)
    R(top, "Metal3", tb.left, tb.bottom, 53.3, tb.top)                  # T line
    cuts(top, "Via2", tb.left, tb.bottom, tb.right, tb.top)
    cuts(top, "Via2", 52.9, tb.bottom, 53.3, tb.top)

    # PMOS mirror xpd (A, diode on PD) / xpo (B -> VG2): A B B A of 10-finger parts, on an NWell tie
    a = row(top, "pmos", 2.0, 0.5, [1, 10, 10, 10, 10, 1], 33.0, YA)
    bridge_gates(top, a[1:5])
    for i in (0, 5):
        dummy(top, a[i])
    for i in (1, 4):
        drains_to(top, a[i], *LO_F)
    for i in (2, 3):
        drains_up(top, a[i], *HI_F)
    dp = a[1]
    R(top, "Metal2", dp.x - 0.66, YA - 0.44, dp.x - 0.30, LO_F[1])
    cuts(top, "Via1", dp.x - 0.66, YA - 0.44, dp.x - 0.30, YA + 2.46)
    v2(top, dp.x - 0.66, LO_F[0], dp.x - 0.30, LO_F[1])
    R(top, "Metal2", 30.495, a[0].bot, 77.6, a[0].bot + 0.42)          # VDD bar, to the VDD strap
    cuts(top, "Via2", 76.7, a[0].bot, 77.5, a[0].bot + 0.42)
    c.ntap(top, 31.2, 31.2, 76.0, 31.95)
    c.via1_row(top, 31.4, 75.8, 31.71, 31.90)
    # xs5 (PMOS 0.5/0.13, gate ENA) pulls PD to VDD, left of the mirror
    s5 = row(top, "pmos", 0.5, 0.13, [1], 30.46, 34.3)[0]
    R(top, "Metal2", s5.xs[0] - 0.115, a[0].bot, s5.xs[0] + 0.115, s5.y)
    v2(top, s5.xs[1] - 0.115, LO_F[0], s5.xs[1] + 0.115, LO_F[1])
    R(top, "Metal2", s5.x - 0.66, LINES["ENA"], s5.x - 0.30, s5.y + 0.96)
    cuts(top, "Via1", s5.x - 0.66, s5.y - 0.44, s5.x - 0.30, s5.y + 0.96)
    R(top, "NWell", 30.1, 26.39, a[5].xs[-1] + 0.46, 35.11)

    # lines between the columns: NA straight (low lines of the lower rows), PD straight (low lines
    # of the upper rows); NB jogs up at x 26.2..26.6, VG2 drops to its band line at x 25.3 and 27.1.
    R(top, "Metal3", s3.xs[1] - 0.115, LO_E[0], b[5].drains()[-1] + 0.115, LO_E[1])
    R(top, "Metal3", f[1].drains()[0] - 0.115, LO_F[0], a[4].drains()[-1] + 0.115, LO_F[1])
    R(top, "Metal3", s5.xs[1] - 0.115, LO_F[0], f[1].drains()[0], LO_F[1])
    R(top, "Metal3", e[2].drains()[0] - 0.115, HI_E[0], 25.7, HI_E[1])          # VG2 of xno
    R(top, "Metal2", 25.3, LINES["VG2"], 25.7, HI_E[1])
    v2(top, 25.3, HI_E[0], 25.7, HI_E[1])
    R(top, "Metal3", 26.2, HI_E[0], b[6].drains()[-1] + 0.115, HI_E[1])         # NB of xmpb
    R(top, "Metal2", 26.2, HI_E[0], 26.6, HI_F[1])
    v2(top, 26.2, HI_E[0], 26.6, HI_E[1])
    v2(top, 26.2, HI_F[0], 26.6, HI_F[1])
    R(top, "Metal3", s4.xs[1] - 0.115, HI_F[0], 26.6, HI_F[1])              # NB of xnb, xs4
    R(top, "Metal3", 27.1, HI_F[0], a[3].drains()[-1] + 0.115, HI_F[1])         # VG2 of xpo
    R(top, "Metal2", 27.1, LINES["VG2"], 27.5, HI_F[1])
    v2(top, 27.1, HI_F[0], 27.5, HI_F[1])

    # ------------------------------------------------------------------ MIMs
    def mim(w, x, y):
        c.place(top, c.pcell(ly, "cmim", w=w, l=w), x, y)
    # xcc 24 x 24: bottom plate (IN) down a Metal5 strip to the IN pin, top plate (G1) down a
    # TopMetal1 strip to the gate contact
    mim(24, 1.65, 24.05)                    # its plate 0.65 um from xcf's and xcl's (M5.f: 0.6)
    R(top, "Metal5", 0.65, 9.995, 1.5, 24.0)
    m5_stack(top, 1.0, 10.3, "Metal3")
    R(top, "TopMetal1", 8.0, 9.78, 9.64, 24.6)
    # xcf (F) and xcl (VG2), 18 x 18, one above the other; bottom plates joined and taken down to
    # the VSS strap in Metal5
    mim(18, 27.5, 10.6)
    mim(18, 27.5, 30.05)
    R(top, "Metal5", 26.9, 29.0, 46.1, 29.6)
    R(top, "Metal5", 28.0, 0.6, 45.0, 10.3)
    for k in range(9):
        m5_stack(top, 28.6 + 2.0 * k, 1.0, "Metal3")
    R(top, "TopMetal1", 11.3, 20.58, 28.0, 22.22)                          # F
    tm1_stack(top, 12.12, 21.4)
    R(top, "TopMetal1", 45.0, 35.63, 47.64, 37.27)                         # VG2
    tm1_stack(top, 46.82, 36.45, "Metal3")
    # xcp 28 x 28: bottom plate on the VDD strap, top plate (GP) down at the load's gate gap
    mim(28, 49.24, 20.05)
    R(top, "Metal5", 49.24, 48.6, 77.24, 49.35)
    for k in range(11):
        m5_stack(top, 50.0 + 2.5 * k, 49.0, "Metal3")
    R(top, "TopMetal1", 47.0, 20.58, 49.74, 22.22)
    tm1_stack(top, xg, 21.4)

    # ------------------------------------------------------------------ labels
    if labels:
        c.pin(top, "Metal3", "VSS", vss)
        c.pin(top, "Metal3", "VDD", vdd)
        for n, b in tracks.items():
            c.pin(top, "Metal3", n, b)
        c.pin(top, "Metal3", "IN", pin_in)
        c.pin(top, "Metal3", "XOUT", pin_out)
    return top


if __name__ == "__main__":
    ly = c.new_layout()
    top = draw(ly, labels=True)
    c.write(ly, top, "build/layout/lawsaw_driver.gds")
