"""frequency post script: the oscillation frequency at the deck's converged step (design review RV7).

frequency.dat (the frequency deck, wrdata with wr_singlescale and wr_vecnames): time, v(xout),
v(clk_raw). The frequency is XOUT's, from its crossings of its own mean over the last 100 ns (the
architecture, Measurements). Prints freq_ghz, freq_err_pct (the frequency row), amp_vpp and
clk_raw_vpp (CLK_RAW's swing over the same window: the squarer is toggling). Set LAWSAW_PLOT for
startup.png (XOUT from the supply ramp; XOUT and CLK_RAW over the last 5 ns).
"""
import os

from measure import column, final_amplitude, frequency, load_wrdata, report

F0, WINDOW = 1.402e9, 100e-9


def oscillation(path):
    """(t, XOUT, CLK_RAW, f): the run's data and XOUT's frequency over the last 100 ns (the model
    bench reads the same figure from its own run of this deck)."""
    d = load_wrdata(path)
    t, xout, clk_raw = (column(d, n, path) for n in ("time", "v(xout)", "v(clk_raw)"))
    mid = xout[t >= t[-1] - WINDOW].mean()
    return t, xout, clk_raw, frequency(t, xout, mid, WINDOW)


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    t, xout, clk_raw, f = oscillation(os.path.join(run, "frequency.dat"))
    last = t >= t[-1] - WINDOW
    mid = xout[last].mean()
    print(f"freq_ghz = {f / 1e9:.6f}")
    print(f"freq_err_pct = {abs(f - F0) / F0 * 100:.4f}")
    print(f"amp_vpp = {final_amplitude(t, xout, mid, WINDOW):.4f}")
    print(f"clk_raw_vpp = {clk_raw[last].max() - clk_raw[last].min():.4f}")

    if os.environ.get("LAWSAW_PLOT"):
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, (whole, end) = plt.subplots(2, 1, figsize=(8, 5))
        whole.plot(t * 1e9, xout, lw=0.3, label="XOUT")
        tail = t >= t[-1] - 5e-9
        end.plot(t[tail] * 1e9, xout[tail], label="XOUT")
        end.plot(t[tail] * 1e9, clk_raw[tail], label="CLK_RAW")
        for ax in (whole, end):
            ax.set_xlabel("time (ns)")
            ax.set_ylabel("V")
            ax.legend(loc="upper left")
        fig.tight_layout()
        fig.savefig(os.path.join(run, "startup.png"), dpi=120)


if __name__ == "__main__":
    report(main)
