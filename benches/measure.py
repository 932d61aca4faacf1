"""Shared measurement functions of the lawsaw benches (numpy only).

Definitions are those of the architecture, "Corners, mismatch and benches" (The cut; Measurements)
and of the plan review, DR5. A function that cannot measure (no oscillation, no crossing, too few
cycles, NaN in the data) raises MeasureError; none returns a zero in its place.
"""
import sys

import numpy as np


class MeasureError(Exception):
    """A figure that cannot be measured from the data given."""


def _finite(*arrays):
    for a in arrays:
        if not np.all(np.isfinite(a)):
            raise MeasureError("the data hold NaN or infinity")


def _check(*arrays):
    _finite(*arrays)
    for a in arrays:
        if len(a) < 2:
            raise MeasureError("fewer than two samples")


# --- time domain ------------------------------------------------------------------------------

def crossings(t, v, level, edge="rise"):
    """Times where v crosses level (edge "rise", "fall" or "both"), by linear interpolation
    between the sample before and the sample after the crossing."""
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")
    t, v = np.asarray(t, float), np.asarray(v, float) - level
    _check(t, v)
    up = (v[:-1] < 0) & (v[1:] >= 0)
    down = (v[:-1] >= 0) & (v[1:] < 0)
    k = np.flatnonzero({"rise": up, "fall": down, "both": up | down}[edge])
    frac = v[k] / (v[k] - v[k + 1])          # share of the step at which v reaches level
    return t[k] + frac * (t[k + 1] - t[k])


def _rises_in_window(t, v, level, window):
    r = crossings(t, v, level, "rise")
    r = r[r >= t[-1] - window]
    if len(r) < 3:
        raise MeasureError(f"{len(r)} rising crossings of {level:.4g} V in the last "
                           f"{window * 1e9:g} ns (at least 3 needed): no oscillation")
    return r


def frequency(t, v, level, window=100e-9):
    """1 / mean period of the rising crossings of level in the last window seconds."""
    r = _rises_in_window(t, v, level, window)
    return (len(r) - 1) / (r[-1] - r[0])


def duty(t, v, level, window=100e-9):
    """High time over period (a fraction), from the crossings of level in the last window:
    each cycle runs from one rising crossing to the next, high until its falling crossing."""
    r = _rises_in_window(t, v, level, window)
    f = crossings(t, v, level, "fall")
    high = 0.0
    for a, b in zip(r[:-1], r[1:]):
        fall = f[(f > a) & (f < b)]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling crossings in the cycle at {a * 1e9:.3f} ns")
        high += fall[0] - a
    return high / (r[-1] - r[0])


def toggling_from(t, v, lo, hi, slack=1.5):
    """Time from which v toggles without a break to the end of the data: the first of its
    full-swing rises (a rise through hi after a fall through lo) after which no period between
    full-swing rises exceeds slack times the median of the last twenty. A swing during the supply
    ramp or the bias's settling, followed by a pause, does not count."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    falls, rises = crossings(t, v, lo, "fall"), crossings(t, v, hi, "rise")
    full, last_fall_used = [], -np.inf
    for r in rises:                        # each rise counts once a fall lies between it and the last
        before = falls[(falls < r) & (falls > last_fall_used)]
        if len(before):
            full.append(r)
            last_fall_used = before[-1]
    full = np.array(full)
    if len(full) < 21:
        raise MeasureError(f"{len(full)} full swings between {lo:.4g} and {hi:.4g} V: no toggle")
    gaps = np.diff(full)
    limit = slack * np.median(gaps[-20:])
    broken = np.flatnonzero(gaps > limit)
    return full[broken[-1] + 1] if len(broken) else full[0]


def cycle_pp(t, v, level):
    """Per-cycle peak-to-peak, a cycle running between two rising crossings of level.
    Returns (end time of each cycle, its peak-to-peak)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    r = crossings(t, v, level, "rise")
    if len(r) < 2:
        raise MeasureError(f"fewer than two rising crossings of {level:.4g} V: no whole cycle")
    idx = np.searchsorted(t, r)              # first sample at or after each crossing
    pp = np.array([np.ptp(v[i:j]) for i, j in zip(idx[:-1], idx[1:])])
    return r[1:], pp


def final_amplitude(t, v, level, window=100e-9):
    """Mean peak-to-peak of the cycles that end in the last window seconds."""
    t_end, pp = cycle_pp(t, v, level)
    last = pp[t_end >= t[-1] - window]
    if len(last) < 2:
        raise MeasureError(f"{len(last)} whole cycles in the last {window * 1e9:g} ns: no oscillation")
    amp = last.mean()
    if not amp > 0:
        raise MeasureError("zero final amplitude")
    return amp


def startup_time(t, v, level, t0=0.0, tol=0.10, window=100e-9):
    """End of the last cycle whose peak-to-peak lies outside +-tol of the final amplitude, minus t0."""
    amp = final_amplitude(t, v, level, window)
    t_end, pp = cycle_pp(t, v, level)
    outside = np.flatnonzero(np.abs(pp - amp) > tol * amp)
    if len(outside) == 0:
        raise MeasureError("every cycle lies within tolerance of the final amplitude: start-up not seen")
    t_start = t_end[outside[-1]]
    if t_start >= t[-1] - window:
        raise MeasureError(f"amplitude still outside +-{tol:.0%} in the last {window * 1e9:g} ns: "
                           "not settled within the run")
    return t_start - t0


def settle_time(t, v, t0=0.0, tol=0.01):
    """Time from t0 until v stays within tol * |final| of its final value (the last sample);
    the band edge is found by linear interpolation."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    _check(t, v)
    final = v[-1]
    if abs(final) < 10e-3:
        raise MeasureError(f"final value {final * 1e3:.3g} mV: settling to a share of it is undefined")
    keep = t >= t0
    t, v = t[keep], v[keep]
    e = np.abs(v - final) - tol * abs(final)  # > 0 outside the band
    out = np.flatnonzero(e > 0)
    if len(out) == 0:
        raise MeasureError("within the band from t0 on: nothing settles (check t0)")
    k = out[-1]
    return t[k] + e[k] / (e[k] - e[k + 1]) * (t[k + 1] - t[k]) - t0


def mean_over(t, y, t0, t1):
    """Time average of y from t0 to t1 (trapezoids; the samples need not be evenly spaced)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    _check(t, y)
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.interp(tt, t, y)
    return np.trapezoid(yy, tt) / (t1 - t0)


# --- frequency domain -------------------------------------------------------------------------

def zero_phase_crossings(f, T):
    """Zero-phase crossings of a loop gain T(f): sign changes of Im T where Re T > 0.
    Returns (frequencies, |T| there), each interpolated linearly in log f between the two points."""
    f, T = np.asarray(f, float), np.asarray(T, complex)
    _check(f, T)
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    pos = T.imag >= 0
    k = np.flatnonzero(pos[:-1] != pos[1:])
    frac = T.imag[k] / (T.imag[k] - T.imag[k + 1])
    lf = np.log(f)
    fc = np.exp(lf[k] + frac * (lf[k + 1] - lf[k]))
    re = T.real[k] + frac * (T.real[k + 1] - T.real[k])
    mag = np.abs(T[k]) + frac * (np.abs(T[k + 1]) - np.abs(T[k]))
    return fc[re > 0], mag[re > 0]


def loop_gain(f, T, f0=1.402e9, span=0.10):
    """|T| in dB at the zero-phase crossing nearest f0, and that crossing's frequency.
    None within +-span of f0: MeasureError."""
    fc, mag = zero_phase_crossings(f, T)
    if len(fc) == 0:
        raise MeasureError("no zero-phase crossing at all")
    i = np.argmin(np.abs(fc - f0))
    if abs(fc[i] - f0) > span * f0:
        raise MeasureError(f"no zero-phase crossing within +-{span:.0%} of {f0 / 1e9:g} GHz "
                           f"(nearest {fc[i] / 1e9:.4f} GHz)")
    return 20 * np.log10(mag[i]), fc[i]


def spur_loss(f, T, f_main, f0=1.402e9, span=0.10, band=(10e6, 20e9)):
    """Minus the largest |T| in dB at every zero-phase crossing in band other than f_main.
    With none: minus 20 log10 of the largest Re T outside +-span of f0 (the review, DR5), or,
    where Re T is nowhere positive there, of the largest |T| there.
    Returns (loss_db, rule), rule one of "crossings", "re_bound", "mag_bound"."""
    f, T = np.asarray(f, float), np.asarray(T, complex)
    fc, mag = zero_phase_crossings(f, T)
    main = np.abs(fc - f_main) <= 1e-9 * f_main
    if not np.any(main):
        raise MeasureError(f"f_main {f_main / 1e9:.6g} GHz is not a zero-phase crossing of T")
    other = ~main & (fc >= band[0]) & (fc <= band[1])
    if np.any(other):
        return -20 * np.log10(mag[other].max()), "crossings"
    away = (np.abs(f - f0) > span * f0) & (f >= band[0]) & (f <= band[1])
    if not np.any(away):
        raise MeasureError(f"no data outside +-{span:.0%} of {f0 / 1e9:g} GHz")
    if np.any(T.real[away] > 0):
        return -20 * np.log10(T.real[away].max()), "re_bound"
    return -20 * np.log10(np.abs(T[away]).max()), "mag_bound"


def pushing(freqs):
    """(max - min) / f at the middle supply, in percent; freqs in supply order, low to high."""
    freqs = np.asarray(freqs, float)
    if len(freqs) < 2 or len(freqs) % 2 == 0 or not np.all(freqs > 0):
        raise MeasureError(f"pushing needs an odd number of positive frequencies, got {freqs}")
    return (freqs.max() - freqs.min()) / freqs[len(freqs) // 2] * 100


def pm_deg(f, L):
    """Phase margin of a loop gain L(f) (the return ratio A beta, loop 1 + L, so its phase starts
    near 0): 180 + the unwrapped phase of L in degrees where |L| first falls through 1.
    Returns (phase margin in degrees, unity-gain frequency), interpolated in log f."""
    f, L = np.asarray(f, float), np.asarray(L, complex)
    _check(f, L)
    mag = np.abs(L)
    k = np.flatnonzero((mag[:-1] >= 1) & (mag[1:] < 1))
    if len(k) == 0:
        raise MeasureError(f"|L| never falls through 1 (from {mag[0]:.3g} to {mag[-1]:.3g})")
    k = k[0]
    frac = (mag[k] - 1) / (mag[k] - mag[k + 1])
    phase = np.degrees(np.unwrap(np.angle(L)))
    lf = np.log(f)
    return 180 + phase[k] + frac * (phase[k + 1] - phase[k]), np.exp(lf[k] + frac * (lf[k + 1] - lf[k]))


def at(f, y, fx):
    """Complex y(f) at fx, interpolated linearly in log f (real and imaginary parts)."""
    lf, lx = np.log(np.asarray(f, float)), np.log(fx)
    return np.interp(lx, lf, np.real(y)) + 1j * np.interp(lx, lf, np.imag(y))


# --- files and scripts ------------------------------------------------------------------------

def load_wrdata(path):
    """An ngspice wrdata file written with wr_singlescale and wr_vecnames, as {name: array}.
    ngspice 45 writes one header row: the scale's name, then each vector's name, twice in a row
    for a complex vector (real column, imaginary column); the scale is written real."""
    try:
        with open(path) as fh:
            names = fh.readline().split()
            rows = [line.split() for line in fh if line.strip()]
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    if not names or not rows:
        raise MeasureError(f"{path}: no header or no data")
    try:
        data = np.array(rows, float)
    except ValueError as e:
        raise MeasureError(f"{path}: unparsed data ({e})") from e
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names in the header, rows of other length")
    _finite(data)
    out, i = {}, 0
    while i < len(names):
        if i + 1 < len(names) and names[i + 1] == names[i] and i > 0:
            out[names[i]] = data[:, i] + 1j * data[:, i + 1]
            i += 2
        else:
            out[names[i]] = data[:, i]
            i += 1
    return out


def merge_sweeps(*sweeps):
    """One AC sweep from several of the same vectors ({name: array} with the scale "frequency", as
    load_wrdata gives them), coarse first: each later sweep's points replace the points of the
    sweeps before it within its own span, from its first frequency to its last (a fine sweep over
    a resonance inside a coarse one). Sorted by frequency, strictly increasing."""
    if not sweeps:
        raise MeasureError("no sweep to merge")
    names = set(sweeps[0])
    if "frequency" not in names:
        raise MeasureError(f"a sweep without the scale 'frequency' (it has {', '.join(sorted(names))})")
    for s in sweeps:
        if set(s) != names:
            raise MeasureError(f"the sweeps hold other vectors: {sorted(set(s) ^ names)}")
        if len(s["frequency"]) < 2 or np.any(np.diff(s["frequency"]) <= 0):
            raise MeasureError("a sweep with fewer than two points or frequencies not increasing")
    out = {name: np.asarray(sweeps[0][name]) for name in names}
    for s in sweeps[1:]:
        f = s["frequency"]
        keep = (out["frequency"] < f[0]) | (out["frequency"] > f[-1])
        out = {name: np.concatenate([out[name][keep], np.asarray(s[name])]) for name in names}
    order = np.argsort(out["frequency"], kind="stable")
    out = {name: a[order] for name, a in out.items()}
    if np.any(np.diff(out["frequency"]) <= 0):
        raise MeasureError("the merged frequencies are not strictly increasing")
    return out


def load_sweeps(*paths):
    """merge_sweeps of the wrdata files at paths (coarse first, then the finer ones)."""
    return merge_sweeps(*(load_wrdata(p) for p in paths))


def column(data, name, path="the data file"):
    """data[name], or a MeasureError naming what the file holds."""
    if name not in data:
        raise MeasureError(f"{path} has no vector {name!r} (it has {', '.join(data)})")
    return data[name]


def report(main):
    """Run a post script's main(); on MeasureError print it and exit non-zero."""
    try:
        main()
    except MeasureError as e:
        print(f"measure error: {e}", file=sys.stderr)
        sys.exit(1)
