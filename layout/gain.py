"""lawsaw_gain: three common-source NMOS stages (cells/lawsaw_gain.sp), drawn in the core's frame.

Frame (the core's pin contract): H = 50 um, VSS Metal3 strap along the bottom, the five Metal3
tracks (ENA ENAB VBP VBN VREF) above it, VDD Metal3 strap along the top; IN at the left edge and
OUT at the right edge, both Metal3 at y 10..10.6. The three stages sit left to right in columns,
each drawn by `stage()` with the same plan, everything signal-carrying just above the tracks:

  left     the coupling MIM (14.14 um square) from y 9.48, brought down only where it is wired
           (mim_lean): one via stack for the top plate (the input) at its left, level with the
           previous stage's output bar; one for the bottom plate (the gate) at its lower right,
           level with the NMOS riser's Metal1 row
  RF       standing right of the MIM: its foot on the output bar, its head reached by a Metal5
           line from the bottom plate and a via stack (RF3, 0.5 x 38.46 um, starts at y 8.51 so
           its head stays under the VDD strap; its gate row passes under it at y 7.4)
  NMOS     right of RF, gate riser on its left, source bar under the VREF track with a ptap under
           it and Metal2 straps down to the VSS strap; gates contacted from below only
  PMOS     the current source stacked on the NMOS, mirrored so both drain bars are one Metal2
           output bar (y 11.3..11.72); gates contacted from the source side only; VBP from its
           riser (right) down in Metal1 to the track
  output   the output bar runs from RF's foot over both drain bars and RL's foot to the next MIM's
           input stack (stage 3: down to the signal band and on Metal3 to OUT)
  RL, pd   RL stands on the output bar right of the VBP line; the off-state pull-down sits under
           it, its drain on the bar, its gate on the ENAB line (Metal1, right of RL)
  header   above the PMOS, sharing its source bar (one ntap row, one NWell); h runs in Metal2 from
           RL's head to the header's drain bar; VDD rises on a Metal3 sheet from the source bar
The NMOS and PMOS use mos_lean: each diffusion strip goes to Metal2 through one Via1 at one end,
so drain and source Metal2 strips do not run side by side along the fingers; mos() (common.mos,
mirrored) draws the headers and the off-state pull-downs.

No matching is needed in this block: each stage's bias is set by its own RF (the gate sits at
its drain's DC), so the three stages share only the plan.

Run on it (block alone, build/scratch/gain/gain.toml, with RF3 1 um wide): signoff DRC and LVS,
clean; signoff extract (C only) and build/scratch/netcaps.py: wiring capacitance IN 4.0 fF, g1
10.5, g2 10.6, g3 14.1, o1 o2 17.5, OUT 16.8. With RF3 0.5 um wide it was run inside the core
only (`signoff run signoff/lawsaw_core.toml --only drc,lvs`: clean; in the core's extraction g3
and OUT each carry 0.1 fF less wiring).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as c  # noqa: E402

H = c.FRAME_H
X0 = 0.2            # first stage's origin
TRACKS = c.FRAME_TRACKS
SIG = c.FRAME_SIGNAL  # signal in/out band (Metal3)
YM = 9.48           # MIM's lower edge: its first via stack lands at y 10.3, on the signal band

_n = [0]


def _sub(parent, what):
    _n[0] += 1
    return parent.layout().create_cell(f"{parent.name}_{what}{_n[0]}")


def _trans(fx, fy, dx, dy):
    if fx and fy:
        return c.db.DCplxTrans(1.0, 180, False, dx, dy)
    if fx:
        return c.db.DCplxTrans(1.0, 180, True, dx, dy)    # x -> -x
    if fy:
        return c.db.DCplxTrans(1.0, 0, True, dx, dy)      # y -> -y
    return c.db.DCplxTrans(1.0, 0, False, dx, dy)


def mos(parent, kind, w, ng, x, y, fx=False, fy=False):
    """common.mos drawn in a subcell and placed with its Activ's lower-left at (x, y), mirrored in
    x (gate riser on the right) and/or in y (drains down, sources up)."""
    sub = _sub(parent, kind)
    m = c.mos(sub, kind, w, ng, 0, 0)
    wa, wf = ng * 0.51 + 0.3, w / ng
    t = _trans(fx, fy, x + (wa if fx else 0), y + (wf if fy else 0))
    parent.insert(c.db.DCellInstArray(sub.cell_index(), t))
    return c.Mos(t * m.gate, t * m.drain, t * m.source, t * m.bbox)


YN = 8.6            # NMOS Activ bottom (2 um fingers): drain bar at y 11.3..11.72, above the tracks
YP = 12.42          # PMOS Activ bottom (mirrored in y): its drain bar is the NMOS's, y 11.3..11.72
YH = 18.5           # header Activ bottom: its source bar meets the PMOS's (VDD), y 17.12..17.8
OY = (11.3, 11.72)  # the output bar (Metal2): both drain bars, RF's and RL's feet, the next MIM
YR = 11.73          # RF (stages 1, 2) and RL bodies start here: their feet on the output bar
YR3 = 8.51          # RF3 (38.46 um) starts lower so its head stays under the VDD strap


def _lean(sub, kind, w, ng, top_strap=True, vl=0.45, l=0.13, bar=0.42):
    """common.mos's transistor and gate wiring at (0, 0), but each diffusion strip goes up to
    Metal2 only at one end, through one Via1 (drains at the top, sources at the bottom): the
    drain and source Metal2 strips do not run side by side along the fingers. Without the top
    strap the gates are contacted from below only and the riser stops at the bottom strap."""
    ly = sub.layout()
    c.place(sub, c.pcell(ly, kind, w=w, l=l, ng=ng), 0, 0)
    wf, pitch = w / ng, 0.38 + l
    xs = [0.15 + k * pitch for k in range(ng + 1)]
    gx1 = 0.34
    gx2 = gx1 + (ng - 1) * pitch + l
    for ys in ((wf + 0.18, -0.48) if top_strap else (-0.48,)):   # poly straps, Metal1 to the riser
        c.rect(sub, "GatPoly", gx1, ys, gx2, ys + 0.30)
        n = max(1, int((gx2 - gx1 - 0.30) / 0.36) + 1)
        c0 = (gx1 + gx2) / 2 - (n * 0.36 - 0.20) / 2
        for i in range(n):
            c.rect(sub, "Cont", c0 + i * 0.36, ys + 0.07, c0 + i * 0.36 + 0.16, ys + 0.23)
        c.rect(sub, "Metal1", -0.66, ys + 0.04, gx2, ys + 0.28)
    gate = c.rect(sub, "Metal1", -0.66, -0.44, -0.30, wf + 0.46 if top_strap else -0.20)
    top, bot = wf + 0.70, -0.70 - bar
    for k, xc in enumerate(xs):
        y1, y2 = (wf - vl, wf) if k % 2 else (0, vl)
        c.rect(sub, "Metal1", xc - 0.115, y1, xc + 0.115, y2)
        c.via1_column(sub, xc - 0.115, xc + 0.115, y1 + 0.05, y2 - 0.05)
        if k % 2:
            c.rect(sub, "Metal2", xc - 0.115, y1, xc + 0.115, top + bar)
        else:
            c.rect(sub, "Metal2", xc - 0.115, bot, xc + 0.115, y2)
    drain = c.rect(sub, "Metal2", xs[1] - 0.115, top, xs[-1 if ng % 2 else -2] + 0.115, top + bar)
    source = c.rect(sub, "Metal2", xs[0] - 0.115, bot, xs[-1 if ng % 2 == 0 else -2] + 0.115,
                    bot + bar)
    return c.Mos(gate, drain, source, c.db.DBox(-0.66, bot, xs[-1] + 0.15, top + bar))


def mos_lean(parent, kind, w, ng, x, y, fx=False, fy=False, top_strap=True):
    """As mos(), with _lean's wiring (the stages' gm devices and PMOS sources)."""
    sub = _sub(parent, kind)
    m = _lean(sub, kind, w, ng, top_strap)
    wa, wf = ng * 0.51 + 0.3, w / ng
    t = _trans(fx, fy, x + (wa if fx else 0), y + (wf if fy else 0))
    parent.insert(c.db.DCellInstArray(sub.cell_index(), t))
    return c.Mos(t * m.gate, t * m.drain, t * m.source, t * m.bbox)


def mim_lean(cell, w, x, y, yin, ygs):
    """A w x w cap_cmim at (x, y), plates brought down only where they are wired: the top plate
    (input) through one via stack left of the MIM at height yin, the bottom plate through stacks
    right of it at the heights ygs. Returns (the input stack's Metal2 pad, [the gate stacks'
    Metal2 pads])."""
    c.place(cell, c.pcell(cell.layout(), "cmim", w=w, l=w), x, y)
    xt = x - 1.42                                      # as common.mim, mirrored
    # a TopMetal1 tab from the stack onto the PCell's plate (its TopMetal1 starts 0.14 um inside)
    c.rect(cell, "TopMetal1", xt - 0.82, c.snap(yin) - 0.82, x + 0.5, c.snap(yin) + 0.82)
    c.stack(cell, "TopMetal1", xt, yin)
    xb = x + w + 0.95
    gs = []
    for yy in ygs:
        c.rect(cell, "Metal5", x + w, c.snap(yy) - 0.35, xb + 0.35, c.snap(yy) + 0.35)
        c.stack(cell, "Metal5", xb, yy)
        gs.append(c.db.DBox(xb - 0.35, c.snap(yy) - 0.305, xb + 0.35, c.snap(yy) + 0.305))
    tin = c.db.DBox(xt - 0.35, c.snap(yin) - 0.305, xt + 0.35, c.snap(yin) + 0.305)
    return tin, gs


def stage(cell, X, nng, rl, rf, rfw, last=False):
    """One stage at column origin X: coupling MIM 14.14 um square, NMOS nng fingers of 2 um,
    PMOS source 15 x 4 um, header 10 x 4 um, RL 2 x rl um, RF rfw x rf um. Returns (the MIM's input
    stack's Metal2 pad, the output bar, the column's right edge)."""
    cw = 14.14
    # --- coupling MIM: input stack at the column's left edge level with the output bar, gate
    # stack on the right level with the NMOS riser's Metal1 row ---
    mx = X + 2.24 + 0.4                                  # TopMetal1 from X + 0.4
    tin, (tg,) = mim_lean(cell, cw, mx, YM, OY[0], [9.3])
    # --- RF right of the gate stack, its foot on the output bar, its head on the gate ---
    xrf = tg.right + 0.6
    yr = YR if rf < 30 else YR3
    rfb, rft = c.res(cell, "rppd", rfw, rf, xrf, yr)
    # --- NMOS right of RF, gate riser on its left; PMOS source on top of it, drains down ---
    xn = xrf + 2.2
    wn = nng * 0.51 + 0.3
    n = mos_lean(cell, "nmos", 2 * nng, nng, xn, YN, top_strap=False)   # no gate strap under
    # its drain strips: gates contacted from below
    wp = 15 * 0.51 + 0.3
    xp = xn if wn + 0.3 <= wp else xn + wn - wp + 0.6     # PMOS riser right of the NMOS
    p = mos_lean(cell, "pmos", 60, 15, xp, YP, fx=True, fy=True, top_strap=False)  # gates
    # contacted from the source side only: no VBP strap beside the drain bar
    # --- NMOS source to VSS: ptap under its source bar, Metal2 straps down to the VSS strap ---
    c.ptap(cell, xn, YN - 1.2, xn + wn, YN - 0.6)
    sb = n.source
    c.via(cell, "Metal1", sb.left, sb.bottom, sb.right, sb.top)
    for x1 in (sb.left, (sb.left + sb.right) / 2 - 0.3, sb.right - 0.6):
        c.rect(cell, "Metal2", x1, 0.5, x1 + 0.6, sb.top)
        c.via(cell, "Metal2", x1, 0.5, x1 + 0.6, 1.9)
    # --- gate node: the MIM's gate stack to the NMOS riser ---
    g = n.gate
    if yr == YR:                                          # a Metal1 row under RF's foot
        gy = (9.0, 9.6)
    else:                                                 # RF3 reaches down: the row runs under it
        gy = (7.4, 7.8)
        c.rect(cell, "Metal2", tg.left + 0.2, gy[0], tg.right - 0.2, tg.top)
    c.rect(cell, "Metal1", g.left, min(gy[0], g.bottom), g.right, max(gy[1], g.top))
    c.via12(cell, tg.left + 0.2, gy[0], tg.right - 0.2, gy[1])
    c.rect(cell, "Metal1", tg.left + 0.2, gy[0], g.right, gy[1])
    # RF's head: a Metal5 line from the bottom plate up, a via stack down onto the head
    yh = c.snap((rft.bottom + rft.top) / 2)
    x5 = mx + cw + 0.3
    c.rect(cell, "Metal5", x5, YM + cw, x5 + 0.5, yh + 0.35)
    c.rect(cell, "Metal5", x5, yh - 0.35, xrf + 0.85, yh + 0.35)
    c.stack(cell, "Metal5", xrf + 0.5, yh)
    c.via12(cell, rft.left, rft.bottom, rft.right, rft.top)
    # --- RL right of the PMOS riser (VBP line), off-state pull-down under RL, ENAB line ---
    xrl = xp + wp + 0.66 + 0.5
    rlb, rlt = c.res(cell, "rppd", 2, rl, xrl, YR)
    xe = xrl + 2.3                                        # ENAB line, Metal1
    pd = mos(cell, "nmos", 0.5, 1, xe - 1.11, 10.1, fx=True)
    # --- output bar: RF's foot, both drain bars, RL's foot, the pull-down's drain ---
    right = xe + 0.36
    o_x2 = right + 0.4 + 0.4 + 2.24 - 1.42 + 0.35 if not last else xe + 1.26   # next MIM's input
    # stack's right edge (its column starts at right + 0.4), or the exit to OUT
    obar = c.rect(cell, "Metal2", rfb.left, OY[0], o_x2, OY[1])
    if yr == YR:
        c.via12(cell, rfb.left, rfb.bottom, rfb.right, rfb.top)
    else:
        e = 0.28 if rfw >= 1 else 0.0                    # RF3 0.5 um wide: its whole head
        c.rect(cell, "Metal2", rfb.left + e, rfb.bottom, rfb.right - e, OY[1])
        c.via12(cell, rfb.left + e, rfb.bottom, rfb.right - e, rfb.top)
    c.via12(cell, rlb.left, rlb.bottom, rlb.right, rlb.top)
    # pull-down's source: a Metal2 strap down to the VSS strap
    ps = pd.source
    c.rect(cell, "Metal2", ps.left - 0.1, 0.5, ps.left + 0.3, ps.top)
    c.via(cell, "Metal2", ps.left - 0.1, 0.5, ps.left + 0.3, 1.9)
    # --- header above the PMOS source, sharing its source bar; one ntap row under both bars ---
    h = mos(cell, "pmos", 40, 10, xp, YH, fx=True)
    c.ntap(cell, xp, p.source.bottom, xp + wp, p.source.bottom + 0.58)
    c.rect(cell, "NWell", xp - 0.31, YP - 0.31, xp + wp + 0.31, YH + 4.31)
    # the two source bars overlap: one Metal2 bar, one Via1 row to the ntap's Metal1
    c.via(cell, "Metal1", p.source.left, p.source.bottom, p.source.right, h.source.top)
    # VDD: Via2 on the source bars, a Metal3 sheet up to the VDD strap
    c.via(cell, "Metal2", p.source.left, p.source.bottom, p.source.right, p.source.top)
    c.rect(cell, "Metal3", p.source.left, p.source.bottom, p.source.right, c.FRAME_VDD[1])
    # --- h: RL's head up in Metal2 to the header's drain bar (top) ---
    c.via12(cell, rlt.left, rlt.bottom, rlt.right, rlt.top)
    hx1, hx2 = rlt.left + 0.5, rlt.left + 1.1
    c.rect(cell, "Metal2", hx1, rlt.bottom, hx2, h.drain.top)
    c.rect(cell, "Metal2", h.drain.left, h.drain.bottom, hx2, h.drain.top)
    # --- VBP: the PMOS riser (right of it) down in Metal1 to its track ---
    g = p.gate
    c.rect(cell, "Metal1", g.left, TRACKS["VBP"][0], g.right, g.top)
    c.via(cell, "Metal1", g.left, TRACKS["VBP"][0], g.right, TRACKS["VBP"][1])
    c.via(cell, "Metal2", g.left, TRACKS["VBP"][0], g.right, TRACKS["VBP"][1])
    # --- ENAB: header riser -> Metal1 row -> the line past the pull-down's riser to its track ---
    g = h.gate
    c.rect(cell, "Metal1", g.left, 19.0, right, 19.36)
    c.rect(cell, "Metal1", xe, TRACKS["ENAB"][0], right, 19.36)
    c.via(cell, "Metal1", xe, TRACKS["ENAB"][0], right, TRACKS["ENAB"][1])
    c.via(cell, "Metal2", xe, TRACKS["ENAB"][0], right, TRACKS["ENAB"][1])
    if last:                                              # OUT: down onto the signal band
        c.rect(cell, "Metal2", xe + 0.66, SIG[0], xe + 1.26, OY[1])
        c.via(cell, "Metal2", xe + 0.66, SIG[0], xe + 1.26, SIG[1])
    return tin, obar, right


def draw(ly, labels=True):
    cell = ly.create_cell("lawsaw_gain")
    # stages 1, 2: NMOS 26 um (13 x 2), RL 2 x 4.4, RF 1 x 19.2; stage 3: NMOS 42 um (21 x 2),
    # RL 2 x 2.4, RF 0.5 x 38.46; each output bar runs on Metal2 to the next MIM's input stack
    specs = [(13, 4.4, 19.2, 1), (13, 4.4, 19.2, 1), (21, 2.4, 38.46, 0.5)]
    X, ins = X0, []
    for k, (nng, rl, rf, rfw) in enumerate(specs):
        tin, _, right = stage(cell, X, nng, rl, rf, rfw, last=(k == 2))
        ins.append(tin)
        X = right + 0.4
    w = round(X - 0.4 + 0.9 + 0.5, 3)                     # last exit's right edge + 0.5
    # frame: straps and tracks across the full width
    vss = c.rect(cell, "Metal3", 0, c.FRAME_VSS[0], w, c.FRAME_VSS[1])
    vdd = c.rect(cell, "Metal3", 0, c.FRAME_VDD[0], w, c.FRAME_VDD[1])
    tr = {k: c.rect(cell, "Metal3", 0, y1, w, y2) for k, (y1, y2) in TRACKS.items()}
    # IN: from the left edge onto the first MIM's input stack; OUT: the exit to the right edge
    c.rect(cell, "Metal3", 0, SIG[0], ins[0].right, SIG[1])
    c.rect(cell, "Metal3", ins[0].left, SIG[0], ins[0].right, ins[0].top)
    c.rect(cell, "Metal3", w - 2.0, SIG[0], w, SIG[1])
    inp = c.db.DBox(0, SIG[0], 1.0, SIG[1])
    out = c.db.DBox(w - 1.0, SIG[0], w, SIG[1])
    if labels:
        c.pin(cell, "Metal3", "VSS", vss)
        c.pin(cell, "Metal3", "VDD", vdd)
        c.pin(cell, "Metal3", "ENAB", tr["ENAB"])
        c.pin(cell, "Metal3", "VBP", tr["VBP"])
        c.pin(cell, "Metal3", "IN", inp)
        c.pin(cell, "Metal3", "OUT", out)
    return cell


if __name__ == "__main__":
    ly = c.new_layout()
    top = draw(ly)
    c.write(ly, top, "build/layout/lawsaw_gain.gds")
    print(f"lawsaw_gain {top.dbbox().right:.2f} x {H} um")
