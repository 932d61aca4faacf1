"""model bench: the committed model (model/lawsaw_model.py with model/fit.json) against a fresh
transient of the oscillator, at one corner (the architecture, Model; design review DR9, review RV6).

A command bench: signoff runs it once a corner with SIGNOFF_CORNER, _VDD, _DIR, _HEADER and
_NETLIST set. It runs the frequency bench's own deck, benches/frequency.sp (the analog loop at its
converged step, 250 ns; design review RV7), on $SIGNOFF_HEADER and $SIGNOFF_NETLIST in
$SIGNOFF_DIR, reads XOUT's frequency over the last 100 ns with the frequency bench's own
measurement (benches/frequency_post.py), evaluates the model at the corner and prints:
  osc_f_ghz           the transistors' frequency (the frequency bench's figure)
  model_f_ghz         the model's (large-signal Barkhausen), model_gain_db its small-signal loop gain
  freq_err_pct        |f_model - f_transistors| / f_transistors * 100      (row model_agreement)
  pn_1mhz_dbc         Leeson's L at 1 MHz offset (stretch row phase_noise); a small-signal estimate
                      around a limiting amplifier: XOUT is clipped (review RV6), so the estimate
                      counts only the phase half of the loop's noise
and the model's other figures (small-signal and unloaded crossings, XIN amplitude, large-signal
phase, loaded Q, envelope time constant, L at 1 MHz without the flicker factor, the flicker
corner). Any failed simulation, measurement or model figure
exits non-zero.
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

from measure import MeasureError  # noqa: E402
from frequency_post import oscillation  # noqa: E402
import lawsaw_model as lm  # noqa: E402
from fit import FitError, run_ngspice, write_deck  # noqa: E402

T_RUN = 250e-9                     # the frequency deck's run


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    deck = write_deck("benches/frequency.sp", work, os.environ["SIGNOFF_HEADER"],
                      os.environ["SIGNOFF_NETLIST"])
    run_ngspice(deck)
    path = work / "frequency.dat"
    t, _, _, f_tr = oscillation(path)
    if t[-1] < T_RUN * 0.999:
        raise MeasureError(f"{path} ends at {t[-1] * 1e9:.1f} ns, not {T_RUN * 1e9:.0f} ns")

    fig = lm.figures(lm.load(corner))
    print(f"osc_f_ghz = {f_tr / 1e9:.6f}")
    for name in ("model_f_ghz", "model_f_ss_ghz", "model_f_unloaded_ghz"):
        print(f"{name} = {fig[name]:.6f}")
    print(f"model_gain_db = {fig['model_gain_db']:.3f}")
    print(f"model_xin_mv = {fig['model_xin_mv']:.4f}")
    print(f"model_ls_phase_deg = {fig['model_ls_phase_deg']:.3f}")
    print(f"model_q_loaded = {fig['model_q_loaded']:.3f}")
    print(f"model_tau_ns = {fig['model_tau_ns']:.3f}")
    print(f"freq_err_pct = {abs(fig['model_f_ghz'] * 1e9 - f_tr) / f_tr * 100:.4f}")
    print(f"pn_1mhz_dbc = {fig['pn_1mhz_dbc']:.2f}")
    print(f"pn_1mhz_white_dbc = {fig['pn_1mhz_white_dbc']:.2f}")
    print(f"flicker_corner_mhz = {fig['flicker_corner_mhz']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, MeasureError, lm.ModelError, KeyError, OSError) as e:
        print(f"model bench error: {e}", file=sys.stderr)
        sys.exit(1)
