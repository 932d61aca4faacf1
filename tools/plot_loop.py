"""Plots the broken-loop gain T(f) at the lock's corners (the loop rows hold every one of them: the
five signed-off ones and the two with the passives against the transistors) and the rows' two
supplies for the datasheet (generator of docs/loopgain_corners.png; `make plots`).

    python3 tools/plot_loop.py RUNS PNG

RUNS holds one loopgain run folder a corner and supply (RUNS/loopgain/CORNER_vdd_V/ with the
deck's two sweeps, loopgain_coarse.dat and loopgain_fine.dat, merged as the post script merges
them), as `signoff sim signoff/lawsaw.toml loopgain --samples 0 --at vdd=1.08,1.32` leaves them
in build/signoff/lawsaw.sim.loopgain/spec. A corner or supply whose data is missing is an error.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from measure import column, load_sweeps, zero_phase_crossings  # noqa: E402
from results import corners  # noqa: E402  (tools/, the script's own folder: the lock's corners)

SUPPLIES = [(1.08, "-"), (1.32, "--")]        # the loop rows' supplies (the lock's at), line style
F0 = 1.402e9


def main(runs, png):
    fig, (ax_g, ax_p) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for n, corner in enumerate(corners()):
        color = f"C{n}"
        for vdd, style in SUPPLIES:
            folder = os.path.join(runs, "loopgain", f"{corner}_vdd_{vdd:g}")
            d = load_sweeps(*(os.path.join(folder, f"loopgain_{s}.dat") for s in ("coarse", "fine")))
            f = column(d, "frequency", folder)
            t = column(d, "t", folder)
            band = (f > 1.25e9) & (f < 1.55e9)
            ax_g.plot(f[band] / 1e9, 20 * np.log10(np.abs(t[band])), style, color=color,
                      label=f"{corner} {vdd:g} V")
            ax_p.plot(f[band] / 1e9, np.degrees(np.angle(t[band])), style, color=color)
            fx, _ = zero_phase_crossings(f[band], t[band])
            ax_p.plot(fx / 1e9, np.zeros_like(fx), "o", color=color, ms=4)
    ax_g.axhline(0, color="k", lw=0.6)
    ax_g.axvline(F0 / 1e9, color="k", lw=0.6, ls=":")
    ax_p.axhline(0, color="k", lw=0.6)
    ax_p.axvline(F0 / 1e9, color="k", lw=0.6, ls=":")
    ax_g.set_ylabel("|T| (dB)")
    ax_p.set_ylabel("phase of T (deg)")
    ax_p.set_xlabel("frequency (GHz)")
    ax_g.legend(loc="lower center", ncol=7, fontsize=5)
    ax_g.set_title("broken-loop gain, extracted core and bias, no mismatch; "
                   "1.08 V solid, 1.32 V dashed", fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    print(f"{png} written")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
