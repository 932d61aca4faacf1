"""benches/measure.py on synthetic data with known answers, and the post scripts on small
synthetic .dat files. Run from the project root: python3 -m pytest tests"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure as m  # noqa: E402

F = 1.4e9          # test frequency
P = 1 / F          # its period


def sine(t_end=200e-9, per_period=200, phase=0.3, amp=0.4, mid=0.6, f=F):
    """A sine sampled unevenly (fixed seed), its samples off the crossings."""
    rng = np.random.default_rng(1)
    n = int(t_end * f * per_period)
    t = np.sort(rng.uniform(0, t_end, n))
    return t, mid + amp * np.sin(2 * np.pi * f * t + phase)


# --- crossings, frequency, duty ---------------------------------------------------------------

def test_crossings_of_a_ramp_are_exact():
    t = np.arange(10.0)
    assert m.crossings(t, t, 3.25) == pytest.approx([3.25])
    assert m.crossings(t, 9 - t, 3.25, "fall") == pytest.approx([5.75])
    assert len(m.crossings(t, t, 3.25, "fall")) == 0


def test_crossings_of_a_sine():
    t = (np.arange(20 * 28) + 0.37) * P / 20   # 20 even samples a period, none on a crossing
    v = 0.6 + 0.4 * np.sin(2 * np.pi * F * t + 0.3)
    # sin(2 pi F t + 0.3) rises through zero at t = (k - 0.3 / 2 pi) / F
    want = (np.arange(1, 30) - 0.3 / (2 * np.pi)) * P
    want = want[want < t[-1]]
    got = m.crossings(t, v, 0.6, "rise")
    assert len(got) == len(want) == 28
    assert got == pytest.approx(want, abs=1e-4 * P)
    both = m.crossings(t, v, 0.6, "both")
    assert len(both) == 2 * len(got) or len(both) == 2 * len(got) + 1
    assert np.all(np.diff(both) == pytest.approx(P / 2, rel=1e-3))


def test_frequency_of_a_sine():
    t, v = sine()
    assert m.frequency(t, v, 0.6) == pytest.approx(F, rel=1e-6)
    assert m.frequency(t, v, 0.6, window=20e-9) == pytest.approx(F, rel=2e-6)


def test_duty_of_a_sine_is_half():
    t, v = sine()
    assert m.duty(t, v, 0.6) == pytest.approx(0.5, abs=1e-5)


def test_duty_of_a_squarish_wave_45pct():
    # high while sin > c, c = sin(0.05 pi): high for 0.45 of each period, whatever the shaping
    t, s = sine(amp=1.0, mid=0.0)
    v = 0.6 + 0.6 * np.tanh(8 * (s - np.sin(0.05 * np.pi)))
    assert m.duty(t, v, 0.6) == pytest.approx(0.45, abs=1e-4)
    assert m.frequency(t, v, 0.6) == pytest.approx(F, rel=1e-5)


def test_flat_line_raises():
    t = np.linspace(0, 200e-9, 2001)
    v = np.full_like(t, 0.6)
    for fn in (m.frequency, m.duty, m.final_amplitude, m.startup_time):
        with pytest.raises(m.MeasureError):
            fn(t, v, 0.6)


def test_nan_raises():
    t, v = sine()
    v[100] = np.nan
    with pytest.raises(m.MeasureError):
        m.frequency(t, v, 0.6)


# --- amplitude and start-up -------------------------------------------------------------------

def test_cycle_pp_and_final_amplitude_of_a_sine():
    t, v = sine(per_period=200)
    t_end, pp = m.cycle_pp(t, v, 0.6)
    assert pp == pytest.approx(0.8, abs=2e-3)
    assert np.diff(t_end) == pytest.approx(P, rel=1e-3)
    assert m.final_amplitude(t, v, 0.6) == pytest.approx(0.8, abs=1e-3)


def test_startup_of_a_growing_envelope():
    # envelope 0.4 (1 - exp(-t / tau)): peak-to-peak within 10% of final from tau ln 10 on
    tau, t0 = 50e-9, 20e-9
    t = np.linspace(0, 600e-9, 600 * 200)
    env = 0.4 * (1 - np.exp(-np.clip(t - t0, 0, None) / tau))
    v = 0.6 + env * np.sin(2 * np.pi * F * t)
    got = m.startup_time(t, v, 0.6, t0=t0)
    assert got == pytest.approx(tau * np.log(10), abs=1.5 * P)
    assert m.final_amplitude(t, v, 0.6) == pytest.approx(0.8, rel=1e-3)


def test_startup_not_finished_raises():
    # still growing 28-fold over the last 100 ns
    t = np.linspace(0, 300e-9, 300 * 200)
    v = 0.6 + 1e-3 * np.exp(t / 30e-9) * np.sin(2 * np.pi * F * t)
    with pytest.raises(m.MeasureError, match="not settled"):
        m.startup_time(t, v, 0.6)


def test_startup_not_seen_raises():
    t, v = sine()
    with pytest.raises(m.MeasureError, match="not seen"):
        m.startup_time(t, v, 0.6)


# --- settling ---------------------------------------------------------------------------------

def test_settle_of_an_exponential():
    tau = 12e-9
    t = np.linspace(0, 400e-9, 40001)
    v = 0.75 * (1 - np.exp(-t / tau))
    assert m.settle_time(t, v) == pytest.approx(tau * np.log(100), rel=1e-3)
    # falling onto a non-zero value: 1.2 V to 0.2 V, settles at tau ln(1.0 / 0.002)
    v = 0.2 + 1.0 * np.exp(-t / tau)
    assert m.settle_time(t, v) == pytest.approx(tau * np.log(1.0 / 0.002), rel=1e-3)


def test_settle_with_t0():
    tau, t0 = 10e-9, 30e-9
    t = np.linspace(0, 300e-9, 30001)
    v = 0.5 * (1 - np.exp(-np.clip(t - t0, 0, None) / tau))
    assert m.settle_time(t, v, t0=t0) == pytest.approx(tau * np.log(100), rel=1e-3)


def test_settle_to_zero_raises():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(m.MeasureError, match="final value"):
        m.settle_time(t, 0.5 * np.exp(-t / 5e-9))


def test_settle_already_settled_raises():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(m.MeasureError):
        m.settle_time(t, np.full_like(t, 0.5))


def test_mean_over():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 3.0, 4.0])          # y = t
    assert m.mean_over(t, y, 0.5, 3.5) == pytest.approx(2.0)


# --- loop gain and spurious crossings ---------------------------------------------------------

F0 = 1.402e9
Q = 33


def grid():
    """10 MHz to 20 GHz at 2000 points a decade, and 1.2 to 1.6 GHz at 10 kHz."""
    return np.union1d(np.logspace(7, np.log10(20e9), int(2000 * np.log10(2000)) + 1),
                      np.linspace(1.2e9, 1.6e9, 40001))


def H(f, f0=F0, q=Q):
    """A resonance of zero phase at f0: 1 / (1 + j Q (f/f0 - f0/f))."""
    return 1 / (1 + 1j * q * (f / f0 - f0 / f))


def test_loop_gain_of_a_resonance_with_phase_error():
    # T = A H e^{j theta}: zero phase where Q (x - 1/x) = tan theta, |T| = A cos theta there
    f, A, theta = grid(), 2.0, np.radians(20)
    b = np.tan(theta) / Q
    x = (b + np.sqrt(b * b + 4)) / 2
    gain_db, fc = m.loop_gain(f, A * H(f) * np.exp(1j * theta))
    assert fc == pytest.approx(x * F0, rel=1e-6)
    assert gain_db == pytest.approx(20 * np.log10(A * np.cos(theta)), abs=1e-3)


def test_zero_phase_crossing_interpolates_in_log_f():
    # Im T linear in log f through zero at 2 GHz; |T| linear in log f
    f = np.array([1e9, 4e9])
    T = np.array([1 + 1j, 3 - 1j])
    fc, mag = m.zero_phase_crossings(f, T)
    assert fc == pytest.approx([2e9])
    assert mag == pytest.approx([(np.sqrt(2) + np.sqrt(10)) / 2])


def test_crossing_with_negative_real_part_is_not_one():
    f = np.array([1e9, 2e9])
    assert len(m.zero_phase_crossings(f, np.array([-1 + 1j, -1 - 1j]))[0]) == 0


def test_loop_gain_without_crossing_near_f0_raises():
    f = grid()
    with pytest.raises(m.MeasureError):
        m.loop_gain(f, 2 * H(f, f0=1.7e9))       # its only crossing is 21% off 1.402 GHz
    with pytest.raises(m.MeasureError):
        m.loop_gain(f, 2 * np.exp(-1j * np.pi / 2) * np.ones_like(f))   # no crossing at all


def imag_root(fn, lo, hi):
    """Bisection on Im fn(f) between lo and hi (the reference answer for a spurious crossing)."""
    for _ in range(200):
        mid = (lo + hi) / 2
        if np.sign(fn(mid).imag) == np.sign(fn(lo).imag):
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def test_spur_loss_at_a_known_spurious_crossing():
    # a second, weaker resonance at 300 MHz: a zero-phase crossing near it with |T| near 0.1
    def T(f):
        return 2 * H(f) + 0.1 * H(f, 300e6, 20)
    f = grid()
    gain_db, fc = m.loop_gain(f, T(f))
    fs = imag_root(T, 290e6, 310e6)
    loss, rule = m.spur_loss(f, T(f), fc)
    assert rule == "crossings"
    assert loss == pytest.approx(-20 * np.log10(abs(T(fs))), abs=0.05)


def test_spur_loss_without_spurious_crossing_bound_from_re_t():
    # T = A H has one crossing; Re T = A / (1 + y^2) falls away from f0, largest just past +10%
    f, A = grid(), 2.0
    fc = m.loop_gain(f, A * H(f))[1]
    loss, rule = m.spur_loss(f, A * H(f), fc)
    y = Q * (1.1 - 1 / 1.1)
    assert rule == "re_bound"
    assert loss == pytest.approx(-20 * np.log10(A / (1 + y * y)), abs=0.01)


def test_spur_loss_bound_from_magnitude_where_re_t_is_negative():
    # T = A H^3: Re T < 0 wherever |y| > tan 30 deg, so everywhere outside +-10%; |T| there
    # is largest just past +10%: A / (1 + y^2)^1.5
    f, A = grid(), 8.0
    T = A * H(f) ** 3
    gain_db, fc = m.loop_gain(f, T)
    assert fc == pytest.approx(F0, rel=1e-6)
    assert gain_db == pytest.approx(20 * np.log10(A), abs=1e-3)
    loss, rule = m.spur_loss(f, T, fc)
    y = Q * (1.1 - 1 / 1.1)
    assert rule == "mag_bound"
    assert loss == pytest.approx(-20 * np.log10(A / (1 + y * y) ** 1.5), abs=0.01)


def test_spur_loss_needs_the_main_crossing():
    f = grid()
    with pytest.raises(m.MeasureError):
        m.spur_loss(f, 2 * H(f), 1.3e9)


# --- merging a coarse and a fine sweep ---------------------------------------------------------

def sweeps(per_decade=200, fine_per_decade=5000, fine=(1.25e9, 1.56e9)):
    """The loop benches' two sweeps as the decks run them (ngspice's dec points from the start
    frequency), of T = 2 H at the resonance and a broad spurious crossing, 0.1 H at 370 MHz with
    Q = 3 (the amplifier's own phase, not a second resonator: nothing sharp outside the fine span)."""
    def dec(lo, hi, n):
        return lo * 10 ** (np.arange(int(np.floor(np.log10(hi / lo) * n + 1e-9)) + 1) / n)
    def T(f):
        return 2 * H(f) + 0.1 * H(f, 370e6, 3)
    c = dec(10e6, 20e9, per_decade)
    f = dec(*fine, fine_per_decade)
    return ({"frequency": c, "t": T(c), "v(xin)": np.ones_like(c)},
            {"frequency": f, "t": T(f), "v(xin)": np.ones_like(f)}, T)


def test_merge_sweeps_takes_the_fine_points_inside_its_span():
    coarse, fine, T = sweeps()
    d = m.merge_sweeps(coarse, fine)
    f = d["frequency"]
    assert np.all(np.diff(f) > 0)
    inside = (f >= fine["frequency"][0]) & (f <= fine["frequency"][-1])
    assert f[inside] == pytest.approx(fine["frequency"], rel=1e-15)
    outside = (coarse["frequency"] < fine["frequency"][0]) | (coarse["frequency"] > fine["frequency"][-1])
    assert f[~inside] == pytest.approx(coarse["frequency"][outside], rel=1e-15)
    assert d["t"] == pytest.approx(T(f), rel=1e-12)       # each value stays with its frequency
    assert set(d) == {"frequency", "t", "v(xin)"}


def test_merge_sweeps_order_of_the_fine_one_rules():
    # the later sweep replaces within its span: a fine sweep given first is overwritten by the coarse
    coarse, fine, _ = sweeps()
    assert len(m.merge_sweeps(fine, coarse)["frequency"]) == len(coarse["frequency"])


def test_merged_sweep_measures_as_a_dense_one():
    # loop gain, zero-phase frequency and spurious loss on the merged sweep against the dense grid
    coarse, fine, T = sweeps()
    d = m.merge_sweeps(coarse, fine)
    f_dense = grid()
    g, fc = m.loop_gain(d["frequency"], d["t"])
    g0, fc0 = m.loop_gain(f_dense, T(f_dense))
    assert fc == pytest.approx(fc0, rel=1e-5)
    assert g == pytest.approx(g0, abs=1e-3)
    loss, rule = m.spur_loss(d["frequency"], d["t"], fc)
    loss0, _ = m.spur_loss(f_dense, T(f_dense), fc0)
    assert rule == "crossings"
    assert loss == pytest.approx(loss0, abs=0.01)           # 0.006 dB: |T| linear over 1.16% steps
    # the coarse sweep alone misses the resonance's crossing by far more
    gc, fcc = m.loop_gain(coarse["frequency"], coarse["t"])
    assert abs(fcc / fc0 - 1) > 10 * abs(fc / fc0 - 1)


def test_merge_sweeps_refuses_what_is_not_one_circuit_s_sweeps():
    coarse, fine, _ = sweeps()
    with pytest.raises(m.MeasureError, match="other vectors"):
        m.merge_sweeps(coarse, {"frequency": fine["frequency"], "t": fine["t"]})
    with pytest.raises(m.MeasureError, match="scale"):
        m.merge_sweeps({"t": coarse["t"]})
    with pytest.raises(m.MeasureError, match="not increasing"):
        m.merge_sweeps(coarse, {k: v[::-1] for k, v in fine.items()})
    with pytest.raises(m.MeasureError):
        m.merge_sweeps()


def test_load_sweeps_reads_and_merges_files(tmp_path):
    coarse, fine, T = sweeps()
    write_dat(tmp_path / "a_coarse.dat", coarse)
    write_dat(tmp_path / "a_fine.dat", fine)
    d = m.load_sweeps(tmp_path / "a_coarse.dat", tmp_path / "a_fine.dat")
    assert d["t"] == pytest.approx(T(d["frequency"]), rel=1e-9)
    with pytest.raises(m.MeasureError):
        m.load_sweeps(tmp_path / "a_coarse.dat", tmp_path / "missing.dat")


# --- pushing, phase margin --------------------------------------------------------------------

def test_pushing():
    assert m.pushing([1.400e9, 1.402e9, 1.410e9]) == pytest.approx(0.01 / 1.402 * 100)
    with pytest.raises(m.MeasureError):
        m.pushing([1.4e9, 0.0, 1.41e9])


def test_phase_margin_of_a_two_pole_loop():
    A0, p1, p2 = 100.0, 1e6, 100e6
    f = np.logspace(4, 11, 7001)
    L = A0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))
    # reference: |L(fu)| = 1 by bisection, PM = 180 - atan(fu/p1) - atan(fu/p2)
    lo, hi = 1e6, 1e9
    for _ in range(200):
        mid = np.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(A0 / ((1 + 1j * mid / p1) * (1 + 1j * mid / p2))) > 1 else (lo, mid)
    want = 180 - np.degrees(np.arctan(lo / p1) + np.arctan(lo / p2))
    pm, fu = m.pm_deg(f, L)
    assert fu == pytest.approx(lo, rel=1e-3)
    assert pm == pytest.approx(want, abs=0.05)
    assert 50 < pm < 55                        # about 51.8 deg for these poles


def test_phase_margin_without_unity_crossing_raises():
    f = np.logspace(4, 11, 701)
    with pytest.raises(m.MeasureError):
        m.pm_deg(f, 0.5 / (1 + 1j * f / 1e6))


# --- wrdata files -----------------------------------------------------------------------------

def test_load_wrdata_complex_and_real(tmp_path):
    p = tmp_path / "x.dat"
    p.write_text(" frequency t t v(a) \n 1e9 1.0 -2.0 0.5 \n 2e9 3.0 4.0 0.25 \n")
    d = m.load_wrdata(p)
    assert d["frequency"] == pytest.approx([1e9, 2e9])
    assert d["t"] == pytest.approx([1 - 2j, 3 + 4j])
    assert d["v(a)"] == pytest.approx([0.5, 0.25])


def test_load_wrdata_bad_files_raise(tmp_path):
    with pytest.raises(m.MeasureError):
        m.load_wrdata(tmp_path / "missing.dat")
    p = tmp_path / "short.dat"
    p.write_text(" time v(a) \n 0 1 \n 1 \n")
    with pytest.raises(m.MeasureError):
        m.load_wrdata(p)
    p.write_text(" time v(a) \n 0 nan \n")
    with pytest.raises(m.MeasureError):
        m.load_wrdata(p)


def test_load_wrdata_reads_what_ngspice_writes(tmp_path):
    # an RC divider: the AC ratio is complex, the transient real
    (tmp_path / "rc.cir").write_text("""* wrdata format
vin in 0 dc 0 ac 1 pulse(0 1 0 1n 1n 10n 20n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 1meg 10g
let t = v(out) / v(in)
wrdata ac.dat t v(out)
tran 0.1n 5n
wrdata tran.dat v(out) i(vin)
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", "rc.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    ac = m.load_wrdata(tmp_path / "ac.dat")
    f = ac["frequency"]
    assert np.iscomplexobj(ac["t"]) and not np.iscomplexobj(f)
    assert ac["t"] == pytest.approx(1 / (1 + 2j * np.pi * f * 1e-9), rel=1e-6)
    tr = m.load_wrdata(tmp_path / "tran.dat")
    assert set(tr) == {"time", "v(out)", "i(vin)"} and not np.iscomplexobj(tr["v(out)"])


# --- post scripts on synthetic run folders ----------------------------------------------------

def write_dat(path, columns):
    """A wrdata-style file: {name: array}, complex arrays as two columns of the same name."""
    names, cols = [], []
    for name, a in columns.items():
        a = np.asarray(a)
        if np.iscomplexobj(a):
            names += [name, name]
            cols += [a.real, a.imag]
        else:
            names.append(name)
            cols.append(a)
    np.savetxt(path, np.column_stack(cols), header=" ".join(names), comments="")


def post(script, folder, vdd="1.2"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    env.pop("LAWSAW_PLOT", None)
    run = subprocess.run([sys.executable, f"benches/{script}"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    figures = {}
    for line in run.stdout.splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    return run, figures


def osc_columns(t, xout, clk, ready, clk_raw=None, en_a=None, i_vdd=None):
    """The osc deck's osc.dat columns; CLK_RAW toggling from 30 ns, en_analog at 1.2 V by default."""
    if clk_raw is None:
        clk_raw = np.where(t < 30e-9, 0.6, 0.6 + 0.6 * np.tanh(3 * np.sin(2 * np.pi * F * t)))
    return {"time": t, "v(xout)": xout, "v(clk)": clk, "v(ready)": ready,
            "v(xdut.clk_raw)": clk_raw,
            "v(xdut.en_analog)": np.full_like(t, 1.2) if en_a is None else en_a,
            "i(vdd)": np.full_like(t, -1e-3) if i_vdd is None else i_vdd,
            "i(vib)": np.full_like(t, 50e-6), "v(ibias)": np.full_like(t, 0.5)}


def test_osc_post(tmp_path):
    # CLK is gated until READY rises at 300 ns; duty and power are read after it; CLK and READY
    # are judged from t = 0, the supply ramp included
    tau, t0, t_ready = 40e-9, 10e-9, 300e-9
    t = np.linspace(0, 800e-9, 800 * 100)
    env = 0.35 * (1 - np.exp(-np.clip(t - t0, 0, None) / tau))
    xout = 0.6 + env * np.sin(2 * np.pi * F * t)
    ready = np.where(t < t_ready, 0.0, 1.2)
    ready = np.where((t > 6e-9) & (t < 6.5e-9), 0.04, ready)   # a small pulse in the ramp
    clk = np.where(t < t_ready + 0.2e-9, 0.0, 0.6 + 0.6 * np.tanh(3 * np.sin(2 * np.pi * F * t)))
    clk = np.where((t > 4e-9) & (t < 6e-9), 0.19, clk)  # undriven during the 10 ns supply ramp
    i_vdd = np.where(t < t_ready, -9e-3, -5e-3)          # only the current after READY counts
    en_a = np.where(t < 12e-9, 0.0, 1.2)
    en_a = np.where((t > 50e-9) & (t < 51e-9), 1.1, en_a)
    write_dat(tmp_path / "osc.dat", osc_columns(t, xout, clk, ready, en_a=en_a, i_vdd=i_vdd))
    run, fig = post("osc_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    assert fig["startup_ns"] == pytest.approx(t0 * 1e9 + tau * 1e9 * np.log(10), abs=1.5)
    assert fig["ready_ns"] == pytest.approx(300, abs=0.02)
    assert fig["ready_before_v"] == pytest.approx(0.04)
    assert fig["clk_ramp_v"] == pytest.approx(0.19)
    assert fig["clk_before_ready_v"] == pytest.approx(0.19)
    # the first full toggle: the first rise through 1.08 V after 30 ns, a fall through 0.12 V first
    period = 1 / F
    assert 30 < fig["clk_raw_ns"] < 30 + 1.1 * period * 1e9
    assert fig["en_analog_v"] == 0        # the ramp's end is 10 ns: the enable still low till 12 ns
    assert fig["duty_pct"] == pytest.approx(50, abs=0.1)
    assert fig["amp_vpp"] == pytest.approx(0.7, rel=1e-3)
    assert fig["power_mw"] == pytest.approx(1.2 * 5 + 0.5 * 0.05, rel=1e-4)
    assert "freq_err_pct" not in fig      # the frequency row is the frequency bench's


def test_osc_post_enable_dip(tmp_path):
    # the analog enable dips to 1.1 V for 1 ns at 50 ns; CLK leaks 0.3 V for 2 ns at 150 ns
    t = np.linspace(0, 800e-9, 800 * 100)
    run_clk = 0.6 + 0.6 * np.tanh(3 * np.sin(2 * np.pi * F * t))
    clk = np.where(t < 300.2e-9, 0.0, run_clk)
    clk = np.where((t > 150e-9) & (t < 152e-9), 0.3, clk)
    xout = 0.6 + 0.35 * (1 - np.exp(-t / 40e-9)) * np.sin(2 * np.pi * F * t)
    en_a = np.where((t > 50e-9) & (t < 51e-9), 1.1, 1.2)
    write_dat(tmp_path / "osc.dat", osc_columns(t, xout, clk, np.where(t < 300e-9, 0.0, 1.2),
                                                en_a=en_a))
    run, fig = post("osc_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    assert fig["clk_ramp_v"] == 0
    assert fig["clk_before_ready_v"] == pytest.approx(0.3)
    assert fig["en_analog_v"] == pytest.approx(1.1)


def test_osc_post_clk_raw_never_toggles_fails(tmp_path):
    # CLK_RAW follows the supply up and stays high: no full swing, no clk_raw_ns
    t = np.linspace(0, 800e-9, 800 * 100)
    clk = 0.6 + 0.6 * np.tanh(3 * np.sin(2 * np.pi * F * t))
    xout = 0.6 + 0.35 * np.sin(2 * np.pi * F * t) * (1 - np.exp(-t / 40e-9))
    write_dat(tmp_path / "osc.dat", osc_columns(t, xout, np.where(t < 300.2e-9, 0, clk),
                                                np.where(t < 300e-9, 0.0, 1.2),
                                                clk_raw=np.minimum(t / 10e-9, 1) * 1.2))
    run, fig = post("osc_post.py", tmp_path)
    assert run.returncode != 0 and "no toggle" in run.stderr


def test_osc_post_ready_too_late_fails(tmp_path):
    # READY at 750 ns leaves under 100 ns of CLK to read
    t = np.linspace(0, 800e-9, 800 * 100)
    clk = 0.6 + 0.6 * np.tanh(3 * np.sin(2 * np.pi * F * t))
    write_dat(tmp_path / "osc.dat", osc_columns(t, clk, clk, np.where(t < 750e-9, 0.0, 1.2)))
    run, fig = post("osc_post.py", tmp_path)
    assert run.returncode != 0 and "after READY" in run.stderr


def test_osc_post_without_oscillation_fails(tmp_path):
    t = np.linspace(0, 800e-9, 8001)
    flat = np.full_like(t, 0.6)
    write_dat(tmp_path / "osc.dat", osc_columns(t, flat, 0 * t, 0 * t))
    run, fig = post("osc_post.py", tmp_path)
    assert run.returncode != 0 and "measure error" in run.stderr


def test_toggling_from():
    t = np.linspace(0, 100e-9, 200001)
    # follows a 10 ns ramp up to 1.2 V, one swing down and up at 15 to 20 ns (the bias settling),
    # holds high, then toggles at 1 GHz from 40 ns to the end
    ramp = np.minimum(t / 10e-9, 1) * 1.2
    dip = np.where((t > 15e-9) & (t < 20e-9), 0.0, ramp)
    v = np.where(t < 40e-9, dip, 0.6 + 0.6 * np.cos(2 * np.pi * 1e9 * (t - 40e-9)))
    # the first full-swing rise of the toggling: the rise through 1.08 V after the fall at 40.4 ns
    hi = 40e-9 + (2 * np.pi - np.arccos(0.8)) / (2 * np.pi * 1e9)
    assert m.toggling_from(t, v, 0.12, 1.08) == pytest.approx(hi, abs=2e-12)
    with pytest.raises(m.MeasureError):
        m.toggling_from(t, dip, 0.12, 1.08)


def test_post_without_its_file_fails(tmp_path):
    for script in ("osc_post.py", "frequency_post.py", "loopgain_post.py", "core_loop_post.py",
                   "pushing_post.py", "settle_post.py", "auxloop_post.py"):
        run, _ = post(script, tmp_path)
        assert run.returncode != 0 and "measure error" in run.stderr, script


def test_loopgain_post(tmp_path):
    # the deck's two sweeps, coarse and fine, which the post merges
    stage = -2.0 * np.exp(-1j * np.radians(10))        # inverting, gain 2, 10 deg of lag
    coupling = 0.9 * np.exp(1j * np.radians(5))         # each coupling: -0.9 dB, 5 deg of lead
    coarse, fine, _ = sweeps()
    for name, f in (("coarse", coarse["frequency"]), ("fine", fine["frequency"])):
        write_dat(tmp_path / f"loopgain_{name}.dat",
                  {"frequency": f, "t": 8.0 * H(f) ** 3,
                   **{f"s{n}": stage * np.ones_like(f) for n in range(1, 8)},
                   **{f"c{n}": coupling * np.ones_like(f) for n in range(1, 8)}})
    run, fig = post("loopgain_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    assert fig["coupling2_gain_db"] == pytest.approx(20 * np.log10(0.9), abs=1e-3)
    assert fig["coupling2_lead_deg"] == pytest.approx(5, abs=1e-2)
    # |T| = 8 |H|^3 interpolated between fine points 0.046% apart: at most 0.0035 dB low
    assert fig["gain_db"] == pytest.approx(20 * np.log10(8), abs=4e-3)
    assert fig["f0_ghz"] == pytest.approx(1.402, rel=1e-6)
    assert "# spur_loss_db rule: mag_bound" in run.stdout
    assert fig["stage3_gain_db"] == pytest.approx(20 * np.log10(2), abs=1e-3)
    assert fig["stage3_lag_deg"] == pytest.approx(10, abs=1e-3)
    assert fig["stages_gain_db"] == pytest.approx(7 * 20 * np.log10(2), abs=1e-3)
    assert fig["stages_lag_deg"] == pytest.approx(70, abs=1e-2)
    assert fig["couplings_lead_deg"] == pytest.approx(35, abs=1e-2)
    assert fig["amp_gain_db"] == pytest.approx(7 * 20 * np.log10(2 * 0.9), abs=1e-3)
    assert fig["amp_lag_deg"] == pytest.approx(70 - 35, abs=1e-2)
    # without its fine sweep the post fails rather than read the coarse one alone
    (tmp_path / "loopgain_fine.dat").unlink()
    run, _ = post("loopgain_post.py", tmp_path)
    assert run.returncode != 0 and "measure error" in run.stderr


def test_core_loop_post(tmp_path):
    coarse, fine, _ = sweeps()
    for name, f in (("coarse", coarse["frequency"]), ("fine", fine["frequency"])):
        write_dat(tmp_path / f"core_loop_{name}.dat", {"frequency": f, "t": 8.0 * H(f) ** 3})
    run, fig = post("core_loop_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    assert fig["core_gain_db"] == pytest.approx(20 * np.log10(8), abs=4e-3)   # as above
    assert fig["core_f0_ghz"] == pytest.approx(1.402, rel=1e-6)
    # at(): real and imaginary parts interpolated, the chord of a turning phasor: 0.008 dB low
    assert fig["core_t_1g402_db"] == pytest.approx(20 * np.log10(8), abs=0.012)


def test_pushing_post(tmp_path):
    # the pushing deck's one run: 1.2 V until 200 ns, 1.32 V from 210 ns, 1.08 V from 360 ns,
    # data from 100 ns; XOUT swings about a centre that moves with the supply
    t = np.linspace(100e-9, 500e-9, 400 * 200)         # 5 ps, the deck's step
    f = np.where(t < 205e-9, 1.402e9, np.where(t < 355e-9, 1.405e9, 1.400e9))
    vdd = np.where(t < 205e-9, 1.2, np.where(t < 355e-9, 1.32, 1.08))
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(f[:-1] * np.diff(t))))
    xout = 0.45 * vdd + 0.4 * np.sin(phase)
    write_dat(tmp_path / "push.dat", {"time": t, "v(xout)": xout})
    run, fig = post("pushing_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    assert fig["f108_ghz"] == pytest.approx(1.400, rel=1e-5)
    assert fig["f120_ghz"] == pytest.approx(1.402, rel=1e-5)
    assert fig["f132_ghz"] == pytest.approx(1.405, rel=1e-5)
    assert fig["pushing_pct"] == pytest.approx(0.005 / 1.402 * 100, rel=1e-3)


def test_settle_post(tmp_path):
    t = np.linspace(0, 300e-9, 30001)
    write_dat(tmp_path / "settle.dat", {"time": t,
                                        "v(vbn)": 0.5 * (1 - np.exp(-t / 8e-9)),
                                        "v(vref)": 0.2 * (1 - np.exp(-t / 15e-9))})
    run, fig = post("settle_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    assert fig["settle_ns"] == pytest.approx(15 * np.log(100), rel=1e-3)
    assert "# slowest_node v(vref)" in run.stdout


def test_auxloop_post(tmp_path):
    f = np.logspace(5, 11, 6001)
    L = 100.0 / ((1 + 1j * f / 1e6) * (1 + 1j * f / 100e6))
    write_dat(tmp_path / "auxloop.dat", {"frequency": f, "l": L})
    run, fig = post("auxloop_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    assert 50 < fig["aux_pm_deg"] < 55
    assert 0.07 < fig["aux_ugf_ghz"] < 0.08


def test_frequency_post(tmp_path):
    # XOUT at 1.4 GHz around 0.65 V after a 10 ns start-up; CLK_RAW squared from it
    t = np.linspace(0, 250e-9, 250 * 200)
    xout = 0.65 + 0.45 * (1 - np.exp(-t / 10e-9)) * np.sin(2 * np.pi * F * t)
    clk_raw = 0.6 + 0.6 * np.tanh(5 * np.sin(2 * np.pi * F * t))
    write_dat(tmp_path / "frequency.dat", {"time": t, "v(xout)": xout, "v(clk_raw)": clk_raw})
    run, fig = post("frequency_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    assert fig["freq_ghz"] == pytest.approx(1.4, rel=1e-6)
    assert fig["freq_err_pct"] == pytest.approx(0.002 / 1.402 * 100, rel=1e-3)
    assert fig["amp_vpp"] == pytest.approx(0.9, rel=2e-3)
    assert fig["clk_raw_vpp"] == pytest.approx(1.2, rel=1e-3)
