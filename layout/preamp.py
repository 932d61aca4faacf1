"""lawsaw_preamp: XIN's hold resistor and three split-gate self-biased inverters
(cells/lawsaw_preamp.sp), drawn in the core's frame, compact for low wiring capacitance on the
signal nodes (XIN, o1, o2, OUT and the gates gn*, gp*). 92.5 x 50 um.

Frame (the core's pin contract): H = 50 um, VSS Metal3 strap along the bottom, the five Metal3
tracks (ENA ENAB VBP VBN VREF) above it, VDD Metal3 strap along the top; XIN at the left edge
and OUT at the right edge, both Metal3 at y 10..10.6.

Left edge: RHOLD (rhigh 0.5 x 100 um) as four 25 um segments in series, standing vertically
(LVS adds series segments back to one length), XIN on the first segment's foot, VSS on the last.

Then the three inverters left to right, each a column drawn by `inverter()` with one plan:
  MIMs     CN (to the NMOS gate) low, CP (to the PMOS gate) 3.5 um above it (the two gate
           plates 2.3 um apart), one column; their top plates (the input) are joined in
           TopMetal1 by a 1.64 um bridge over the gap, and the input comes down to Metal1 at one
           via stack at the column's left edge, level with the previous stage's drain bar (the
           first column: XIN's stack on the signal band); no Metal2 strip runs along the plates
  devices  NMOS and PMOS in the middle of the column, right of the MIMs (the NMOS 1.1 um under
           CN's top, at most NMOS_Y_MAX so all of its Activ is within LU.b): the NMOS drains up, the
           PMOS drains down, onto one shared Metal1 drain bar that runs right to the next
           column's input stack (the last column: OUT's Metal2 line); Metal1 only inside the
           devices, one 0.2 um gate strap on the source side, contacted at the end next to its
           MIM's bottom-plate via stack (Metal1 to Metal5 on the plate's extension); the tiny
           pull-up beside the PMOS on the same drain bar, the ntap row over the PMOS sources
  dividers four rppd lying horizontally, same width, same orientation, pitch 2 um, each pair
           side by side with its gate-node heads together at the left, joined to its MIM's
           bottom plate by one via stack right above them: RUP, RFN under the NMOS (under CN),
           RFP, RDN over the PMOS (under CP); RFN's and RFP's right heads (the output) on one
           short Metal1 line through the drain bar's end
  footer   on the VSS strap under the tracks (its ptap keeps the NMOS within LU.b), gate on
           ENA; its drain bar (node s) runs in Metal2 up to the NMOS source bar; Metal4 lines
           carry s up to RDN, VDD from the ntap down to RUP, ENA up to the pull-up
Checked inside lawsaw_core: `signoff run signoff/lawsaw_core.toml --only drc,lvs` (DRC and LVS
clean), the kit's KLayout deck in full without density (run_drc.py, no violation), and the core's
C-only extraction (`make extracted`), its Cw elements summed per net, wiring fF: XIN 6.7, o1 13.0,
o2 14.7, gn1 7.2, gp1 7.3, gn2 8.7, gp2 8.3, gn3 9.6, gp3 9.2 (OUT, pre_out in the core, 14.0 with
the gain block's input).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as c  # noqa: E402

H = c.FRAME_H
TRACKS = c.FRAME_TRACKS
SIG = c.FRAME_SIGNAL
AB = 1.6            # footer Activ bottom: its source bar (AB-1.12..AB-0.70) lies on the VSS strap
PTAP_TOP = AB - 0.6  # the footer's ptap (AB-1.2..AB-0.6) under the strap: LU.b's tie for the column
RH_X = 0.7          # RHOLD's first segment (its implant 0.5 um inside the left edge)
RH_Y = 10.9         # RHOLD's bodies start: their feet just above the signal band
CNB = 8.7           # CN's lower edge in every column: its plate clear of the VREF track
GAP = 3.5           # CN to CP: the two gate plates 2.3 um apart (their edge coupling)

# inverter k: (MIM side, NMOS w = ng, PMOS w, ng, footer w = ng)
INV = [(11.55, 12, 19.2, 16, 36), (13.33, 16, 25.6, 16, 48), (13.33, 20, 32.0, 20, 60)]
# each inverter's MIM width (x); INV holds its height: inverter 3's 300 fF MIMs are 15 x 13.33 um,
# not square, so that CN's top stays low enough for the column's NMOS under it to lie within 20 um
# of the footer's substrate tie (LU.b) with the PMOS's gate extension clear of CN's plate
MIM_W = [11.55, 13.33, 15.0]
# the NMOS's highest origin: its 1 um fingers' (INV: w = ng) Activ top 0.3 um under 20 um (LU.b)
# above the footer's ptap
NMOS_Y_MAX = PTAP_TOP + 20.0 - 1.0 - 0.3
RF, RU = 22.8, 18.5  # RFN/RFP and RUP/RDN lengths (1 um wide)


def fet(cell, kind, w, ng, x, y, up, pad_right=False):
    """Kit PCell with Metal1-only wiring, Activ's lower-left at (x, y). up: drains go up to a
    bar above the channel, sources down across the one gate strap (below) to a bar; else the
    mirror image. The strap is contacted only at its left (or right) end.
    Returns (gate pad, drain bar, source bar, Activ width)."""
    cell.insert(c.db.DCellInstArray(c.pcell(cell.layout(), kind, w=w, l=0.13, ng=ng).cell_index(),
                                    c.db.DTrans(c.db.DVector(x, y))))
    wf = w / ng
    wa = ng * 0.51 + 0.3
    xs = [x + 0.15 + k * 0.51 for k in range(ng + 1)]
    if up:
        s1, s2 = y - 0.48, y - 0.18                       # gate strap
        sb = (y - 0.98, y - 0.68)                          # source bar
        db_ = (y + wf + 0.2, y + wf + 0.5)                 # drain bar
        for k, xc in enumerate(xs):
            if k % 2:
                c.rect(cell, "Metal1", xc - 0.08, y + wf - 0.05, xc + 0.08, db_[0])
            else:
                c.rect(cell, "Metal1", xc - 0.08, sb[1], xc + 0.08, y + 0.05)
    else:
        s1, s2 = y + wf + 0.18, y + wf + 0.48
        sb = (y + wf + 0.68, y + wf + 0.98)
        db_ = (y - 0.5, y - 0.2)
        for k, xc in enumerate(xs):
            if k % 2:
                c.rect(cell, "Metal1", xc - 0.08, db_[1], xc + 0.08, y + 0.05)
            else:
                c.rect(cell, "Metal1", xc - 0.08, y + wf - 0.05, xc + 0.08, sb[0])
    gx1, gx2 = x + 0.34, x + 0.34 + (ng - 1) * 0.51 + 0.13
    t1, t2 = (s2 - 0.2, s2) if up else (s1, s1 + 0.2)     # the strap 0.2 tall, 0.3 at the pad
    if pad_right:
        px1, px2 = x + wa + 0.28, x + wa + 0.6
        c.rect(cell, "GatPoly", gx1, t1, px2, t2)
        c.rect(cell, "GatPoly", gx2 - 0.13, s1, px2, s2)
    else:
        px1, px2 = x - 0.6, x - 0.28
        c.rect(cell, "GatPoly", px1, t1, gx2, t2)
        c.rect(cell, "GatPoly", px1, s1, gx1 + 0.13, s2)
    c.rect(cell, "Cont", px1 + 0.08, s1 + 0.07, px1 + 0.24, s1 + 0.23)
    pad = c.rect(cell, "Metal1", px1, s1, px2, s2)
    drain = c.rect(cell, "Metal1", xs[1] - 0.08, db_[0], xs[-1 if ng % 2 else -2] + 0.08, db_[1])
    source = c.rect(cell, "Metal1", xs[0] - 0.08, sb[0], xs[-1 if ng % 2 == 0 else -2] + 0.08,
                    sb[1])
    return pad, drain, source, wa


def hres(cell, l, x, y):
    """rppd 1 um wide lying horizontally, body x..x+l, y..y+1. Returns (left, right) heads."""
    c.place(cell, c.pcell(cell.layout(), "rppd", w=1, l=l, b=0), x + l, y, rot=90)
    return (c.db.DBox(x - 0.43, y + 0.02, x - 0.13, y + 0.98),
            c.db.DBox(x + l + 0.13, y + 0.02, x + l + 0.43, y + 0.98))


def geometry(X0):
    """Column origins and the figures the neighbours need: MIM edges, NMOS y, next origin."""
    cols = []
    X = X0
    for k, (cw, nn, pw, png, sw) in enumerate(INV):
        g = dict(X=X, cw=cw, xm=X + 2.3, cnt=CNB + cw, cpb=CNB + cw + GAP,
                 cpt=CNB + 2 * cw + GAP)
        g["xn"] = g["xm"] + MIM_W[k] + 1.9
        # the NMOS 1.1 um under CN's top, at most NMOS_Y_MAX; there (inverters 2, 3) the PMOS's
        # gate extension still clears CN's plate by 0.39 um in Metal5
        g["yn"] = round(min(g["cnt"] - 1.1, NMOS_Y_MAX), 3)
        g["xu"] = g["xn"] + png * 0.51 + 0.3 + 0.7
        if k < 2:
            g["Xn"] = round(g["xu"] + 1.55, 2)
            g["xout"] = g["Xn"] + 0.85
        else:
            g["xout"] = round(g["xu"] + 2.85, 2)
            g["Xn"] = g["xout"] - 0.85
        cols.append(g)
        X = g["Xn"]
    return cols


def in_stack(cell, g, y):
    """The input's via stack Metal1..TopMetal1 at the column's left edge, height y, with a
    TopMetal1 tab onto the MIM plates."""
    x = g["X"] + 0.85
    c.stack(cell, "TopMetal1", x, y, bottom_layer="Metal1")
    # the tab meets the plate over at least 1.7 um (TM1.a across the joint)
    c.rect(cell, "TopMetal1", g["X"] + 0.03, min(y - 0.82, g["cpt"] - 1.68), g["xm"] - 0.02,
           max(y + 0.82, CNB + 1.68))


def inverter(cell, k, cols):
    g = cols[k]
    cw, nn, pw, png, sw = INV[k]
    cx = MIM_W[k]
    X, xm, xn, yn, xu = g["X"], g["xm"], g["xn"], g["yn"], g["xu"]
    wfp = pw / png
    xo = g["xout"]                               # the output's column: next input stacks / OUT
    # --- coupling MIMs: CN low, CP above; top plates joined over the gap in TopMetal1 ---
    for yb in (CNB, g["cpb"]):
        c.place(cell, c.pcell(cell.layout(), "cmim", w=cx, l=cw), xm, yb)
        c.rect(cell, "TopMetal1", xm - 0.02, yb - 0.02, xm + cx + 0.02, yb + cw + 0.02)
    c.rect(cell, "TopMetal1", xm - 0.02, g["cnt"], xm + 1.62, g["cpb"])    # the bridge
    # --- inputs: stacks at the left edge (XIN on the band; else the previous stage's heads
    # and drain bar) ---
    if k == 0:
        in_stack(cell, g, 10.3)
    else:
        p = cols[k - 1]
        in_stack(cell, g, p["yn"] + 1.35)
    # --- NMOS (drains up) and PMOS (drains down) on one drain bar, right of the MIMs ---
    yp = yn + 1.7
    ng_, nd, ns, wn = fet(cell, "nmos", nn, nn, xn, yn, up=True)
    pg, pd, ps, wp = fet(cell, "pmos", pw, png, xn, yp, up=False)
    ug, ud, us, wu = fet(cell, "pmos", 0.5, 1, xu, yp, up=False, pad_right=True)
    c.rect(cell, "Metal1", nd.left, nd.bottom, xo + 0.2 if k == 2 else xo + 0.35, nd.top)
    # --- gate stacks on the plates' right extensions ---
    xg = xm + cx + 0.95
    for pad in (ng_, pg):
        yg = (pad.bottom + pad.top) / 2
        c.rect(cell, "Metal5", xm + cx + 0.5, yg - 0.31, xg + 0.35,
               max(yg + 0.31, g["cpb"]) if pad is pg else yg + 0.31)                    # CP's extension reaches down to it
        c.stack(cell, "Metal5", xg, yg, bottom_layer="Metal1")
        c.rect(cell, "Metal1", xg, pad.bottom, pad.right, pad.top)
    # --- PMOS sources, pull-up source, ntap, NWell, VDD up in Metal2 ---
    y1 = yp + wfp + 0.9
    c.rect(cell, "Metal1", ps.left, ps.bottom, xu + 0.23, ps.top)
    c.rect(cell, "Metal1", us.left, us.bottom, us.right, ps.top)
    c.ntap(cell, xn, y1, xu + 0.81, y1 + 0.6)
    c.rect(cell, "NWell", xn - 0.31, yp - 0.31, xu + 1.12, y1 + 0.84)
    c.via12(cell, xn + 0.7, y1 + 0.05, xn + 1.1, y1 + 0.55)
    c.rect(cell, "Metal2", xn + 0.7, y1 + 0.05, xn + 1.1, 49.8)
    c.via(cell, "Metal2", xn + 0.7, 48.2, xn + 1.1, 49.8)
    # --- pull-up gate: ENA up in Metal4 from its track ---
    c.stack(cell, "Metal4", xu + 1.45, (ug.bottom + ug.top) / 2, bottom_layer="Metal1")
    c.rect(cell, "Metal1", ug.left, ug.bottom, xu + 1.6, ug.top)
    c.rect(cell, "Metal4", xu + 1.25, TRACKS["ENA"][0], xu + 1.65, (ug.bottom + ug.top) / 2)
    c.via(cell, "Metal3", xu + 1.25, TRACKS["ENA"][0] + 0.05, xu + 1.65, TRACKS["ENA"][1] - 0.05)
    # --- dividers ---
    # left heads (gate nodes) under the MIMs; RFN's and RFP's right heads under the next input
    # stack, 0.8 um clear of the ENA line (or on OUT's line)
    xl = xo - 23.08 + (0.35 if k < 2 else 0.0)
    # RUP, RFN under the NMOS (left heads under CN), RFP, RDN over the PMOS (under CP)
    rup = hres(cell, RU, xl, yn - 4.6)
    rfn = hres(cell, RF, xl, yn - 2.6)
    yf = yp + wfp + 2.3
    rfp = hres(cell, RF, xl, yf)
    rdn = hres(cell, RU, xl, yf + 2.0)
    xh = xl - 0.28
    # gn: both left heads to a stack between them, up to CN's plate right above
    c.rect(cell, "Metal1", xh - 0.15, rup[0].bottom, xh + 0.15, rfn[0].top)
    c.stack(cell, "Metal5", xh, yn - 3.1, bottom_layer="Metal1")
    # gp: the same under CP's plate
    c.rect(cell, "Metal1", xh - 0.15, rfp[0].bottom, xh + 0.15, rdn[0].top)
    c.stack(cell, "Metal5", xh, yf + 1.5, bottom_layer="Metal1")
    xv = rup[1].left + 0.15                      # RUP's and RDN's right heads
    # --- footer on the VSS strap ---
    fx = X + 0.7
    f = c.mos(cell, "nmos", sw, sw, fx, AB)
    wsw = sw * 0.51 + 0.3
    c.ptap(cell, fx, PTAP_TOP - 0.6, fx + wsw, PTAP_TOP)
    sb = f.source
    c.via(cell, "Metal1", sb.left, sb.bottom, sb.right, sb.top)
    c.via(cell, "Metal2", sb.left, sb.bottom, sb.right, sb.top)
    c.via(cell, "Metal1", f.gate.left, TRACKS["ENA"][0] + 0.05, f.gate.right,
          TRACKS["ENA"][1] - 0.15)
    c.via(cell, "Metal2", f.gate.left, TRACKS["ENA"][0] + 0.05, f.gate.right,
          TRACKS["ENA"][1] - 0.15)
    # --- s: footer drain bar -> Metal2 up to the NMOS source bar -> Metal4 up to RDN ---
    ysn = ns.bottom - 0.2                      # the stack hangs under the bar
    c.rect(cell, "Metal2", min(f.drain.left, xv - 0.15), f.drain.bottom, max(f.drain.right, xv + 0.15),
           f.drain.top)
    c.rect(cell, "Metal2", xv - 0.15, f.drain.bottom, xv + 0.15, ysn)
    c.rect(cell, "Metal1", ns.left, ns.bottom, max(ns.right, xv + 0.35), ns.top)
    c.stack(cell, "Metal4", xv, ysn, bottom_layer="Metal1")
    yr = (rdn[1].bottom + rdn[1].top) / 2
    c.rect(cell, "Metal4", xv - 0.15, ysn, xv + 0.15, yr)
    c.stack(cell, "Metal4", xv, yr, bottom_layer="Metal1")
    # --- VDD to RUP: Metal1 jog right, Metal4 up to the ntap ---
    xd = xv + 1.0
    yu = (rup[1].bottom + rup[1].top) / 2
    c.rect(cell, "Metal1", rup[1].left, rup[1].bottom, xd + 0.35, rup[1].top)
    c.stack(cell, "Metal4", xd, yu, bottom_layer="Metal1")
    c.rect(cell, "Metal4", xd - 0.15, yu, xd + 0.15, y1 + 0.3)
    c.stack(cell, "Metal4", xd, y1 + 0.3, bottom_layer="Metal1")
    # --- the output: RFN's and RFP's right heads ---
    if k < 2:                                    # both heads straight onto the drain bar
        c.rect(cell, "Metal1", rfn[1].left, rfn[1].bottom, rfn[1].right, rfp[1].top)
    else:                                        # OUT: one Metal2 line, down to the band
        c.via12(cell, xo - 0.15, rfn[1].bottom + 0.05, xo + 0.15, rfn[1].top - 0.05)
        c.via12(cell, xo - 0.15, rfp[1].bottom + 0.05, xo + 0.15, rfp[1].top - 0.05)
        c.via12(cell, xo - 0.15, nd.bottom, xo + 0.15, nd.top)
        c.rect(cell, "Metal2", xo - 0.15, SIG[0], xo + 0.15, rfp[1].top - 0.05)
        c.via(cell, "Metal2", xo - 0.15, SIG[0], xo + 0.15, SIG[1])
    return f.bbox.right


def rhold(cell):
    """RHOLD: four rhigh 0.5 x 25 um segments in series (tops, feet, tops joined), XIN on the
    first foot, VSS on the last."""
    heads = [c.res(cell, "rhigh", 0.5, 25, RH_X + i * 1.32, RH_Y) for i in range(4)]
    for i, j, end in ((0, 1, 1), (1, 2, 0), (2, 3, 1)):
        a, b = heads[i][end], heads[j][end]
        c.rect(cell, "Metal1", a.left, a.bottom, b.right, a.top)
    a = heads[0][0]                                   # XIN: Metal1 -> Metal3 on the band
    c.rect(cell, "Metal1", a.left, SIG[0], a.right, a.top)
    c.via(cell, "Metal1", a.left, SIG[0], a.right, SIG[1])
    c.via(cell, "Metal2", a.left, SIG[0], a.right, SIG[1])
    b = heads[3][0]                                   # VSS: down in Metal2 to the strap
    c.rect(cell, "Metal1", b.left, 9.9, b.right, b.top)
    c.via12(cell, b.left, 9.9, b.right, 10.35)
    c.rect(cell, "Metal2", b.left, 0.5, b.right, 10.35)
    c.via(cell, "Metal2", b.left, 0.5, b.right, 1.5)
    return RH_X + 3 * 1.32 + 0.5 + 0.2               # its implant's right edge


def draw(ly, labels=True):
    cell = ly.create_cell("lawsaw_preamp")
    x0 = round(rhold(cell) + 0.15, 2)
    cols = geometry(x0)
    right = max(inverter(cell, k, cols) for k in range(3))
    W = round(max(right, cols[2]["xout"] + 0.2) + 0.5, 2)   # the footer's implant 0.37 inside
    vss = c.rect(cell, "Metal3", 0, c.FRAME_VSS[0], W, c.FRAME_VSS[1])
    vdd = c.rect(cell, "Metal3", 0, c.FRAME_VDD[0], W, c.FRAME_VDD[1])
    tr = {k: c.rect(cell, "Metal3", 0, y1, W, y2) for k, (y1, y2) in TRACKS.items()}
    c.rect(cell, "Metal3", 0, SIG[0], x0 + 1.2, SIG[1])                 # XIN to the first stack
    c.rect(cell, "Metal3", cols[2]["xout"] - 0.2, SIG[0], W, SIG[1])    # OUT
    if labels:
        c.pin(cell, "Metal3", "VSS", vss)
        c.pin(cell, "Metal3", "VDD", vdd)
        c.pin(cell, "Metal3", "ENA", tr["ENA"])
        c.pin(cell, "Metal3", "XIN", c.db.DBox(0, SIG[0], 1.0, SIG[1]))
        c.pin(cell, "Metal3", "OUT", c.db.DBox(W - 1.0, SIG[0], W, SIG[1]))
    return cell


if __name__ == "__main__":
    ly = c.new_layout()
    top = draw(ly)
    c.write(ly, top, "build/layout/lawsaw_preamp.gds")
    print(f"lawsaw_preamp {top.dbbox().width():.2f} x {H} um")
