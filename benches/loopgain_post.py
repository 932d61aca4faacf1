"""loopgain post script: loop gain at the main zero-phase crossing, spurious-loop loss, and the
per-stage table at the crossing frequency (the review, DR3).

loopgain.dat (the loopgain deck, wrdata with wr_singlescale and wr_vecnames): frequency, then the
complex vectors t (T = v(replica XIN) / v(XIN)) and s1..s7 (each stage's output over its input).
All seven stages invert: each stage's excess lag is its phase below -180 degrees.
"""
import os

import numpy as np

from measure import at, column, load_wrdata, loop_gain, report, spur_loss

STAGES = 7


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "loopgain.dat")
    d = load_wrdata(path)
    f, T = column(d, "frequency", path), column(d, "t", path)

    gain_db, fc = loop_gain(f, T)
    loss_db, rule = spur_loss(f, T, fc)
    print(f"gain_db = {gain_db:.3f}")
    print(f"f0_ghz = {fc / 1e9:.6f}")
    print(f"spur_loss_db = {loss_db:.3f}")
    print(f"# spur_loss_db rule: {rule}")

    amp, lag_sum = 1.0, 0.0
    for n in range(1, STAGES + 1):
        s = at(f, column(d, f"s{n}", path), fc)
        lag = -np.degrees(np.angle(-s))           # 0 for an ideal inverter, > 0 lagging
        amp, lag_sum = amp * s, lag_sum + lag
        print(f"stage{n}_gain_db = {20 * np.log10(abs(s)):.3f}")
        print(f"stage{n}_phase_deg = {-180 - lag:.2f}")
        print(f"stage{n}_lag_deg = {lag:.2f}")
    print(f"amp_gain_db = {20 * np.log10(abs(amp)):.3f}")
    print(f"amp_lag_deg = {lag_sum:.2f}")


if __name__ == "__main__":
    report(main)
