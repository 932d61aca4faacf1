"""loopgain post script: loop gain at the main zero-phase crossing, spurious-loop loss, and the
lead and lag table at the crossing frequency (design reviews DR3 and RV1).

loopgain_coarse.dat and loopgain_fine.dat (the loopgain deck's two AC sweeps, wrdata with
wr_singlescale and wr_vecnames), merged into one sweep by measure.load_sweeps: frequency, then the
complex vectors t (T = v(replica XIN) / v(XIN)), s1..s7 (each stage's output over its gate) and
c1..c7 (each coupling network: the stage's gate over the previous stage's output, XIN for c1).
All seven stages invert: a stage's excess lag is its phase below -180 degrees; a coupling's lead
is its phase. The sums say where the loop's phase comes from, so the spread across corners is read
per element rather than guessed.
"""
import os

import numpy as np

from measure import at, column, load_sweeps, loop_gain, report, spur_loss

STAGES = 7


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    d = load_sweeps(*(os.path.join(folder, f"loopgain_{s}.dat") for s in ("coarse", "fine")))
    path = "the loopgain sweeps"
    f, T = column(d, "frequency", path), column(d, "t", path)

    gain_db, fc = loop_gain(f, T)
    loss_db, rule = spur_loss(f, T, fc)
    print(f"gain_db = {gain_db:.3f}")
    print(f"f0_ghz = {fc / 1e9:.6f}")
    print(f"spur_loss_db = {loss_db:.3f}")
    print(f"# spur_loss_db rule: {rule}")

    stage_db = lag_sum = cpl_db = lead_sum = 0.0
    for n in range(1, STAGES + 1):
        c = at(f, column(d, f"c{n}", path), fc)
        s = at(f, column(d, f"s{n}", path), fc)
        lead = np.degrees(np.angle(c))             # > 0 leading
        lag = -np.degrees(np.angle(-s))            # 0 for an ideal inverter, > 0 lagging
        print(f"coupling{n}_gain_db = {20 * np.log10(abs(c)):.3f}")
        print(f"coupling{n}_lead_deg = {lead:.2f}")
        print(f"stage{n}_gain_db = {20 * np.log10(abs(s)):.3f}")
        print(f"stage{n}_lag_deg = {lag:.2f}")
        cpl_db += 20 * np.log10(abs(c))
        lead_sum += lead
        stage_db += 20 * np.log10(abs(s))
        lag_sum += lag
    print(f"couplings_gain_db = {cpl_db:.3f}")
    print(f"couplings_lead_deg = {lead_sum:.2f}")
    print(f"stages_gain_db = {stage_db:.3f}")
    print(f"stages_lag_deg = {lag_sum:.2f}")
    print(f"amp_gain_db = {stage_db + cpl_db:.3f}")
    print(f"amp_lag_deg = {lag_sum - lead_sum:.2f}")


if __name__ == "__main__":
    report(main)
