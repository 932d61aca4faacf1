"""Shared drawing steps for the lawsaw layout (klayout.db on the kit's SG13_dev PCells).

Units are um throughout; the layout's database unit is 1 nm. Each helper draws into a given cell
and returns the rectangles its caller wires to, so a block script reads as placement and wiring.

Layers (the kit's layer table): Activ 1/0, GatPoly 5/0, Cont 6/0, Metal1 8/0, Via1 19/0,
Metal2 10/0, Via2 29/0, Metal3 30/0, NWell 31/0, Metal5 67/0, TopVia1 125/0, TopMetal1 126/0;
pin shapes on datatype 2, labels on datatype 25.
"""
import os

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "NWell": (31, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}

# The core blocks' common frame (preamp, gain, driver abut in a line): height, Metal3 straps
# (VSS along the bottom, VDD along the top), the bias and enable tracks across the full width,
# and the signal's height on the left (in) and right (out) edges.
FRAME_H = 50.0
FRAME_VSS = (0.0, 2.0)
FRAME_VDD = (48.0, 50.0)
FRAME_TRACKS = {"ENA": (2.6, 3.2), "ENAB": (3.8, 4.4), "VBP": (5.0, 5.6), "VBN": (6.2, 6.8),
                "VREF": (7.4, 8.0)}
FRAME_SIGNAL = (10.0, 10.6)


def new_layout():
    """A layout on the kit's technology, so the SG13_dev PCells evaluate with its rules."""
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    return ly


def layer(ly, name, datatype=None):
    num, dt = LAYERS[name]
    return ly.layer(num, dt if datatype is None else datatype)


def rect(cell, name, x1, y1, x2, y2):
    """A rectangle on a named layer, corners in um; returns it as a DBox."""
    b = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell.layout(), name)).insert(b)
    return b


def pcell(ly, kind, **params):
    """One instance variant of a kit PCell (nmos, pmos, rppd, rhigh, cmim, ntap1, ptap1, via_stack)."""
    def value(k, v):
        if k in ("w", "l"):                 # lengths in um, as the PCells take them
            return f"{v:g}u"
        if k.startswith(("vn_", "vt")):     # via_stack's counts stay integers
            return int(v)
        return str(v)
    p = {k: value(k, v) for k, v in params.items()}
    c = ly.create_cell(kind, "SG13_dev", p)
    if c is None:
        raise RuntimeError(f"the kit has no PCell {kind}")
    return c


def place(parent, child, x, y, rot=0):
    """Places child with its origin at (x, y) um, rotated by a multiple of 90 degrees."""
    t = db.DCplxTrans(1.0, rot, False, x, y)
    parent.insert(db.DCellInstArray(child.cell_index(), t))
    return t


def via1_column(cell, x1, x2, y1, y2, cut="Via1"):
    """Via squares (0.19 um, 0.22 um apart) in one column centred in [x1, x2] along [y1, y2]."""
    xc = (x1 + x2) / 2
    n = max(1, int((y2 - y1 - 0.19) / 0.41) + 1)
    y0 = (y1 + y2) / 2 - (n * 0.41 - 0.22) / 2
    for i in range(n):
        rect(cell, cut, xc - 0.095, y0 + i * 0.41, xc + 0.095, y0 + i * 0.41 + 0.19)


def via1_row(cell, x1, x2, y1, y2, cut="Via1"):
    """Via squares in one row centred in [y1, y2] along [x1, x2]."""
    yc = (y1 + y2) / 2
    n = max(1, int((x2 - x1 - 0.19) / 0.41) + 1)
    x0 = (x1 + x2) / 2 - (n * 0.41 - 0.22) / 2
    for i in range(n):
        rect(cell, cut, x0 + i * 0.41, yc - 0.095, x0 + i * 0.41 + 0.19, yc + 0.095)


def via(cell, lower, x1, y1, x2, y2):
    """Two metals over [x1, x2] x [y1, y2] (at least 0.29 across) joined by one row or column of
    vias: lower = "Metal1" (Via1 to Metal2), "Metal2" (Via2 to Metal3) or "Metal3" (Via3)."""
    upper, cut = {"Metal1": ("Metal2", "Via1"), "Metal2": ("Metal3", "Via2"),
                  "Metal3": ("Metal4", "Via3")}[lower]
    rect(cell, lower, x1, y1, x2, y2)
    rect(cell, upper, x1, y1, x2, y2)
    if x2 - x1 >= y2 - y1:
        via1_row(cell, x1 + 0.05, x2 - 0.05, y1, y2, cut)
    else:
        via1_column(cell, x1, x2, y1 + 0.05, y2 - 0.05, cut)


def via12(cell, x1, y1, x2, y2):
    """Metal1 and Metal2 over [x1, x2] x [y1, y2] joined by Via1s."""
    via(cell, "Metal1", x1, y1, x2, y2)


def label(cell, name, text, x, y):
    """A port: its text on the metal's pin and label purposes (the LVS deck reads the label)."""
    ly = cell.layout()
    num, _ = LAYERS[name]
    cell.shapes(ly.layer(num, 25)).insert(db.DText(text, db.DTrans(x, y)))


def pin(cell, name, text, box):
    """A port: the metal rectangle, the same on the pin purpose, and its label."""
    ly = cell.layout()
    num, _ = LAYERS[name]
    cell.shapes(ly.layer(num, 0)).insert(box)
    cell.shapes(ly.layer(num, 2)).insert(box)
    label(cell, name, text, box.center().x, box.center().y)


class Mos:
    """Terminals of a drawn transistor, each a DBox in the parent's coordinates."""

    def __init__(self, gate, drain, source, bbox):
        self.gate, self.drain, self.source, self.bbox = gate, drain, source, bbox


def mos(parent, kind, w, ng, x, y, l=0.13, bar=0.42):
    """A multi-finger transistor of the kit's PCell with its wiring, lower-left Activ at (x, y).

    Fingers of w/ng; sources on the even diffusion strips, drains on the odd ones (ng even keeps
    both outer strips sources). The gates are strapped in poly above and below the channel, each
    strap contacted along its length and joined by Metal1 at the left end (gate resistance from
    both ends). Every strip is widened in Metal1 to 0.23 um and carries Via1s to a Metal2 strip:
    drains run up to a Metal2 bar above the top strap, sources down to one below the bottom strap.
    Returns Mos(gate = the Metal1 gate riser at the left, drain = the top Metal2 bar, source =
    the bottom Metal2 bar, bbox).
    """
    ly = parent.layout()
    dev = pcell(ly, kind, w=w, l=l, ng=ng)
    place(parent, dev, x, y)
    wf = w / ng
    pitch = 0.38 + l                    # strip pitch: 0.16 strip + 2 x 0.11 + l
    nstrip = ng + 1
    xs = [x + 0.15 + k * pitch for k in range(nstrip)]
    xend = xs[-1] + 0.15
    # poly straps, 0.30 tall, from the first to the last gate; contacts every 0.36 um
    gx1 = x + 0.15 + 0.19              # left edge of the first gate
    gx2 = gx1 + (ng - 1) * pitch + l
    straps = []
    for ys in (y + wf + 0.18, y - 0.48):
        rect(parent, "GatPoly", gx1 - 0.07 if ng == 1 else gx1, ys, max(gx2, gx1 + 0.30), ys + 0.30)
        straps.append(ys)
    for ys in straps:
        px1 = gx1 if ng > 1 else gx1 - 0.07
        px2 = max(gx2, gx1 + 0.30)
        n = max(1, int((px2 - px1 - 0.30) / 0.36) + 1)
        c0 = (px1 + px2) / 2 - (n * 0.36 - 0.20) / 2
        for i in range(n):
            rect(parent, "Cont", c0 + i * 0.36, ys + 0.07, c0 + i * 0.36 + 0.16, ys + 0.23)
        rect(parent, "Metal1", min(px1, x - 0.66), ys + 0.04, px2, ys + 0.28)
    gate = rect(parent, "Metal1", x - 0.66, y - 0.44, x - 0.30, y + wf + 0.46)
    # diffusion strips: Metal1 0.23 wide over the channel's height, Via1s, Metal2 strips
    top = y + wf + 0.70
    bot = y - 0.70 - bar
    for k, xc in enumerate(xs):
        rect(parent, "Metal1", xc - 0.115, y, xc + 0.115, y + wf)
        via1_column(parent, xc - 0.115, xc + 0.115, y + 0.05, y + wf - 0.05)
        if k % 2:
            rect(parent, "Metal2", xc - 0.115, y, xc + 0.115, top + bar)
        else:
            rect(parent, "Metal2", xc - 0.115, bot, xc + 0.115, y + wf)
    drain = rect(parent, "Metal2", xs[1] - 0.115 if nstrip > 1 else xs[0], top,
                 xs[-1 if ng % 2 else -2] + 0.115, top + bar)
    source = rect(parent, "Metal2", xs[0] - 0.115, bot, xs[-1 if ng % 2 == 0 else -2] + 0.115,
                  bot + bar)
    box = db.DBox(x - 0.66, bot, max(xend, x + 0.15 + ng * pitch + 0.15), top + bar)
    return Mos(gate, drain, source, box)


def contacts(cell, x1, y1, x2, y2):
    """Contacts (0.16 um, 0.18 um apart) filling [x1, x2] x [y1, y2] with 0.07 um to spare."""
    nx = max(1, int((x2 - x1 - 0.30) / 0.34) + 1)
    ny = max(1, int((y2 - y1 - 0.30) / 0.34) + 1)
    x0 = (x1 + x2) / 2 - (nx * 0.34 - 0.18) / 2
    y0 = (y1 + y2) / 2 - (ny * 0.34 - 0.18) / 2
    for i in range(nx):
        for j in range(ny):
            rect(cell, "Cont", x0 + i * 0.34, y0 + j * 0.34, x0 + i * 0.34 + 0.16, y0 + j * 0.34 + 0.16)


def ntap(cell, x1, y1, x2, y2):
    """An NWell tie over [x1, x2] x [y1, y2] (at least 0.5 um across): N+ Activ (the deck
    generates nSD), contacts, Metal1, and NWell 0.24 um around it to merge with a device's well.
    Drawn here rather than with ntap1, whose buried-layer shape fails NBL.a when it is small."""
    rect(cell, "Activ", x1, y1, x2, y2)
    contacts(cell, x1, y1, x2, y2)
    rect(cell, "Metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)
    return rect(cell, "NWell", x1 - 0.24, y1 - 0.24, x2 + 0.24, y2 + 0.24)


def ptap(cell, x1, y1, x2, y2):
    """A substrate tie over [x1, x2] x [y1, y2]: the kit's ptap1 PCell; returns its Metal1 box."""
    c = pcell(cell.layout(), "ptap1", w=round(x2 - x1, 3), l=round(y2 - y1, 3))
    place(cell, c, x1, y1)
    return db.DBox(x1, y1, x2, y2)


def snap(v, grid=0.005):
    """v on the kit's 5 nm placement grid (via stacks placed off it give off-grid vias)."""
    return round(round(v / grid) * grid, 3)


def stack(cell, top_layer, x, y, bottom_layer="Metal2"):
    """The kit's via_stack PCell centred at (x, y), from bottom_layer up to top_layer."""
    c = pcell(cell.layout(), "via_stack", b_layer=bottom_layer, t_layer=top_layer,
              vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1)
    place(cell, c, snap(x), snap(y))


def mim(cell, w, l, x, y):
    """A cap_cmim of w x l um with its MIM's lower-left corner at (x, y), both plates brought down
    to Metal2: the bottom plate (Metal5, 0.6 um around the MIM) through via stacks along its left
    side, the top plate (TopMetal1) carried 2.24 um past the right side onto via stacks there
    (l at least 1.64 um: the stacks' TopMetal1 stays within the plate's height).
    Returns (top, bottom): the Metal2 strips, each 0.7 um wide and l long, right and left."""
    c = pcell(cell.layout(), "cmim", w=w, l=l)
    place(cell, c, x, y)
    # the PCell sizes its TopMetal1 to its TopVia array (0.3 um inside the MIM at 25.8 um): a
    # TopMetal1 strip over the MIM's right edge always joins the plate to the strip that carries it out
    rect(cell, "TopMetal1", x + w - 0.5, y - 0.02, x + w + 0.1, y + l + 0.02)
    n = max(1, int((l - 1.64) / 2.0) + 1)
    ys = [snap(y + 0.82 + (l - 1.64) * (i / (n - 1) if n > 1 else 0.5)) for i in range(n)]
    xb = x - 0.6 - 0.35                                 # bottom plate's stacks, under extended Metal5
    rect(cell, "Metal5", xb - 0.35, y - 0.6, x, y + l + 0.6)
    xt = x + w + 1.42                                   # top plate's stacks: their TopMetal1 0.6 um
                                                        # from the MIM, their Metal5 0.47 from the plate
    rect(cell, "TopMetal1", x + w, y - 0.02, xt + 0.82, y + l + 0.02)
    for yy in ys:
        stack(cell, "Metal5", xb, yy)
        stack(cell, "TopMetal1", xt, yy)
    bottom = rect(cell, "Metal2", xb - 0.35, y, xb + 0.35, y + l)
    top = rect(cell, "Metal2", xt - 0.35, y, xt + 0.35, y + l)
    return top, bottom


def res(cell, kind, w, l, x, y):
    """An rppd or rhigh of the kit's PCell, straight (b = 0), body from (x, y) upwards.
    Returns (bottom, top): its Metal1 heads."""
    c = pcell(cell.layout(), kind, w=w, l=l, b=0)
    place(cell, c, x, y)
    inset = 0.41 if kind == "rhigh" else 0.43
    head = 0.26 if kind == "rhigh" else 0.30
    bottom = db.DBox(x + 0.02, y - inset, x + w - 0.02, y - inset + head)
    top = db.DBox(x + 0.02, y + l + inset - head, x + w - 0.02, y + l + inset)
    return bottom, top


def write(ly, top, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    ly.write(path)
