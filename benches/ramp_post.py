"""ramp post script: the power-on with every register set (second review, case 1; RR4).

ramp.dat (the ramp deck, wrdata with wr_singlescale and wr_vecnames): time, v(clk), v(ready),
v(xdut.clk_raw), v(xdut.por_n); the supply ramps from 0.6 V to VDD in the first 10 ns. READY starts
high, at the forced state's 0.6 V, and the power-on reset must clear it: the judged window opens
when the supply has reached VDD (RAMP_END) and closes at READY's one rise. Prints por_n_start_v
(POR_N at t = 0), ready_clear_ns (READY first under 10% of VDD), ready_ns, ready_cycles (rising
edges of CLK_RAW from POR_N's release to READY's rise), ready_before_v and clk_before_ready_v (the
highest READY and CLK in the window).
"""
import os

from measure import MeasureError, column, crossings, load_wrdata, report

RAMP_END = 10e-9                                  # the deck's supply ramp, 0.6 V to VDD


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(run, "ramp.dat")
    vdd = float(os.environ["SIGNOFF_VDD"])
    d = load_wrdata(path)
    t, clk, ready, raw, por = (column(d, n, path) for n in
                               ("time", "v(clk)", "v(ready)", "v(xdut.clk_raw)", "v(xdut.por_n)"))
    low = t[ready < 0.1 * vdd]
    if len(low) == 0:
        raise MeasureError("READY never falls under 10% of VDD")
    up = crossings(t, ready, vdd / 2, "rise")
    up = up[up > RAMP_END]
    if len(up) != 1:
        raise MeasureError(f"READY rises {len(up)} times, not once")
    rel = crossings(t, por, vdd / 2, "rise")
    if len(rel) != 1:
        raise MeasureError(f"POR_N rises {len(rel)} times, not once")
    t_ready = up[0]
    edges = crossings(t, raw, vdd / 2, "rise")
    window = (t >= RAMP_END) & (t < t_ready - 20e-12)    # up to READY's own edge
    print(f"por_n_start_v = {por[0]:.4f}")
    print(f"ready_clear_ns = {low[0] * 1e9:.3f}")
    print(f"ready_ns = {t_ready * 1e9:.2f}")
    print(f"ready_cycles = {int(((edges > rel[0]) & (edges < t_ready)).sum())}")
    print(f"ready_before_v = {ready[window].max():.4f}")
    print(f"clk_before_ready_v = {clk[window].max():.4f}")


if __name__ == "__main__":
    report(main)
