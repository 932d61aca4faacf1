"""core_loop post script: the core's broken-loop gain and phase (the core's own configuration).

core_loop_coarse.dat and core_loop_fine.dat (the deck's two AC sweeps, wrdata with wr_singlescale
and wr_vecnames), merged by measure.load_sweeps: frequency, then the complex t.
"""
import os

import numpy as np

from measure import at, column, load_sweeps, loop_gain, report


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    d = load_sweeps(*(os.path.join(folder, f"core_loop_{s}.dat") for s in ("coarse", "fine")))
    path = "the core_loop sweeps"
    f, T = column(d, "frequency", path), column(d, "t", path)
    gain_db, fc = loop_gain(f, T)
    t0 = at(f, T, 1.402e9)
    print(f"core_gain_db = {gain_db:.3f}")
    print(f"core_f0_ghz = {fc / 1e9:.6f}")
    print(f"core_t_1g402_db = {20 * np.log10(abs(t0)):.3f}")
    print(f"core_phase_1g402_deg = {np.degrees(np.angle(t0)):.2f}")


if __name__ == "__main__":
    report(main)
