"""Tests of the model's equations (model/lawsaw_model.py) and of the fit's pieces (model/fit.py) on
cases with known answers: a bare series RLC's Barkhausen frequency, amplitude and envelope growth,
Leeson's formula for a known Q and noise, a rational fit recovering known poles and zeros, the
load read back through the resonator, the lock-in, and the resonator against the architecture's
hand figures."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import fit  # noqa: E402
import lawsaw_model as lm  # noqa: E402

R, L, C, RL = 50.0, 1e-6, 12.9e-15, 50.0       # series RLC into a 50 ohm load
F0 = 1 / (2 * np.pi * np.sqrt(L * C))
RLC = (["IN", "OUT", "GND"], [("R", "IN", "m", R), ("L", "m", "n", L), ("C", "n", "OUT", C)])


def rlc_corner(k0=3.0, amps=(1e-3, 5e-3), gains=(1.0, 0.2), phases=(0.0, 0.0), s_white=1e-17, fc=0.0):
    """A corner with A = k0 (no poles or zeros), Yin = 1 / RL, the series RLC as resonator."""
    return lm.Corner("rlc", {
        "amplifier": {"k0": k0, "zeros": [], "poles": []},
        "input_admittance": {"k0": 1 / RL, "zeros": [], "poles": []},
        "large_signal": {"xin_amplitude_v": list(amps), "gain_ratio": list(gains),
                         "phase_deg": list(phases)},
        "noise": {"xin_white_v2_hz": s_white, "flicker_corner_hz": fc}}, resonator=RLC)


@pytest.fixture(autouse=True)
def no_wiring(monkeypatch):
    monkeypatch.setattr(lm, "C_WIRE", 0.0)     # the RLC cases have no wiring capacitance


def test_series_rlc_barkhausen_frequency():
    m = rlc_corner()
    f_ss, t = m.crossing(span=0.5)
    assert f_ss == pytest.approx(F0, rel=1e-7)
    assert t == pytest.approx(3.0 * RL / (R + RL), rel=1e-6)   # |T| at resonance
    f, a = m.barkhausen()
    assert f == pytest.approx(F0, rel=1e-7)
    # gain condition: 1.5 g(a) = 1, g falling as a power of a from 1 at 1 mV to 0.2 at 5 mV:
    # g = (a / 1 mV)^(ln 0.2 / ln 5) = 1 mV / a, so a = 1.5 mV
    assert a == pytest.approx(1.5e-3, rel=1e-6)


def test_large_signal_phase_moves_the_frequency():
    # a constant lead phi in A: the loop closes where the RLC lags by phi, tan(phi) = Q_L * 2 dw/w
    phi = np.radians(5.0)
    m = rlc_corner(phases=(5.0, 5.0))
    f, _ = m.barkhausen()
    w0, rt = 2 * np.pi * F0, R + RL
    # (w L - 1 / (w C)) / rt = tan(phi): solve the quadratic in w
    b = rt * np.tan(phi) / L
    w = (b + np.sqrt(b ** 2 + 4 * w0 ** 2)) / 2
    assert f == pytest.approx(w / (2 * np.pi), rel=1e-7)


def test_envelope_time_constant_of_series_rlc():
    # T(s) = 1: L s^2 + (R + RL - k0 RL) s + 1/C = 0, so sigma = (k0 RL - R - RL) / (2 L)
    m = rlc_corner(k0=3.0)
    sigma = (3.0 * RL - R - RL) / (2 * L)
    assert m.envelope_tau(F0) == pytest.approx(1 / sigma, rel=1e-6)


def test_loaded_q_and_leeson():
    m = rlc_corner(s_white=4e-18, fc=200e3)
    q = 2 * np.pi * F0 * L / (R + RL)                # the series RLC's loaded Q
    assert m.q_loaded(F0) == pytest.approx(q, rel=1e-6)
    a, fm = 2e-3, 1e6
    expect = 10 * np.log10(4e-18 / a ** 2 * (1 + (F0 / (2 * q * fm)) ** 2) * (1 + 200e3 / fm))
    assert m.leeson(fm, F0, a) == pytest.approx(expect, abs=1e-6)
    # far from the carrier, no flicker: the white floor S_n / a^2
    assert rlc_corner(s_white=4e-18).leeson(1e12, F0, a) == pytest.approx(
        10 * np.log10(4e-18 / a ** 2), abs=1e-3)


def test_amplitude_outside_the_drive_table_is_an_error():
    m = rlc_corner(k0=20.0)                           # needs g = 0.1, the table ends at 0.2
    with pytest.raises(lm.ModelError):
        m.barkhausen()


def test_rational_fit_recovers_known_poles_and_zeros():
    w0 = 2 * np.pi * 1.4e9
    zeros = [0.3 * w0, -4.0 * w0]                     # one right-half-plane zero
    poles = [2.0 * w0, (0.6 + 0.9j) * w0, (0.6 - 0.9j) * w0]
    f = np.geomspace(1e9, 2e9, 400)
    h = lm.rational(2j * np.pi * f, -250.0, zeros, poles)
    k0, z, p = fit.sk_fit(f, h, 2, 3)
    assert k0 == pytest.approx(-250.0, rel=1e-6)
    assert sorted(z, key=lambda x: (x.real, x.imag)) == pytest.approx(sorted(zeros), rel=1e-6)
    assert sorted(p, key=lambda x: (x.real, x.imag)) == pytest.approx(
        sorted(poles, key=lambda x: (x.real, x.imag)), rel=1e-6)


def test_load_read_back_through_the_resonator():
    f = np.linspace(1.3e9, 1.5e9, 7)
    y = 1 / 800 + 2j * np.pi * f * 120e-15
    h = lm.resonator_h(2j * np.pi * f, y)
    assert fit.load_from_h(f, h) == pytest.approx(y, rel=1e-8)


def test_resonator_against_the_architecture_hand_figures():
    # the architecture: XOUT to XIN at 1.402 GHz with 50 fF at XIN, -44.2 dB and -108.5 deg
    s = 2j * np.pi * 1.402e9
    h = lm.resonator_h(s, s * 50e-15)[0]
    assert 20 * np.log10(abs(h)) == pytest.approx(-44.2, abs=0.05)
    assert np.degrees(np.angle(h)) == pytest.approx(-108.5, abs=0.5)


def test_lock_in_reads_amplitude_and_phase():
    f = 1.4e9
    t = np.arange(0, 20e-9, 2e-12)
    v = 0.3 + 0.5 * np.cos(2 * np.pi * f * t + 0.7) + 0.1 * np.cos(2 * np.pi * 3 * f * t)
    x = fit.lock_in(t, v, f, 20e-9, 8e-9)
    assert abs(x) == pytest.approx(0.5, rel=1e-4)
    assert np.angle(x) == pytest.approx(0.7, abs=1e-4)
