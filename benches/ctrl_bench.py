"""Function bench of lawsaw_ctrl: a command bench with no corners (zero-delay logic simulation).

It compiles rtl/lawsaw_ctrl.sv with benches/ctrl_tb.sv and benches/ctrl_probe.sv on the kit's
standard-cell Verilog models with Icarus, runs each test once (one vvp process at a time, one
thread), reads the figures that each run prints and prints:
  ctrl_failures  failed checks over all runs (bench and probe), plus one for each run that
                 crashed, printed no figures or did not end with BENCH PASS or BENCH FAIL
  ctrl_checks    checks made over all runs
  ctrl_states    register states forced before a power-on reset (states run)
It works in $SIGNOFF_DIR (build/ctrl_bench when that is not set) and exits non-zero when Icarus
fails, a run prints no figures, or nothing was checked; with --strict also when a check failed
(for the planted bugs' tests).
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
PERIOD_NS = 0.713                     # 1.402 GHz
STATES = 4096                         # every state of the twelve registers
TESTS = ["phase", "glitch", "runt", "por", "states"]
# Icarus prints this for specify paths of the kit's models, which -gno-specify leaves out anyway.
KNOWN_SORRY = re.compile(r"sorry: ifnone with an edge-sensitive path is not supported\.$")


def figures(text):
    """name = integer lines of a run's output."""
    return {m.group(1): int(m.group(2)) for m in re.finditer(r"^(\w+) = (-?\d+)\s*$", text, re.M)}


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/ctrl_bench")
    work.mkdir(parents=True, exist_ok=True)
    vvp = work / "ctrl_tb.vvp"
    srcs = [ROOT / "rtl/lawsaw_ctrl.sv", ROOT / "benches/ctrl_tb.sv", ROOT / "benches/ctrl_probe.sv",
            KIT / "sg13g2_stdcell.v", KIT / "sg13g2_udp.v"]
    cmd = ["iverilog", "-g2012", "-gno-specify", "-s", "ctrl_tb", "-s", "ctrl_probe", "-o", str(vvp)]
    cmd += [str(s) for s in srcs]
    comp = subprocess.run(cmd, capture_output=True, text=True)
    other = [l for l in (comp.stdout + comp.stderr).splitlines() if l.strip() and not KNOWN_SORRY.search(l)]
    if comp.returncode != 0 or other or not vvp.exists():
        print("\n".join(other) or f"iverilog exited {comp.returncode}")
        print("error: iverilog failed", file=sys.stderr)
        return 1

    failures = checks = states = 0
    for test in TESTS:
        args = ["vvp", "-n", str(vvp), f"+test={test}", f"+period_ns={PERIOD_NS}"]
        if test == "states":
            args.append(f"+states={STATES}")
        run = subprocess.run(args, capture_output=True, text=True, cwd=work)
        (work / f"{test}.log").write_text(run.stdout + run.stderr)
        fig = figures(run.stdout)
        lines = [l for l in run.stdout.splitlines() if l.strip()]
        ended = [l for l in lines if l.startswith("BENCH ")]
        need = ["ctrl_checks", "ctrl_failures", "probe_checks", "probe_failures", "probe_states"]
        if run.returncode != 0 or any(k not in fig for k in need) or not ended:
            print(f"error: run {test} exited {run.returncode} or printed no figures "
                  f"(see {work / (test + '.log')})", file=sys.stderr)
            return 1
        bad = fig["ctrl_failures"] + fig["probe_failures"]
        if ended[-1] != "BENCH PASS" and bad == 0:
            bad = 1                                # the bench's own verdict counts too
        if test == "states" and fig["probe_states"] != STATES:
            print(f"error: states run forced {fig['probe_states']} states, not {STATES}", file=sys.stderr)
            bad += 1
        for l in lines:
            if "FAIL" in l:
                print(f"{test}: {l}")
        print(f"{test}: checks {fig['ctrl_checks']} + {fig['probe_checks']}, failures {bad}")
        failures += bad
        checks += fig["ctrl_checks"] + fig["probe_checks"]
        states += fig["probe_states"] if test == "states" else 0
        if fig["ctrl_checks"] == 0 or fig["probe_checks"] == 0:
            print(f"error: run {test} checked nothing", file=sys.stderr)
            return 1

    print(f"ctrl_checks = {checks}")
    print(f"ctrl_states = {states}")
    print(f"ctrl_failures = {failures}")
    return 1 if failures and "--strict" in sys.argv[1:] else 0


if __name__ == "__main__":
    sys.exit(main())
