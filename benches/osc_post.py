"""osc post script: start-up, the logic's power-up, duty, amplitude and power from osc.dat.

osc.dat (the osc deck, wrdata with wr_singlescale and wr_vecnames): time, v(xout), v(clk),
v(ready), v(xdut.clk_raw), v(xdut.en_analog), i(vdd), i(vib), v(ibias). The supply ramp starts at
t = 0 and ends at RAMP_END (the deck's 10 ns). READY and CLK are judged from t = 0 (design review
RV11, RV20): ready_before_v and clk_before_ready_v are their highest values from t = 0 to 1 ns
before READY's rise; clk_ramp_v, CLK's highest value during the ramp itself, is printed beside them
(the cells are below threshold for part of it). clk_raw_ns is when CLK_RAW starts toggling without
a break to the end of the run (full swings, through 10% and 90% of VDD; a swing while the supply and
the bias settle, followed by a pause, does not count), from the ramp's start (design review RV14).
en_analog_v is the logic's analog enable at its lowest from the ramp's end (RR5). CLK is gated
until READY (the architecture, Logic; DR7): duty and power are read on the whole CLK cycles from
5 ns after READY's rise to the end of the run. The frequency row is the frequency bench's (its
converged step); this bench's 10 ps step prints none. Set LAWSAW_PLOT for startup.png.
"""
import os

from measure import (MeasureError, column, crossings, duty, final_amplitude, toggling_from,
                     load_wrdata, mean_over, report, startup_time)

WINDOW = 100e-9
AFTER_READY, MIN_WINDOW = 5e-9, 100e-9
BEFORE_READY = 1e-9                                # READY's own edge is not a level before it
RAMP_END = 10e-9                                   # the deck's supply ramp


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(run, "osc.dat")
    vdd = float(os.environ["SIGNOFF_VDD"])
    d = load_wrdata(path)
    t, xout, clk, ready, clk_raw, en_a = (column(d, n, path) for n in (
        "time", "v(xout)", "v(clk)", "v(ready)", "v(xdut.clk_raw)", "v(xdut.en_analog)"))

    up = crossings(t, ready, vdd / 2, "rise")
    if len(up) != 1:
        raise MeasureError(f"READY rises {len(up)} times, not once")
    if ready[-1] < vdd / 2:
        raise MeasureError("READY is low at the end of the run")
    t_ready = up[0]
    win = t[-1] - (t_ready + AFTER_READY)          # CLK after READY, to the end of the run
    if win < MIN_WINDOW:
        raise MeasureError(f"only {win * 1e9:.1f} ns of CLK after READY ({t_ready * 1e9:.1f} ns)")
    before = t < t_ready - BEFORE_READY
    if not (t[before] >= RAMP_END).any():
        raise MeasureError(f"READY rises at {t_ready * 1e9:.1f} ns, before the supply ramp ends")
    mid = xout[t >= t[-1] - WINDOW].mean()        # XOUT's centre over the last 100 ns
    r = crossings(t, clk, vdd / 2, "rise")
    r = r[r >= t[-1] - win]                       # whole CLK cycles after READY
    if len(r) < 3:
        raise MeasureError(f"{len(r)} CLK cycles after READY")
    i_supply = -mean_over(t, column(d, "i(vdd)", path), r[0], r[-1])
    if not i_supply > 0:
        raise MeasureError("the supply source vdd delivers no current")
    # the bench's bias source delivers v(ibias) * i(vib) into the pin; its sign follows the
    # deck's orientation of vib, so the magnitude is taken
    p_bias = abs(mean_over(t, column(d, "v(ibias)", path) * column(d, "i(vib)", path), r[0], r[-1]))

    print(f"startup_ns = {startup_time(t, xout, mid, 0.0, 0.10, WINDOW) * 1e9:.2f}")
    print(f"clk_raw_ns = {toggling_from(t, clk_raw, 0.1 * vdd, 0.9 * vdd) * 1e9:.2f}")
    print(f"ready_ns = {t_ready * 1e9:.2f}")
    print(f"ready_before_v = {ready[before].max():.4f}")
    print(f"clk_ramp_v = {clk[t < RAMP_END].max():.4f}")
    print(f"clk_before_ready_v = {clk[before].max():.4f}")
    print(f"en_analog_v = {en_a[t >= RAMP_END].min():.4f}")
    print(f"duty_pct = {duty(t, clk, vdd / 2, win) * 100:.2f}")
    print(f"amp_vpp = {final_amplitude(t, xout, mid, WINDOW):.4f}")
    print(f"power_mw = {(vdd * i_supply + p_bias) * 1e3:.4f}")

    if os.environ.get("LAWSAW_PLOT"):
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, (whole, end) = plt.subplots(2, 1, figsize=(8, 5))
        whole.plot(t * 1e9, xout, lw=0.3, label="XOUT")
        whole.plot(t * 1e9, ready, lw=0.8, label="READY")
        last = t >= t[-1] - 5e-9                      # the last 5 ns: a few cycles
        end.plot(t[last] * 1e9, xout[last], label="XOUT")
        end.plot(t[last] * 1e9, clk[last], label="CLK")
        for ax in (whole, end):
            ax.set_xlabel("time (ns)")
            ax.set_ylabel("V")
            ax.legend(loc="upper left")
        fig.tight_layout()
        fig.savefig(os.path.join(run, "startup.png"), dpi=120)


if __name__ == "__main__":
    report(main)
