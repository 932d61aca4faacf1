"""The power-on reset and runt post scripts on synthetic run folders with known answers.
Run from the project root: python3 -m pytest tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_measure import post, write_dat  # noqa: E402  (the shared run-a-post-script helpers)

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2


# --- por_post ---------------------------------------------------------------------------------

T = np.linspace(0, 1.5e-6, 150001)     # 10 ps steps


def ramp(t_ramp):
    return VDD * np.clip(T / t_ramp, 0, 1)


def released(vdd, t_rel, rise=1e-9):
    """POR_N at 0 until it rises with the supply, through half of it exactly at t_rel."""
    return vdd * np.clip((T - t_rel) / rise + 0.5, 0, 1)


def por_dat(folder, porf=None, pors=None, t_fast=30e-9, v_slow=0.85, i_fast=-2e-9, i_slow=-5e-9):
    vf, vs = ramp(10e-9), ramp(1e-6)
    write_dat(folder / "por.dat", {
        "time": T,
        "v(vddf)": vf, "v(porf)": released(vf, t_fast) if porf is None else porf,
        "i(vf)": np.full_like(T, i_fast),
        "v(vdds)": vs, "v(pors)": released(vs, v_slow / VDD * 1e-6) if pors is None else pors,
        "i(vs)": np.full_like(T, i_slow)})


def test_por_post_known_answers(tmp_path):
    por_dat(tmp_path)
    run, fig = post("por_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    assert fig["por_release_v"] == pytest.approx(0.85, abs=1e-4)      # the slow ramp's supply
    assert fig["por_release_ns"] == pytest.approx(30.0, abs=0.01)     # the fast ramp's time
    assert fig["por_low_ok"] == 1
    assert fig["por_iq_ua"] == pytest.approx(0.005, rel=1e-6)         # the larger current


def test_por_post_por_n_not_low_at_start(tmp_path):
    vs = ramp(1e-6)
    pors = np.where(T < 300e-9, 0.2 * vs, released(vs, 0.85 / VDD * 1e-6))  # 20% of VDD early on
    por_dat(tmp_path, pors=pors)
    run, fig = post("por_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    assert fig["por_low_ok"] == 0
    assert fig["por_release_v"] == pytest.approx(0.85, abs=1e-4)


def test_por_post_release_below_valid_supply(tmp_path):
    por_dat(tmp_path, v_slow=0.5)                 # released at 0.5 V, under VALID_V (0.7 V)
    run, fig = post("por_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    assert fig["por_low_ok"] == 0
    assert fig["por_release_v"] == pytest.approx(0.5, abs=1e-4)


def test_por_post_without_release_fails(tmp_path):
    por_dat(tmp_path, porf=np.zeros_like(T))
    run, fig = post("por_post.py", tmp_path)
    assert run.returncode != 0 and "no release" in run.stderr


def test_por_post_release_too_late_for_the_current_fails(tmp_path):
    vs = ramp(1e-6)
    pors = released(vs, 1.2e-6)                   # released 0.3 us before the end of the run
    por_dat(tmp_path, pors=pors)
    run, fig = post("por_post.py", tmp_path)
    assert run.returncode != 0 and "settled window" in run.stderr


def test_por_post_without_its_file_fails(tmp_path):
    run, _ = post("por_post.py", tmp_path)
    assert run.returncode != 0 and "measure error" in run.stderr


# --- runt_post --------------------------------------------------------------------------------

TG, T0, TPER, TH, EDGE, D = 3e-9, 2e-9, 713.3e-12, 356.65e-12, 20e-12, 120e-12


def trapezoids(t, pulses, height=VDD):
    """Sum of pulses (start, width): linear EDGE rises and falls, width between the starts."""
    v = np.zeros_like(t)
    for s, w in pulses:
        v += height * (np.clip((t - s) / EDGE, 0, 1) - np.clip((t - s - w) / EDGE, 0, 1))
    return v


def counter(t, increments, extra_toggles=(), bits=4):
    """Waveforms of a ripple counter: each increment toggles bit 0 D later, and each fall of
    bit i toggles bit i + 1 D after it; extra_toggles (bit, time) are faults planted on top."""
    toggles = {i: [] for i in range(bits)}
    count = 0
    for tau in sorted(increments):
        new, at = count + 1, tau
        for i in range(bits):
            if (new ^ count) >> i & 1:
                at += D
                toggles[i].append(at)
        count = new % 2 ** bits
    for i, at in extra_toggles:
        toggles[i].append(at)
    q = []
    for i in range(bits):
        level = np.zeros_like(t)
        for k, at in enumerate(sorted(toggles[i])):
            ramp = np.clip((t - at) / EDGE + 0.5, 0, 1)       # crosses VDD / 2 at the toggle time
            level = level + (ramp if k % 2 == 0 else -ramp)
        q.append(VDD * level)
    return q


def runt_dat(folder, groups, extra_toggles=(), unsettled_at=None):
    """groups: for each, (runt start or None, counted pulse times relative to the group)."""
    t = np.arange(0, T0 + TG * len(groups) + 1e-9, 2e-12)
    pulses, increments = [], []
    for g, (runt, counted) in enumerate(groups):
        t0 = T0 + g * TG
        pulses += [(t0, TH), (t0 + TPER, TH)] + ([(t0 + runt, 100e-12)] if runt is not None else [])
        increments += [t0 + c for c in counted]
    q = counter(t, increments, extra_toggles)
    if unsettled_at is not None:                        # bit 3 held at VDD / 2 over a read
        q[3] = np.where(np.abs(t - unsettled_at) < 0.3e-9, VDD / 2, q[3])
    write_dat(folder / "runt.dat", {"time": t, "v(clk)": trapezoids(t, pulses),
                                    **{f"q{i}": q[i] for i in range(4)}})


NORMAL = [0.0, TPER]                       # both normal pulses counted
RUNT = 0.45e-9                             # a runt in the low phase after the first pulse


def test_runt_post_counts_within_one(tmp_path):
    groups = ([(None, NORMAL)] + [(RUNT, NORMAL)] * 3 + [(RUNT, [0.0, RUNT, TPER])] * 2
              + [(RUNT, [0.0])] + [(None, NORMAL)])  # missed; counted; missed with the next
    runt_dat(tmp_path, groups)
    run, fig = post("runt_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    assert fig == {"runt_max_step": 1, "runt_bad": 0}
    assert "steps -1 / 0 / 1: 1 / 3 / 2" in run.stdout


def test_runt_post_a_jump_of_two(tmp_path):
    groups = [(None, NORMAL), (RUNT, [0.0, RUNT, RUNT + 0.1e-9, TPER]), (RUNT, NORMAL),
              (None, NORMAL)]
    runt_dat(tmp_path, groups)
    run, fig = post("runt_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    assert fig == {"runt_max_step": 2, "runt_bad": 1}


def test_runt_post_a_glitch_on_a_later_bit(tmp_path):
    # bit 2 toggles twice in group 2, no fall of bit 1: the count read is right, the ripple not
    groups = [(None, NORMAL), (RUNT, NORMAL), (RUNT, NORMAL), (None, NORMAL)]
    t2 = T0 + 2 * TG
    runt_dat(tmp_path, groups, extra_toggles=[(2, t2 + 0.5e-9), (2, t2 + 0.6e-9)])
    run, fig = post("runt_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    assert fig == {"runt_max_step": 0, "runt_bad": 1}
    assert "ripple broken" in run.stdout


def test_runt_post_a_control_that_loses_a_pulse(tmp_path):
    groups = [(None, NORMAL), (RUNT, NORMAL), (None, [0.0])]
    runt_dat(tmp_path, groups)
    run, fig = post("runt_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    assert fig == {"runt_max_step": 0, "runt_bad": 1}


def test_runt_post_a_bit_not_settled(tmp_path):
    groups = [(None, NORMAL), (RUNT, NORMAL), (RUNT, NORMAL), (None, NORMAL)]
    runt_dat(tmp_path, groups, unsettled_at=T0 + 2 * TG - 0.2e-9)   # the read before group 2
    run, fig = post("runt_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    assert fig["runt_bad"] == 2                   # both groups beside that read
    assert "a bit not settled" in run.stdout


def test_runt_post_without_groups_fails(tmp_path):
    t = np.linspace(0, 20e-9, 2001)
    write_dat(tmp_path / "runt.dat", {"time": t, "v(clk)": 0 * t,
                                      **{f"q{i}": 0 * t for i in range(4)}})
    run, _ = post("runt_post.py", tmp_path)
    assert run.returncode != 0 and "groups" in run.stderr


def test_runt_post_without_its_file_fails(tmp_path):
    run, _ = post("runt_post.py", tmp_path)
    assert run.returncode != 0 and "measure error" in run.stderr


# --- ramp_post --------------------------------------------------------------------------------

def ramp_dat(folder, n_cycles=256, ready_glitch=False, forced_until=0.0, ready_pulse=None,
             clk_pulse=None):
    """POR_N released at 20 ns, CLK_RAW at 1.4 GHz from 30 ns, READY rising half a period after the
    n_cycles-th rising edge of CLK_RAW after the release, CLK passing only after READY. READY sits
    at 0.6 V until forced_until (0: low from t = 0); ready_pulse and clk_pulse, (start, end, volts),
    put READY or CLK at that level over that span."""
    t = np.linspace(0, 320e-9, 320 * 200 + 1)          # 5 ps
    por = VDD * np.clip((t - 20e-9) / 1e-9 + 0.5, 0, 1)
    raw = np.where(t < 30e-9, 0.0, VDD / 2 * (1 + np.tanh(4 * np.sin(2 * np.pi * 1.4e9 * (t - 30e-9)))))
    t_ready = 30e-9 + (n_cycles - 0.5) / 1.4e9          # CLK_RAW rises through VDD / 2 at 30 ns + k / f
    ready = VDD * np.clip((t - t_ready) / 20e-12 + 0.5, 0, 1)
    ready = np.where(t < forced_until, 0.6, ready)
    if ready_pulse:
        ready = np.where((t >= ready_pulse[0]) & (t < ready_pulse[1]), ready_pulse[2], ready)
    if ready_glitch:
        ready = ready + VDD * ((t > 100e-9) & (t < 100.1e-9))
    clk = np.where(t < t_ready + 0.3e-9, 0.0, raw)
    if clk_pulse:
        clk = np.where((t >= clk_pulse[0]) & (t < clk_pulse[1]), clk_pulse[2], clk)
    write_dat(folder / "ramp.dat", {"time": t, "v(clk)": clk, "v(ready)": ready,
                                    "v(xdut.clk_raw)": raw, "v(xdut.por_n)": por})
    return t_ready


def test_ramp_post_known_answers(tmp_path):
    t_ready = ramp_dat(tmp_path)
    run, fig = post("ramp_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    assert fig["ready_cycles"] == 256
    assert fig["ready_ns"] == pytest.approx(t_ready * 1e9, abs=0.01)
    assert fig["por_n_start_v"] == 0
    assert fig["ready_before_v"] == 0
    assert fig["clk_before_ready_v"] == 0
    assert fig["ready_ramp_v"] == 0
    assert fig["clk_ramp_v"] == 0


def test_ramp_post_judges_from_t0_not_from_the_ramps_end(tmp_path):
    # READY at 0.38 V and CLK at 0.16 V for half a nanosecond inside the 10 ns supply ramp
    ramp_dat(tmp_path, ready_pulse=(5.0e-9, 5.5e-9, 0.38), clk_pulse=(5.5e-9, 6.0e-9, 0.16))
    run, fig = post("ramp_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    assert fig["ready_before_v"] == pytest.approx(0.38)
    assert fig["clk_before_ready_v"] == pytest.approx(0.16)
    assert fig["ready_ramp_v"] == pytest.approx(0.38)
    assert fig["clk_ramp_v"] == pytest.approx(0.16)
    assert fig["ready_cycles"] == 256


def test_ramp_post_ready_high_from_the_start(tmp_path):
    ramp_dat(tmp_path, forced_until=2e-9)          # READY at the forced 0.6 V for the first 2 ns
    run, fig = post("ramp_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    assert fig["ready_before_v"] == pytest.approx(0.6)
    assert fig["ready_ramp_v"] == pytest.approx(0.6)


def test_ramp_post_levels_after_the_ramp(tmp_path):
    # READY at 0.2 V at 15 ns and CLK at 0.3 V at 150 ns: judged, and no part of the ramp's figures
    ramp_dat(tmp_path, ready_pulse=(15e-9, 16e-9, 0.2), clk_pulse=(150e-9, 152e-9, 0.3))
    run, fig = post("ramp_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    assert fig["ready_before_v"] == pytest.approx(0.2)
    assert fig["clk_before_ready_v"] == pytest.approx(0.3)
    assert fig["ready_ramp_v"] == 0
    assert fig["clk_ramp_v"] == 0


def test_ramp_post_early_ready(tmp_path):
    t_ready = ramp_dat(tmp_path, n_cycles=3)
    run, fig = post("ramp_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    assert fig["ready_cycles"] == 3
    assert fig["ready_ns"] == pytest.approx(t_ready * 1e9, abs=0.01)


def test_ramp_post_ready_rising_twice_fails(tmp_path):
    ramp_dat(tmp_path, ready_glitch=True)
    run, _ = post("ramp_post.py", tmp_path)
    assert run.returncode != 0 and "READY rises 2 times" in run.stderr


def test_ramp_post_without_its_file_fails(tmp_path):
    run, _ = post("ramp_post.py", tmp_path)
    assert run.returncode != 0 and "measure error" in run.stderr
