"""ramp post script: the power-on with every register set (second review, case 1; RR4).

ramp.dat (the ramp deck, wrdata with wr_singlescale and wr_vecnames): time, v(clk), v(ready),
v(xdut.clk_raw), v(xdut.por_n); the supply ramps from 0.6 V to VDD in the first 10 ns (RAMP_END)
with every register forced set at t = 0. READY and CLK are qualified by POR_N inside the logic
(design review RV11, RV20), so they are judged from t = 0: the window opens at the run's start and
closes at READY's one rise. Prints por_n_start_v (POR_N at t = 0), ready_ns, ready_cycles (rising
edges of CLK_RAW from POR_N's release to READY's rise), ready_before_v and clk_before_ready_v (the
highest READY and CLK in the window), and, as information, ready_ramp_v and clk_ramp_v (the
highest READY and CLK during the supply ramp itself).
"""
import os

from measure import MeasureError, column, crossings, load_wrdata, report

RAMP_END = 10e-9                                  # the deck's supply ramp, 0.6 V to VDD
EDGE = 20e-12                                     # READY's own edge, left out of the window


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(run, "ramp.dat")
    vdd = float(os.environ["SIGNOFF_VDD"])
    d = load_wrdata(path)
    t, clk, ready, raw, por = (column(d, n, path) for n in
                               ("time", "v(clk)", "v(ready)", "v(xdut.clk_raw)", "v(xdut.por_n)"))
    up = crossings(t, ready, vdd / 2, "rise")
    if len(up) != 1:
        raise MeasureError(f"READY rises {len(up)} times, not once")
    rel = crossings(t, por, vdd / 2, "rise")
    if len(rel) != 1:
        raise MeasureError(f"POR_N rises {len(rel)} times, not once")
    t_ready = up[0]
    edges = crossings(t, raw, vdd / 2, "rise")
    window = t < t_ready - EDGE                   # from t = 0 up to READY's own edge
    if not window.any():
        raise MeasureError(f"READY rises at {t_ready * 1e9:.3f} ns, at the run's start")
    ramp = t < RAMP_END
    print(f"por_n_start_v = {por[0]:.4f}")
    print(f"ready_ns = {t_ready * 1e9:.2f}")
    print(f"ready_cycles = {int(((edges > rel[0]) & (edges < t_ready)).sum())}")
    print(f"ready_before_v = {ready[window].max():.4f}")
    print(f"clk_before_ready_v = {clk[window].max():.4f}")
    print(f"ready_ramp_v = {ready[ramp].max():.4f}")
    print(f"clk_ramp_v = {clk[ramp].max():.4f}")


if __name__ == "__main__":
    report(main)
