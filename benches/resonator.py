"""Resonator bench: S-parameters of the saw_zno bench model in a 50 ohm system.

A command bench (no corners: the model is ideal R, L and C). It writes an ngspice deck that runs
the `sp` analysis on resonator/saw_zno.sp, reads the S-parameters written by `wrdata` into a
scikit-rf Network, and prints:
  peak_ghz, peak_s21_db   the largest |S21| over 1.2 to 1.6 GHz and where it lies
  s21_m10_db, s21_p10_db  |S21| at 0.9 and 1.1 x 1.402 GHz (simulated at exactly those frequencies)
  reject_db               the lesser of peak - s21_m10 and peak - s21_p10
It works in $SIGNOFF_DIR (a temporary folder when that is not set) and exits non-zero on any
ngspice error or unparsed output.
"""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import skrf

from measure import MeasureError, column, load_wrdata

ROOT = Path(__file__).resolve().parents[1]
F0 = 1.402e9
POINTS = 4001                     # 1.2 to 1.6 GHz in 0.1 MHz steps
F_M10, F_P10 = 0.9 * F0, 1.1 * F0

DECK = """* resonator bench: S-parameters of saw_zno in 50 ohm
.include {model}
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
x1 p1 p2 0 saw_zno
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin {points} 1.2g 1.6g
wrdata sweep.dat S_1_1 S_2_1 S_1_2 S_2_2
sp lin 1 {fm} {fm}
wrdata m10.dat S_1_1 S_2_1 S_1_2 S_2_2
sp lin 1 {fp} {fp}
wrdata p10.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
"""


def network(path):
    """A two-port scikit-rf Network from one wrdata file of the four S-parameters."""
    d = load_wrdata(path)
    s = np.empty((len(d["frequency"]), 2, 2), complex)
    for i in (1, 2):
        for j in (1, 2):
            s[:, i - 1, j - 1] = column(d, f"S_{i}_{j}", path)
    return skrf.Network(frequency=skrf.Frequency.from_f(d["frequency"], unit="hz"), s=s, z0=50)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="resonator."))
    deck = work / "resonator.cir"
    deck.write_text(DECK.format(model=ROOT / "resonator" / "saw_zno.sp", points=POINTS,
                                fm=f"{F_M10:.6e}", fp=f"{F_P10:.6e}"))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    (work / "resonator.log").write_text(run.stdout + run.stderr)
    errors = [ln for ln in (run.stdout + run.stderr).splitlines() if "error" in ln.lower()]
    if run.returncode != 0 or errors:
        raise MeasureError(f"ngspice exit {run.returncode}: {' | '.join(errors) or 'see resonator.log'}")

    sweep = network(work / "sweep.dat")
    if len(sweep.f) != POINTS:
        raise MeasureError(f"sweep.dat holds {len(sweep.f)} points, {POINTS} expected")
    s21_db = sweep.s21.s_db[:, 0, 0]
    k = np.argmax(s21_db)
    if k in (0, len(s21_db) - 1):
        raise MeasureError("the S21 peak lies at the edge of the sweep: no resonance in 1.2 to 1.6 GHz")
    peak = s21_db[k]
    s21_m10 = network(work / "m10.dat").s21.s_db[0, 0, 0]
    s21_p10 = network(work / "p10.dat").s21.s_db[0, 0, 0]

    print(f"peak_ghz = {sweep.f[k] / 1e9:.5f}")
    print(f"peak_s21_db = {peak:.3f}")
    print(f"s21_m10_db = {s21_m10:.3f}")
    print(f"s21_p10_db = {s21_p10:.3f}")
    print(f"reject_db = {min(peak - s21_m10, peak - s21_p10):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as e:
        print(f"resonator bench error: {e}", file=sys.stderr)
        sys.exit(1)
