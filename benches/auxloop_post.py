"""auxloop post script: phase margin and unity-gain frequency of the driver's local loop.

auxloop.dat (the auxloop deck, wrdata with wr_singlescale and wr_vecnames): frequency and the
complex loop gain l, broken at the cascode gate (L = A beta, the loop being 1 + L).
"""
import os

from measure import column, load_wrdata, pm_deg, report


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "auxloop.dat")
    d = load_wrdata(path)
    pm, f_unity = pm_deg(column(d, "frequency", path), column(d, "l", path))
    print(f"aux_pm_deg = {pm:.2f}")
    print(f"aux_ugf_ghz = {f_unity / 1e9:.4f}")


if __name__ == "__main__":
    report(main)
