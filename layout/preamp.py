"""lawsaw_preamp: XIN's hold resistor and three split-gate self-biased inverters
(cells/lawsaw_preamp.sp), drawn in the core's frame.

Frame (the core's pin contract): H = 50 um, VSS Metal3 strap along the bottom, the five Metal3
tracks (ENA ENAB VBP VBN VREF) above it, VDD Metal3 strap along the top; XIN at the left edge
and OUT at the right edge, both Metal3 at y 10..10.6.

Left edge: RHOLD (rhigh 0.5 x 100 um) as four 25 um segments in series, standing vertically
(50 um of height cannot hold 100 um; LVS adds series segments back to one length), XIN on the
first segment's foot, VSS on the last one's.

Then the three inverters left to right, each drawn by `inverter()` with one plan:
  MIMs     CN (to the NMOS gate) low, beside the NMOS; CP (to the PMOS gate) high, beside the
           PMOS; both mirrored so their top plates (the input) come down on one Metal2 strip at
           the column's left, which the input's Metal3 reaches at y 10.3
  dividers four rppd standing side by side, same width, same orientation, pitch 1.9 um:
           RUP, RFN (the NMOS gate's divider: feet together on GN, right above the NMOS gate),
           RDN, RFP (the PMOS gate's divider: heads together on GP, right below the PMOS gate);
           each pair side by side so the ratio a = RFN / (RFN + RUP) (and RFP / RDN) matches
  spine    the output, one Metal2 line right of the dividers from the NMOS drain bar up to the
           PMOS drain bar; RFN's head and RFP's foot reach it on Metal1; it leaves on Metal3 at
           y 10..10.6 to the next inverter's MIMs (or OUT)
  NMOS     the footer xsw on the VSS strap with a ptap under its source bar; the NMOS right above
           it, its source bar the footer's drain bar (node s, no wire); RDN's foot comes down to
           that bar in Metal2
  PMOS     at the top, mirrored so its sources go up onto the VDD strap over an ntap row; the
           tiny pull-up beside it on the output's drain bar, its gate riser at the column's right
           edge, from where ENA runs down in Metal2 to its track
  gates    GN and GP on Metal1 rows straight from the MIM's gate strip across the divider heads
           to the gate riser; the footer's gate drops onto the ENA track with a via stack
Checked with signoff (DRC and LVS) on build/scratch/pg/pg.toml; nothing else was run on it.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as c  # noqa: E402
from gain import mos, mim, TRACKS, SIG, AB, AT, H  # noqa: E402  (the core frame's constants)

RH_X = 0.7          # RHOLD's first segment (its implant 0.5 um inside the left edge)
RH_Y = 10.9         # RHOLD's bodies start: their feet just above the signal band
YM = 9.48           # CN's lower edge: its first via stack lands on the signal band (y 10.3)
GN_Y = 9.2          # GN divider's feet: bodies from here up
GP_Y = 44.2         # GP divider's heads: bodies end here

# inverter k: (MIM side, NMOS w = ng, PMOS w, ng, footer w = ng)
INV = [(10.0, 9, 14.4, 12, 27), (11.55, 12, 19.2, 16, 36), (11.55, 15, 24.0, 20, 45)]


def width(k):
    """Column width of inverter k: MIM column, dividers, transistors, pull-up and ENA line."""
    cw, nw, pw, png, sw = INV[k]
    return round(2.54 + cw + 1.9 + 8.56 + png * 0.51 + 0.3 + 0.7 + 0.81 + 0.66 + 0.5, 2)


def inverter(cell, X, k, out_x2):
    """Inverter k at column origin X; its output runs on Metal3 to out_x2. Returns the MIMs'
    input strip."""
    cw, nw, pw, png, sw = INV[k]
    xm = X + 2.54 + cw                       # MIMs' right edge (gate strips right of it)
    # --- coupling MIMs, one column: CN low (beside the NMOS), CP high (beside the PMOS) ---
    cn_in, gn_s = mim(cell, cw, cw, xm - cw, YM)
    cp_y = GP_Y - 0.1 - cw
    cp_in, gp_s = mim(cell, cw, cw, xm - cw, cp_y)
    c.rect(cell, "Metal2", cn_in.left, cn_in.top - 0.1, cn_in.right, cp_in.bottom + 0.1)
    # --- dividers: RUP RFN (feet on GN), RDN RFP (heads on GP); same width, pitch 1.9 ---
    r0 = xm + 1.9
    rup_b, rup_t = c.res(cell, "rppd", 1, 24.9, r0, GN_Y)
    rfn_b, rfn_t = c.res(cell, "rppd", 1, 30.5, r0 + 1.9, GN_Y)
    rdn_b, rdn_t = c.res(cell, "rppd", 1, 24.9, r0 + 3.8, GP_Y - 24.9)
    rfp_b, rfp_t = c.res(cell, "rppd", 1, 30.5, r0 + 5.7, GP_Y - 30.5)
    sx1, sx2 = r0 + 7.1, r0 + 7.7            # spine
    # --- footer on the VSS strap, NMOS on top of it sharing node s's bar ---
    xn = sx2 + 0.86
    wn = nw * 0.51 + 0.3
    wsw = sw * 0.51 + 0.3
    sw_x = xn + wn - wsw                     # footer's right end under the NMOS's right end
    f = mos(cell, "nmos", sw, sw, sw_x, AB)
    n = mos(cell, "nmos", nw, nw, xn, AB + 2.82)   # its source bar = the footer's drain bar
    c.ptap(cell, sw_x, AB - 1.2, sw_x + wsw, AB - 0.6)
    sb = f.source
    c.via(cell, "Metal1", sb.left, sb.bottom, sb.right, sb.top)   # ptap to the source bar
    c.via(cell, "Metal2", sb.left, sb.bottom, sb.right, sb.top)   # source bar to VSS
    c.rect(cell, "Metal2", min(f.drain.left, n.source.left), f.drain.bottom,
           max(f.drain.right, n.source.right), f.drain.top)        # node s
    c.via(cell, "Metal1", f.gate.left, TRACKS["ENA"][0] + 0.05, f.gate.right,
          TRACKS["ENA"][1] - 0.15)
    c.via(cell, "Metal2", f.gate.left, TRACKS["ENA"][0] + 0.05, f.gate.right,
          TRACKS["ENA"][1] - 0.15)                                  # footer gate on ENA
    # RDN's foot down to node s
    c.via12(cell, rdn_b.left, rdn_b.bottom, rdn_b.right, rdn_b.top + 0.05)
    c.rect(cell, "Metal2", rdn_b.left, f.drain.bottom, rdn_b.right, rdn_b.top + 0.05)
    # --- GN: Metal1 row from CN's gate strip over RUP's and RFN's feet to the NMOS riser ---
    c.rect(cell, "Metal1", gn_s.left, rup_b.bottom, n.gate.right, rup_b.top)
    c.rect(cell, "Metal2", gn_s.left, rup_b.bottom, gn_s.right, gn_s.bottom + 0.1)
    c.via12(cell, gn_s.left, rup_b.bottom, gn_s.right, rup_b.top)
    c.rect(cell, "Metal1", n.gate.left, n.gate.top - 0.2, n.gate.right, rup_b.top)
    # --- PMOS at the top (sources up on VDD), pull-up beside it, ntap row under both ---
    xp = xn
    wp = png * 0.51 + 0.3
    p = mos(cell, "pmos", pw, png, xp, AT - pw / png, fy=True)
    pux = xp + wp + 0.7                     # pSD of the two 0.34 apart (pSD.b)
    pu = mos(cell, "pmos", 0.5, 1, pux, AT - 0.5, fx=True, fy=True)
    c.ntap(cell, xp, AT + 0.7, pux + 0.81, AT + 1.28)
    c.rect(cell, "NWell", xp - 0.31, AT - pw / png - 0.31, pux + 1.12, AT + 1.52)
    for s in (p.source, pu.source):
        x1, x2 = (s.left, s.right) if s.width() >= 0.29 else (s.left - 0.03, s.right + 0.03)
        c.via(cell, "Metal1", x1, s.bottom, x2, s.top)    # ntap to the source bar
        c.via(cell, "Metal2", x1, s.bottom, x2, s.top)    # source bar to VDD
    c.rect(cell, "Metal2", sx1, p.drain.bottom, pu.drain.right, p.drain.top)   # drains + spine
    c.rect(cell, "Metal2", pu.drain.left, p.drain.bottom, pu.drain.right, pu.drain.top)
    # --- GP: Metal1 row from CP's gate strip over RDN's and RFP's heads to the PMOS riser ---
    c.rect(cell, "Metal1", gp_s.left, rdn_t.bottom, p.gate.right, rdn_t.top)
    c.rect(cell, "Metal2", gp_s.left, gp_s.top - 0.1, gp_s.right, rdn_t.top)
    c.via12(cell, gp_s.left, rdn_t.bottom, gp_s.right, rdn_t.top)
    c.rect(cell, "Metal1", p.gate.left, rdn_t.bottom, p.gate.right, p.gate.bottom + 0.2)
    # --- RUP's head to VDD ---
    c.via12(cell, rup_t.left, rup_t.bottom - 0.05, rup_t.right, rup_t.top)
    c.rect(cell, "Metal2", rup_t.left, rup_t.bottom, rup_t.right, 49.8)
    c.via(cell, "Metal2", rup_t.left, 48.2, rup_t.right, 49.8)
    # --- spine: NMOS drain bar up to the PMOS drain bar; RFN's head and RFP's foot on it ---
    c.rect(cell, "Metal2", sx1, n.drain.bottom, n.drain.right, n.drain.top)
    c.rect(cell, "Metal2", sx1, n.drain.bottom, sx2, p.drain.top)
    for r in (rfn_t, rfp_b):
        c.rect(cell, "Metal1", r.left, r.bottom, sx2, r.top)
        c.via12(cell, sx1, r.bottom, sx2, r.top)
    # --- ENA for the pull-up: from its riser at the column's right edge down to the track ---
    g = pu.gate
    c.via12(cell, g.left, g.bottom + 0.2, g.right, g.bottom + 0.8)
    c.rect(cell, "Metal2", g.left, TRACKS["ENA"][0], g.right, g.bottom + 0.8)
    c.via(cell, "Metal2", g.left, TRACKS["ENA"][0], g.right, TRACKS["ENA"][1])
    # --- output onto the signal band ---
    c.via(cell, "Metal2", sx1, SIG[0], sx2, SIG[1])
    c.rect(cell, "Metal3", sx1, SIG[0], out_x2, SIG[1])
    return cn_in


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
    x = rhold(cell) + 0.05
    xs = []
    for k in range(3):
        xs.append(x)
        x = round(x + width(k), 2)
    W = x
    vss = c.rect(cell, "Metal3", 0, c.FRAME_VSS[0], W, c.FRAME_VSS[1])
    vdd = c.rect(cell, "Metal3", 0, c.FRAME_VDD[0], W, c.FRAME_VDD[1])
    tr = {k: c.rect(cell, "Metal3", 0, y1, W, y2) for k, (y1, y2) in TRACKS.items()}
    ins = []
    for k in range(3):
        nxt = xs[k + 1] + 0.3 + 0.47 + 0.7 if k < 2 else W   # next MIMs' input strip, or OUT
        ins.append(inverter(cell, xs[k], k, nxt))
    c.rect(cell, "Metal3", 0, SIG[0], ins[0].right, SIG[1])      # XIN to the first MIMs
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
