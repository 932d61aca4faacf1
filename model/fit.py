"""Generator of model/fit.json: the lawsaw model's numbers at each corner (the architecture, Model).

    python3 model/fit.py [--config signoff/lawsaw_fit.toml] [--corners tt,slow_cold,...] [--reuse]

For each corner, one at a time (one simulation process), it runs through signoff, on the drawn and
extracted core and bias (the squarer is a schematic):
  1. `signoff sim CONFIG loopgain --corner C --samples 0 --at vdd=V`, V the corner's own supply:
     the loopgain AC run. From its two sweeps, loopgain_coarse.dat and loopgain_fine.dat merged by
     measure.load_sweeps as the bench's post script merges them, A = v(xout) / v(xin) is fitted as A0 prod(1 + s/z) / prod(1 + s/p) over 1.0 to
     2.0 GHz (3 zeros, 5 poles), and the load at the resonator's OUT, read back through the
     resonator's own equations from H = v(xr) / v(xout), less the 20 fF of wiring, as XIN's input
     admittance Yin over 1.25 to 1.55 GHz (2 zeros, 1 pole);
  2. `signoff sim CONFIG model_fit --corner C` with LAWSAW_DRIVE_HZ set to the small-signal model's
     zero-phase frequency: the command bench `python3 model/fit.py --bench`, which runs
     benches/model_drive.sp (XIN driven by a staircase of sine amplitudes: the large-signal term,
     XOUT's fundamental over the drive divided by the small-signal step's) and
     benches/model_noise.sp (.noise: the loop's noise referred to XIN, and the poly-resistor check).
Each run's data files are copied to build/model/C/ before the next run empties signoff's folder;
--reuse fits again from those copies without simulating. The fit is written to model/fit.json,
whose first keys name this generator and the runs.
"""
import argparse
import datetime
import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

from measure import MeasureError, column, load_sweeps, load_wrdata  # noqa: E402
import lawsaw_model as lm  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
SWEEPS = ["loopgain_coarse.dat", "loopgain_fine.dat"]    # the loopgain deck's two AC sweeps
W0 = 2 * np.pi * lm.F_REF                 # frequency scale of the fits
AMP_BAND, AMP_ORDER = (1.0e9, 2.0e9), (3, 5)
YIN_BAND, YIN_ORDER = (1.25e9, 1.55e9), (2, 1)
STEP_NS, WINDOW_NS, STEPS = 25, 8, 7      # the drive deck's staircase: 25 ns a step, read 8 ns
K_B = 1.380649e-23


class FitError(Exception):
    """A fit or a run that failed."""


# --- fitting ---------------------------------------------------------------------------------

def sk_fit(f, h, nz, npl, iters=30):
    """Fit h(f) by N(s)/D(s), real polynomials of degree nz and npl in s / W0 with D(0) = 1
    (Sanathanan-Koerner iteration: the linearised error N - h D weighted by 1 / |D| of the last
    pass). Returns (k0, zeros, poles) of k0 prod(1 + s/z_k) / prod(1 + s/p_k), z and p in rad/s."""
    f, h = np.asarray(f, float), np.asarray(h, complex)
    s = 2j * np.pi * f / W0
    d = np.ones_like(h)
    for _ in range(iters):
        w = 1 / np.abs(d)
        cols = [s ** k * w for k in range(nz + 1)] + [-h * s ** k * w for k in range(1, npl + 1)]
        m = np.array(cols).T
        mr = np.vstack([m.real, m.imag])
        rr = np.concatenate([(h * w).real, (h * w).imag])
        scale = np.linalg.norm(mr, axis=0)
        x = np.linalg.lstsq(mr / scale, rr, rcond=None)[0] / scale
        b, a = x[:nz + 1], np.concatenate([[1.0], x[nz + 1:]])
        d = np.polyval(a[::-1], s)
    if b[0] == 0:
        raise FitError("the fitted numerator is zero at s = 0: the form k0 prod(1 + s/z) fails")
    zeros = -np.roots(b[::-1]) * W0 if nz else np.array([])
    poles = -np.roots(a[::-1]) * W0 if npl else np.array([])
    return float(b[0]), zeros, poles


def fit_report(f, h, k0, zeros, poles):
    """Largest error of a fit over its band: (dB, degrees)."""
    r = lm.rational(2j * np.pi * np.asarray(f), k0, zeros, poles) / h
    return float(np.max(np.abs(20 * np.log10(np.abs(r))))), float(np.max(np.abs(np.degrees(np.angle(r)))))


def pairs(values):
    return [[float(np.real(v)), float(np.imag(v))] for v in values]


def load_from_h(f, h_meas):
    """The admittance at the resonator's OUT that gives H = h_meas: H = H0 / (1 + Zo Y), with H0
    the unloaded transfer and Zo the output impedance with IN driven (both from the elements)."""
    s = 2j * np.pi * np.asarray(f)
    h0 = lm.resonator_h(s, 0.0)
    y1 = 1e-3
    zo = (h0 / lm.resonator_h(s, y1) - 1) / y1
    return (h0 / h_meas - 1) / zo


def fit_loopgain(folder):
    """Amplifier and input admittance from one loopgain run's two sweeps in folder."""
    d = load_sweeps(*(Path(folder) / name for name in SWEEPS))
    path = f"the loopgain sweeps in {folder}"
    f = column(d, "frequency", path)
    xin, xout, xr = (column(d, n, path) for n in ("v(xin)", "v(xout)", "v(xr)"))
    a = xout / xin
    k = (f >= AMP_BAND[0]) & (f <= AMP_BAND[1])
    amp = sk_fit(f[k], a[k], *AMP_ORDER)
    amp_err = fit_report(f[k], a[k], *amp)
    k = (f >= YIN_BAND[0]) & (f <= YIN_BAND[1])
    yin = load_from_h(f[k], xr[k] / xout[k]) - 2j * np.pi * f[k] * lm.C_WIRE
    y = sk_fit(f[k], yin, *YIN_ORDER)
    y_err = fit_report(f[k], yin, *y)
    i0 = np.argmin(np.abs(f - lm.F_REF))
    y_ref = yin[np.argmin(np.abs(f[k] - lm.F_REF))]
    return {
        "amplifier": {"k0": amp[0], "zeros": pairs(amp[1]), "poles": pairs(amp[2]),
                      "band_hz": list(AMP_BAND), "max_err_db": amp_err[0], "max_err_deg": amp_err[1]},
        "input_admittance": {"k0": y[0], "zeros": pairs(y[1]), "poles": pairs(y[2]),
                             "band_hz": list(YIN_BAND), "max_err_rel": float(np.max(np.abs(
                                 lm.rational(2j * np.pi * f[k], *y) / yin - 1))),
                             "at_1402mhz": {"c_ff": float(y_ref.imag / W0 * 1e15),
                                            "r_kohm": float(1 / y_ref.real / 1e3)}},
        "loopgain_at_1402mhz_db": float(20 * np.log10(abs(column(d, "t", path)[i0]))),
    }, amp_err, y_err


def lock_in(t, v, f, t_end, window):
    """Complex fundamental of v at f over the whole cycles that end at t_end and span about window:
    v = Re(X exp(j w t))."""
    n = int(window * f)
    t0 = t_end - n / f
    tu = np.linspace(t0, t_end, 200 * n, endpoint=False)
    vu = np.interp(tu, t, v)
    return 2 * np.mean(vu * np.exp(-2j * np.pi * f * tu))


def fit_drive(path, f):
    """The large-signal table from model_drive.dat: for each step, XIN's amplitude, and XOUT's
    fundamental over XIN's, divided by the first (small-signal) step's: gain ratio and phase."""
    d = load_wrdata(path)
    t, xin, xout = (column(d, n, path) for n in ("time", "v(xin)", "v(xout)"))
    if t[-1] < STEPS * STEP_NS * 1e-9 * 0.999:
        raise FitError(f"{path} ends at {t[-1] * 1e9:.1f} ns, before the last step")
    amp, ratio = [], []
    for k in range(1, STEPS + 1):
        te = k * STEP_NS * 1e-9
        xi = lock_in(t, xin, f, te, WINDOW_NS * 1e-9)
        xo = lock_in(t, xout, f, te, WINDOW_NS * 1e-9)
        amp.append(abs(xi))
        ratio.append(xo / xi)
    if not (amp[0] < 0.2e-3 and np.all(np.diff(amp) > 0)):
        raise FitError(f"{path}: the drive's amplitudes {np.round(np.array(amp) * 1e3, 3)} mV are "
                       "not the deck's staircase (a small-signal step, then rising)")
    ratio = np.array(ratio)
    rel = ratio / ratio[0]
    return {
        "drive_hz": f,
        "xin_amplitude_v": [float(a) for a in amp],
        "gain_ratio": [float(x) for x in np.abs(rel)],
        "phase_deg": [float(x) for x in np.degrees(np.unwrap(np.angle(rel)))],
        "small_signal_a_db": float(20 * np.log10(abs(ratio[0]))),
        "small_signal_a_deg": float(np.degrees(np.angle(ratio[0]))),
    }


def fit_noise(noise_path, ac_path, f_carrier, f1=1e6):
    """XIN-referred noise S_n(f) = onoise^2 / |v(xout) / v(xin)|^2 and its white level at the
    carrier; Leeson's flicker corner f_c from XOUT's baseband output noise (the noise that the
    limiting driver mixes to the carrier): the 1/f line through its PSD at f1 = 1 MHz,
    S(f1) f1 / f, meets the floor (the least PSD from 1 kHz to 100 MHz) at f_c. The local slope
    at f1 (d log S / d log f, -1 for pure flicker) is kept beside it."""
    dn, da = load_wrdata(noise_path), load_wrdata(ac_path)
    f = column(dn, "frequency", noise_path)
    on = column(dn, "onoise_spectrum", noise_path)
    fa = column(da, "frequency", ac_path)
    if len(fa) != len(f) or np.max(np.abs(fa / f - 1)) > 1e-9:
        raise FitError("the noise and AC runs are not on the same frequencies")
    if f[0] > 1e3 * 1.001 or f[-1] < 2 * f_carrier:
        raise FitError(f"the noise run spans {f[0]:.3g} to {f[-1]:.3g} Hz: too narrow")
    gain = column(da, "v(xout)", ac_path) / column(da, "v(xin)", ac_path)
    s_xin = on ** 2 / np.abs(gain) ** 2
    lf = np.log(f)
    s_white = float(np.exp(np.interp(np.log(f_carrier), lf, np.log(s_xin))))
    base = np.log(on ** 2)
    floor = float(np.exp(base[f <= 100e6].min()))
    s_f1 = float(np.exp(np.interp(np.log(f1), lf, base)))
    slope = float(np.interp(np.log(f1), lf[1:-1], (base[2:] - base[:-2]) / (lf[2:] - lf[:-2])))
    return {"xin_white_v2_hz": s_white, "xin_white_nv_rthz": float(np.sqrt(s_white) * 1e9),
            "flicker_corner_hz": s_f1 * f1 / floor, "xout_baseband_floor_v2_hz": floor,
            "xout_baseband_1mhz_v2_hz": s_f1, "xout_baseband_1mhz_slope": slope}


# --- running decks ---------------------------------------------------------------------------

def write_deck(template, work, header, netlist, params=None):
    """The deck in work/: its title line, then the corner's header and netlist, then the deck with
    its relative .include paths made absolute and each .param in params set."""
    lines = (ROOT / template).read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = f".include {ROOT / words[1]}"
        if params and len(words) >= 2 and words[0].lower() == ".param":
            name = words[1].split("=")[0]
            if name in params:
                line = f".param {name}={params[name]:.9e}"
        out.append(line)
    deck = Path(work) / Path(template).name
    deck.write_text("\n".join(out) + "\n")
    return deck


def run_ngspice(deck):
    """ngspice -b on deck in its folder; its log beside it. Any error or a non-zero exit: FitError."""
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = run.stdout + run.stderr
    deck.with_suffix(".log").write_text(log)
    errors = [ln for ln in log.splitlines() if "error" in ln.lower()]
    if run.returncode != 0 or errors:
        raise FitError(f"{deck.name}: ngspice exit {run.returncode}: "
                       f"{' | '.join(errors[:3]) or 'see ' + str(deck.with_suffix('.log'))}")
    return log


def echoed(log, name):
    """A figure the deck echoed as 'name = value'."""
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise FitError(f"the run printed no {name}")


def bench():
    """The model_fit command bench at one corner (signoff sets SIGNOFF_*)."""
    work = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    fd = float(os.environ.get("LAWSAW_DRIVE_HZ", lm.F_REF))

    log = run_ngspice(write_deck("benches/model_noise.sp", work, header, netlist))
    for res in ("rppd", "rhigh"):
        ratio = echoed(log, f"{res}_noise") ** 2 / (4 * K_B * temp_k * echoed(log, f"{res}_ohm"))
        print(f"{res}_noise_ratio = {ratio:.4f}")
        if not 0.5 < ratio < 2:
            raise FitError(f"the {res} resistor's noise is {ratio:.3g} x 4kTR: the kit's resistor "
                           "noise is not what .noise sees")
    nz = fit_noise(Path(work) / "model_noise.dat", Path(work) / "model_noise_ac.dat", fd)
    print(f"xin_noise_nv = {nz['xin_white_nv_rthz']:.4f}")
    print(f"flicker_corner_khz = {nz['flicker_corner_hz'] / 1e3:.4g}")

    run_ngspice(write_deck("benches/model_drive.sp", work, header, netlist, {"fd": fd}))
    ls = fit_drive(Path(work) / "model_drive.dat", fd)
    print(f"drive_ghz = {fd / 1e9:.6f}")
    print(f"ss_a_db = {ls['small_signal_a_db']:.3f}")
    for a, g, p in zip(ls["xin_amplitude_v"], ls["gain_ratio"], ls["phase_deg"]):
        print(f"# drive {a * 1e3:.3f} mV: gain ratio {g:.4f}, phase {p:+.3f} deg")


# --- the generator ---------------------------------------------------------------------------

def signoff_sim(config, bench_name, corner, extra_env=None, samples0=False, vdd=None):
    cmd = ["signoff", "sim", config, bench_name, "--corner", corner] + (["--samples", "0"] if samples0 else [])
    cmd += ["--at", f"vdd={vdd:g}"] if vdd is not None else []
    env = dict(os.environ, **(extra_env or {}))
    print("running:", " ".join(cmd), *(f"{k}={v}" for k, v in (extra_env or {}).items()), flush=True)
    run = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True)
    print(run.stdout.strip(), run.stderr.strip(), sep="\n", flush=True)
    if run.returncode != 0:
        raise FitError(f"{' '.join(cmd)}: exit {run.returncode}")
    return run.stdout


def own_vdd(corner):
    """The corner's own supply in the locked limits (the loop rows run at other supplies)."""
    with open(ROOT / "signoff" / "lawsaw.limits.toml", "rb") as fh:
        for c in tomllib.load(fh)["corner"]:
            if c["name"] == corner:
                return float(c["vdd"])
    raise FitError(f"no corner {corner} in the locked limits")


def run_folder(config, bench_name, corner):
    name = Path(config).stem
    text = (ROOT / config).read_text()
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0] == "name" and words[1] == "=":
            name = words[2].strip('"')
            break
    return ROOT / "build" / "signoff" / f"{name}.sim.{bench_name}" / "spec" / bench_name / corner


def small_signal_f(fit):
    """The small-signal model's zero-phase frequency from the amplifier and admittance fits."""
    stub = dict(fit, large_signal={"xin_amplitude_v": [0, 1], "gain_ratio": [1, 1], "phase_deg": [0, 0]},
                noise={"xin_white_v2_hz": 0, "flicker_corner_hz": 0})
    return lm.Corner("stub", stub).crossing()[0]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--config", default="signoff/lawsaw_fit.toml")
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--reuse", action="store_true", help="fit from build/model/ without simulating")
    ap.add_argument("--bench", action="store_true", help="the model_fit command bench (one corner)")
    ap.add_argument("--out", default=str(lm.FIT))
    args = ap.parse_args()
    if args.bench:
        return bench()

    out = {"generated_by": "model/fit.py (do not edit: run make model)",
           "generated_utc": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M"),
           "netlists": "the drawn core and bias, extracted by signoff (C only); the squarer's schematic",
           "runs": {}, "corners": {}}
    for corner in args.corners.split(","):
        keep = ROOT / "build" / "model" / corner
        keep.mkdir(parents=True, exist_ok=True)
        vdd = own_vdd(corner)
        if not args.reuse:
            signoff_sim(args.config, "loopgain", corner, samples0=True, vdd=vdd)
            for name in SWEEPS:      # signoff's folder of a run with --at: CORNER_vdd_V
                shutil.copy(run_folder(args.config, "loopgain", f"{corner}_vdd_{vdd:g}") / name, keep)
        fit, amp_err, y_err = fit_loopgain(keep)
        fd = float(f"{small_signal_f(fit):.6e}")       # as the drive deck gets it
        print(f"{corner}: A fit {amp_err[0]:.3f} dB {amp_err[1]:.3f} deg, Yin fit {y_err[0]:.3f} dB "
              f"{y_err[1]:.3f} deg; small-signal f {fd / 1e9:.6f} GHz", flush=True)
        if not args.reuse:
            signoff_sim(args.config, "model_fit", corner, {"LAWSAW_DRIVE_HZ": f"{fd:.6e}"})
            src = run_folder(args.config, "model_fit", corner)
            for name in ("model_drive.dat", "model_noise.dat", "model_noise_ac.dat", "command.log"):
                shutil.copy(src / name, keep)
        ran = echoed((keep / "command.log").read_text(), "drive_ghz") * 1e9
        if abs(ran / fd - 1) > 1e-6:
            raise FitError(f"{corner}: the drive ran at {ran:.6e} Hz, not at {fd:.6e} Hz")
        fit["large_signal"] = fit_drive(keep / "model_drive.dat", fd)
        fit["noise"] = fit_noise(keep / "model_noise.dat", keep / "model_noise_ac.dat", fd)
        out["corners"][corner] = fit
        out["runs"][corner] = ([f"refit (--reuse) from build/model/{corner}/, the copies of an earlier "
                                "run's loopgain and model_fit data"] if args.reuse else
                               [f"signoff sim {args.config} loopgain --corner {corner} --samples 0 --at vdd={vdd:g}",
                                f"LAWSAW_DRIVE_HZ={fd:.6e} signoff sim {args.config} model_fit --corner {corner}"])
    Path(args.out).write_text(json.dumps(out, indent=1) + "\n")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, MeasureError, lm.ModelError) as e:
        print(f"model fit error: {e}", file=sys.stderr)
        sys.exit(1)
