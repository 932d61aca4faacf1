"""por post script: release voltage and time, POR_N held low, current after release.

por.dat (the por deck, wrdata with wr_singlescale and wr_vecnames): time, v(vddf), v(porf), i(vf)
(the 10 ns ramp), v(vdds), v(pors), i(vs) (the 1 us ramp). Both ramps start at t = 0.
Release: POR_N's first rise through half of its own supply. Printed:
  por_release_v   the supply at release on the 1 us ramp (where it is the detector's threshold)
  por_release_ns  the time of release on the 10 ns ramp, from the start of the ramp
  por_low_ok      1 if on both ramps POR_N stayed at or below 10% of the supply until the supply
                  reached VALID_V, and the release came after that; else 0
  por_iq_ua       the larger of the two supply currents, averaged over the last IQ_WINDOW of the run
"""
import os

import numpy as np

from measure import MeasureError, column, crossings, load_wrdata, mean_over, report

VALID_V = 0.7        # the supply below which the logic must be held cleared: the flops count from
                     # 0.575 V at slow_cold, the worst of the corners (the cell's header)
IQ_WINDOW = 200e-9   # the current is read over the run's last 200 ns ...
IQ_AFTER = 200e-9    # ... which must start at least 200 ns after each release


def release(t, vdd, por):
    """First time POR_N rises through vdd / 2, and the supply then."""
    r = crossings(t, por - vdd / 2, 0.0, "rise")
    if len(r) == 0:
        raise MeasureError("POR_N never rises through half the supply: no release")
    return r[0], float(np.interp(r[0], t, vdd))


def held_low(t, vdd, por, t_rel):
    """(ok, worst): ok is 1 if POR_N <= 10% of the supply at every sample until the supply first
    reaches VALID_V, and that comes before the release, else 0; worst is the largest share of the
    supply that POR_N reached on those samples (where the supply is above zero)."""
    reach = crossings(t, vdd, VALID_V, "rise")
    if len(reach) == 0:
        raise MeasureError(f"the supply never reaches {VALID_V} V")
    before = t <= min(reach[0], t_rel)
    up = before & (vdd > 0)
    worst = float(np.max(por[up] / vdd[up])) if np.any(up) else 0.0
    ok = reach[0] <= t_rel and np.all(por[before] <= 0.1 * vdd[before])
    return int(ok), worst


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "por.dat")
    d = load_wrdata(path)
    t = column(d, "time", path)
    figs = {}
    for ramp, (nv, np_, ni) in {"fast": ("v(vddf)", "v(porf)", "i(vf)"),
                                 "slow": ("v(vdds)", "v(pors)", "i(vs)")}.items():
        vdd, por, i = (column(d, n, path) for n in (nv, np_, ni))
        t_rel, v_rel = release(t, vdd, por)
        if t[-1] - IQ_WINDOW < t_rel + IQ_AFTER:
            raise MeasureError(f"{ramp} ramp: release at {t_rel * 1e9:.1f} ns leaves no settled "
                               "window for the current at the end of the run")
        iq = -mean_over(t, i, t[-1] - IQ_WINDOW, t[-1])   # the source delivers negative current
        ok, worst = held_low(t, vdd, por, t_rel)
        figs[ramp] = (t_rel, v_rel, ok, iq)
        print(f"# {ramp} ramp: release at {t_rel * 1e9:.2f} ns, {v_rel:.4f} V; held low {ok} "
              f"(POR_N at most {worst:.1%} of the supply before {VALID_V} V); "
              f"current after release {iq * 1e6:.6f} uA")
    print(f"por_release_v = {figs['slow'][1]:.4f}")
    print(f"por_release_ns = {figs['fast'][0] * 1e9:.2f}")
    print(f"por_low_ok = {min(figs['fast'][2], figs['slow'][2])}")
    print(f"por_iq_ua = {max(figs['fast'][3], figs['slow'][3]) * 1e6:.6f}")


if __name__ == "__main__":
    report(main)
