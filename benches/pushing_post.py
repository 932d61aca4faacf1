"""pushing post script: CLK frequency at 1.08, 1.2 and 1.32 V and the pushing across them.

push_108.dat, push_120.dat, push_132.dat (the pushing deck, wrdata with wr_singlescale and
wr_vecnames): time, v(clk). Each frequency is read at half its own supply.
"""
import os

from measure import column, frequency, load_wrdata, pushing, report

SUPPLIES = {"108": 1.08, "120": 1.20, "132": 1.32}


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    freqs = []
    for tag, vdd in SUPPLIES.items():
        path = os.path.join(run, f"push_{tag}.dat")
        d = load_wrdata(path)
        f = frequency(column(d, "time", path), column(d, "v(clk)", path), vdd / 2)
        freqs.append(f)
        print(f"f{tag}_ghz = {f / 1e9:.6f}")
    print(f"pushing_pct = {pushing(freqs):.4f}")


if __name__ == "__main__":
    report(main)
