"""Plots the broken-loop gain T(f) at the four corners for the datasheet (generator of
docs/loopgain_corners.png; `make plots`).

    python3 tools/plot_loop.py RUNS PNG

RUNS holds one loopgain run folder a corner (RUNS/loopgain/CORNER/loopgain.dat, as
`signoff sim signoff/lawsaw.toml loopgain --corner CORNER --samples 0` leaves them in
build/signoff/lawsaw.sim.loopgain/spec). A corner whose data file is missing is an error.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from measure import column, load_wrdata, zero_phase_crossings  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold"]
F0 = 1.402e9


def main(runs, png):
    fig, (ax_g, ax_p) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for corner in CORNERS:
        path = os.path.join(runs, "loopgain", corner, "loopgain.dat")
        d = load_wrdata(path)
        f = column(d, "frequency", path)
        t = column(d, "t", path)
        band = (f > 1.25e9) & (f < 1.55e9)
        line, = ax_g.plot(f[band] / 1e9, 20 * np.log10(np.abs(t[band])), label=corner)
        ax_p.plot(f[band] / 1e9, np.degrees(np.angle(t[band])), color=line.get_color())
        fx, _ = zero_phase_crossings(f[band], t[band])
        ax_p.plot(fx / 1e9, np.zeros_like(fx), "o", color=line.get_color())
    ax_g.axhline(0, color="k", lw=0.6)
    ax_g.axvline(F0 / 1e9, color="k", lw=0.6, ls=":")
    ax_p.axhline(0, color="k", lw=0.6)
    ax_p.axvline(F0 / 1e9, color="k", lw=0.6, ls=":")
    ax_g.set_ylabel("|T| (dB)")
    ax_p.set_ylabel("phase of T (deg)")
    ax_p.set_xlabel("frequency (GHz)")
    ax_g.legend(loc="lower center", ncol=4, fontsize=8)
    ax_g.set_title("broken-loop gain, extracted core and bias, no mismatch", fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    print(f"{png} written")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
