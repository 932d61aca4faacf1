"""lawsaw_gain: three common-source NMOS stages (cells/lawsaw_gain.sp), drawn in the core's frame.

Frame (the core's pin contract): H = 50 um, VSS Metal3 strap along the bottom, the five Metal3
tracks (ENA ENAB VBP VBN VREF) above it, VDD Metal3 strap along the top; IN at the left edge and
OUT at the right edge, both Metal3 at y 10..10.6. The three stages sit left to right, one per
35.2 um column, each drawn by `stage()` with the same plan:

  bottom   the NMOS gm device (mirrored, gate riser on its right) with a ptap under its source
           bar, its source bar straight on the VSS strap; the off-state pull-down beside it
  left     the coupling MIM (mirrored: its top plate, the input, on the left, the bottom plate,
           the gate, on the right just above the NMOS gate riser)
  middle   RF standing vertically between the MIM's gate strip and the output spine: its bottom
           head on the gate, its top head on the spine
  spine    the stage's output, one Metal2 line from the NMOS drain bar up to the PMOS source's
           drain bar; it leaves on Metal3 at y 10..10.6 to the next stage's MIM
  top      the PMOS current source (VBP) and the header (ENAB), mirrored so their sources go up
           onto the VDD strap, over one ntap row under their source bars, in one NWell; RL
           stands under the header, its top head on the header's drain (h), its bottom on the
           spine
  gates    VBP comes down from the current source's gate riser in Metal2 at the stage's left
           edge; ENAB down from the header's riser past the pull-down's riser, each onto its
           track with a Via2

No matching is needed in this block: each stage's bias is set by its own RF (the gate sits at
its drain's DC), so the three stages share only the plan. Checked with signoff (DRC and LVS) on
build/scratch/pg/pg.toml; nothing else was run on it.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as c  # noqa: E402

H = c.FRAME_H
PITCH = 35.2        # one stage's column
X0 = 0.2            # first stage's origin
W = round(X0 + 3 * PITCH + 0.2, 3)
TRACKS = c.FRAME_TRACKS
SIG = c.FRAME_SIGNAL  # signal in/out band (Metal3)
YM = 9.48           # MIM's lower edge: its first via stack lands at y 10.3, on the signal band
AB = 1.6            # NMOS Activ bottom: the source bar (AB-1.12..AB-0.70) lies on the VSS strap
AT = 47.9           # PMOS Activ top: the source bar (AT+0.70..AT+1.12) lies on the VDD strap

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


def mim(parent, w, l, x, y):
    """common.mim mirrored left-right: the top plate (first terminal) comes down on the LEFT
    strip, the bottom plate on the right. (x, y): the MIM's lower-left corner. Returns (top,
    bottom) Metal2 strips."""
    sub = _sub(parent, "mim")
    top, bot = c.mim(sub, w, l, 0, 0)
    t = _trans(True, False, x + w, y)
    parent.insert(c.db.DCellInstArray(sub.cell_index(), t))
    return t * top, t * bot


def stage(cell, X, cw, nw, rl, rf, out_x2):
    """One stage at column origin X: coupling MIM cw um square, NMOS nw um (1 um fingers), RL
    2 x rl um, RF 1 x rf um. Returns (the MIM's input strip, the spine)."""
    # --- coupling MIM: left part of the column, its input strip near the column's left edge ---
    mx = X + 0.9 + 2.24                                  # TopMetal1 from X + 0.9
    tin, tg = mim(cell, cw, cw, mx, YM)
    # --- NMOS under the MIM, gate riser on the right under the gate strip ---
    ng = int(round(nw))
    wa = ng * 0.51 + 0.3
    n = mos(cell, "nmos", nw, ng, X + 17.8 - wa, AB, fx=True)
    c.ptap(cell, X + 17.8 - wa, AB - 1.2, X + 17.8, AB - 0.6)   # under its source bar
    sb = n.source
    c.via(cell, "Metal1", sb.left, sb.bottom, sb.right, sb.top)  # ptap to the source bar
    c.via(cell, "Metal2", sb.left, sb.bottom, sb.right, sb.top)  # source bar to VSS
    # --- gate node: riser up to RF's bottom head, and the MIM's gate strip down to it ---
    rfx = X + 19.1
    rfb, rft = c.res(cell, "rppd", 1, rf, rfx, 4.6)
    c.rect(cell, "Metal1", n.gate.left, n.gate.top - 0.2, n.gate.right, rfb.top)
    c.rect(cell, "Metal1", tg.left, rfb.bottom, rfb.right, rfb.top)
    c.rect(cell, "Metal2", tg.left, rfb.bottom, tg.right, tg.bottom + 0.1)
    c.via12(cell, tg.left, rfb.bottom, tg.right, rfb.top)
    # --- spine: the output, from the drain bars up to the current source's drain bar ---
    sx1, sx2 = X + 20.9, X + 21.5
    # --- off-state pull-down beside the spine, gate riser on the right (on the ENAB line) ---
    pd = mos(cell, "nmos", 0.5, 1, X + 21.9, AB, fx=True)
    c.via(cell, "Metal2", pd.source.left - 0.03, pd.source.bottom, pd.source.right + 0.03,
          pd.source.top)                                  # its source to VSS
    c.rect(cell, "Metal2", n.drain.left, n.drain.bottom, sx2, n.drain.top)  # NMOS drain to spine
    c.rect(cell, "Metal2", sx1, pd.drain.bottom, pd.drain.right, n.drain.top)  # spine's foot
    # --- top row: current source (VBP) and header (ENAB), sources up on VDD ---
    p = mos(cell, "pmos", 40, 40, X + 1.0, AT - 1.0, fy=True)
    hx = X + 23.67
    h = mos(cell, "pmos", 40, 20, hx, AT - 2.0, fy=True)
    c.ntap(cell, X + 1.0, AT + 0.7, hx + 10.5, AT + 1.28)        # one tie under both source bars
    c.rect(cell, "NWell", X + 0.69, AT - 2.31, hx + 10.81, AT + 1.52)
    for s in (p.source, h.source):
        c.via(cell, "Metal1", s.left, s.bottom, s.right, s.top)     # ntap to the source bar
        c.via(cell, "Metal2", s.left, s.bottom, s.right, s.top)     # source bar to VDD
    spine = c.rect(cell, "Metal2", sx1, pd.drain.bottom, sx2, p.drain.top)
    c.rect(cell, "Metal2", p.drain.left, p.drain.bottom, sx2, p.drain.top)
    # --- RF's top head on the spine ---
    c.rect(cell, "Metal1", rft.left, rft.bottom, sx2, rft.top)
    c.via12(cell, sx1, rft.bottom, sx2, rft.top)
    # --- RL under the header: top head on h, bottom head on the spine ---
    rlx = hx + 0.85
    rlb, rlt = c.res(cell, "rppd", 2, rl, rlx, 44.47 - rl)
    c.rect(cell, "Metal1", rlt.left, rlt.bottom, rlt.right, h.drain.top)
    c.via12(cell, rlt.left, h.drain.bottom, rlt.right, h.drain.top)
    c.rect(cell, "Metal1", sx1, rlb.bottom, rlb.right, rlb.top)
    c.via12(cell, sx1, rlb.bottom, sx2, rlb.top)
    # --- VBP: down the column's left edge from the current source's riser ---
    g = p.gate
    c.via12(cell, g.left, g.top - 0.8, g.right, g.top - 0.2)
    c.rect(cell, "Metal2", g.left, TRACKS["VBP"][0], g.right, g.top - 0.2)
    c.via(cell, "Metal2", g.left, TRACKS["VBP"][0], g.right, TRACKS["VBP"][1])
    # --- ENAB: down from the header's riser past the pull-down's riser ---
    g, gp = h.gate, pd.gate
    c.via12(cell, g.left, g.bottom + 0.2, g.right, g.bottom + 0.8)
    c.via12(cell, gp.left, gp.bottom + 0.2, gp.right, gp.bottom + 0.8)
    c.rect(cell, "Metal2", g.left, gp.bottom + 0.2, g.right, g.bottom + 0.8)
    c.via(cell, "Metal2", g.left, TRACKS["ENAB"][0], g.right, TRACKS["ENAB"][1])
    # --- output onto the signal band ---
    c.via(cell, "Metal2", sx1, SIG[0], sx2, SIG[1])
    c.rect(cell, "Metal3", sx1, SIG[0], out_x2, SIG[1])
    return tin, spine


def draw(ly, labels=True):
    cell = ly.create_cell("lawsaw_gain")
    # frame: straps and tracks across the full width
    vss = c.rect(cell, "Metal3", 0, c.FRAME_VSS[0], W, c.FRAME_VSS[1])
    vdd = c.rect(cell, "Metal3", 0, c.FRAME_VDD[0], W, c.FRAME_VDD[1])
    tr = {k: c.rect(cell, "Metal3", 0, y1, W, y2) for k, (y1, y2) in TRACKS.items()}
    # stages 1, 2: 300 fF coupling, NMOS 20 um, RL 2 x 5.9, RF 19.2; stage 3: NMOS 32 um,
    # RL 2 x 3.2, RF 38.46; each stage's output runs on Metal3 to the next stage's MIM input strip
    specs = [(20, 5.9, 19.2), (20, 5.9, 19.2), (32, 3.2, 38.46)]
    ins = []
    for k, (nw, rl, rf) in enumerate(specs):
        X = X0 + k * PITCH
        nxt = X0 + (k + 1) * PITCH + 2.07 if k < 2 else W     # next MIM's input strip, or OUT
        tin, _ = stage(cell, X, 14.14, nw, rl, rf, nxt)
        ins.append(tin)
    # IN: from the left edge onto the first MIM's input strip
    inp = c.db.DBox(0, SIG[0], 1.0, SIG[1])
    c.rect(cell, "Metal3", 0, SIG[0], ins[0].right, SIG[1])
    out = c.db.DBox(W - 1.0, SIG[0], W, SIG[1])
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
    print(f"lawsaw_gain {W} x {H} um")
