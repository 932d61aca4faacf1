"""pushing post script: the oscillation frequency at 1.2, 1.32 and 1.08 V and the pushing across them.

push.dat (the pushing deck, wrdata with wr_singlescale and wr_vecnames): time, v(xout), with the
supply at 1.2 V until 200 ns, 1.32 V from 210 to 350 ns and 1.08 V from 360 to 500 ns. Each
frequency is read over the last 50 ns of its plateau, on XOUT's crossings of its own mean there
(the deck, as the frequency bench, holds CLK low: there is no CLK to read).
"""
import os

from measure import column, frequency, load_wrdata, pushing, report

# supply tag: (volts, end of its plateau in s); the window is the plateau's last 50 ns
PLATEAUS = {"108": (1.08, 500e-9), "120": (1.20, 200e-9), "132": (1.32, 350e-9)}
WINDOW = 50e-9


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(run, "push.dat")
    d = load_wrdata(path)
    t, xout = column(d, "time", path), column(d, "v(xout)", path)
    freqs = []
    for tag, (vdd, end) in PLATEAUS.items():          # supply order, low to high
        keep = t <= end
        mid = xout[keep & (t >= end - WINDOW)].mean()
        f = frequency(t[keep], xout[keep], mid, WINDOW)
        freqs.append(f)
        print(f"f{tag}_ghz = {f / 1e9:.6f}")
    print(f"pushing_pct = {pushing(freqs):.4f}")


if __name__ == "__main__":
    report(main)
