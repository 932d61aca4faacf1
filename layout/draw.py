"""lawsaw layout: draws the two drawn cells and writes their GDS under build/layout/ (never
committed). Run by `make layout`:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw.py

lawsaw_core: the preamp, gain and driver blocks (layout/preamp.py, gain.py, driver.py) abut in a
line from XIN at the left to XOUT at the right (the architecture, Layout). Every block has the same
frame (common.py's frame constants): VSS on a Metal3 strap along the bottom, VDD along the top,
the five bias and enable lines as Metal3 tracks across the full width, the signal in and out on
Metal3 at the same height on the left and right edges, so abutting the blocks joins every line
and the signal path with no wire of its own. A ring of substrate ties surrounds the core,
joined to VSS under the strap. The ports are labelled on their Metal3 at the core's left edge
(XOUT at the right).

lawsaw_bias: layout/bias.py, its own cell.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import common as c  # noqa: E402
import bias  # noqa: E402
import driver  # noqa: E402
import gain  # noqa: E402
import preamp  # noqa: E402

OUT = os.path.join(os.environ.get("LAYOUT_OUT", "build/layout"))
H = c.FRAME_H
TRACKS = c.FRAME_TRACKS


def core(ly):
    top = ly.create_cell("lawsaw_core")
    x = 0.0
    for mod in (preamp, gain, driver):
        blk = mod.draw(ly, labels=False)
        c.place(top, blk, x, 0.0)
        x += blk.dbbox().right          # each block's frame starts at 0 and ends at its width
    w = x
    # substrate-tie ring, 0.8 um wide, 0.4 um outside the frame; its four sides are separate
    # ties (so no two PCells' contacts meet at a corner) joined in Metal1
    g, r = 0.4, 0.8
    c.ptap(top, -g - r, -g - r, w + g + r, -g)                  # bottom
    c.ptap(top, -g - r, H + g, w + g + r, H + g + r)            # top
    c.ptap(top, -g - r, -g + 0.6, -g, H + g - 0.6)              # left
    c.ptap(top, w + g, -g + 0.6, w + g + r, H + g - 0.6)        # right
    c.rect(top, "Metal1", -g - r + 0.1, -g - r + 0.1, -g - 0.1, H + g + r - 0.1)
    c.rect(top, "Metal1", w + g + 0.1, -g - r + 0.1, w + g + r - 0.1, H + g + r - 0.1)
    # the ring's bottom side to VSS: Metal3 of the strap carried down over it, with vias
    c.rect(top, "Metal3", 0.3, -g - r + 0.1, w - 0.3, 0.0)
    for x0 in range(2, int(w) - 2, 8):
        c.rect(top, "Metal1", x0, -g - r + 0.1, x0 + 2.0, -g - 0.1)
        c.via(top, "Metal1", x0, -g - r + 0.12, x0 + 2.0, -g - 0.12)
        c.via(top, "Metal2", x0, -g - r + 0.12, x0 + 2.0, -g - 0.12)
    # ports
    c.pin(top, "Metal3", "VSS", c.db.DBox(0.0, 0.0, 1.0, 2.0))
    c.pin(top, "Metal3", "VDD", c.db.DBox(0.0, H - 2.0, 1.0, H))
    for name, (y1, y2) in TRACKS.items():
        c.pin(top, "Metal3", name, c.db.DBox(0.0, y1, 1.0, y2))
    y1, y2 = c.FRAME_SIGNAL
    c.pin(top, "Metal3", "XIN", c.db.DBox(0.0, y1, 1.0, y2))
    c.pin(top, "Metal3", "XOUT", c.db.DBox(w - 1.0, y1, w, y2))
    return top


def main():
    ly = c.new_layout()
    c.write(ly, core(ly), os.path.join(OUT, "lawsaw_core.gds"))
    ly = c.new_layout()
    c.write(ly, bias.draw(ly), os.path.join(OUT, "lawsaw_bias.gds"))
    for name in ("lawsaw_core", "lawsaw_bias"):
        lay = c.db.Layout()
        lay.read(os.path.join(OUT, f"{name}.gds"))
        b = lay.top_cell().dbbox()
        print(f"{name}: {b.width():.2f} x {b.height():.2f} um, {b.width() * b.height():.0f} um2")


main()
