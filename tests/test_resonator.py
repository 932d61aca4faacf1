"""The resonator bench: its figures against the architecture's hand analysis ("The resonator and
what it asks of the amplifier"), and a non-zero exit when ngspice fails or finds no resonance."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def bench(root, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    run = subprocess.run([sys.executable, "benches/resonator.py"], cwd=root, env=env,
                         capture_output=True, text=True)
    return run, {k.strip(): float(v) for k, v in
                 (line.split("=") for line in run.stdout.splitlines() if "=" in line)}


def test_resonator_figures(tmp_path):
    run, fig = bench(ROOT, tmp_path)
    assert run.returncode == 0, run.stderr
    assert fig["peak_ghz"] == pytest.approx(1.404, abs=0.002)      # hand figure 1.404 GHz
    assert fig["peak_s21_db"] == pytest.approx(-58.5, abs=0.3)     # hand figure -58.5 dB
    assert fig["peak_s21_db"] - fig["s21_m10_db"] == pytest.approx(15, abs=0.5)
    assert fig["peak_s21_db"] - fig["s21_p10_db"] == pytest.approx(18, abs=0.5)
    assert fig["reject_db"] >= 12


def copy_project(tmp_path, model):
    root = tmp_path / "copy"
    (root / "resonator").mkdir(parents=True)
    shutil.copytree(ROOT / "benches", root / "benches")
    (root / "resonator" / "saw_zno.sp").write_text(model)
    (tmp_path / "run").mkdir()
    return root


def test_ngspice_error_fails(tmp_path):
    root = copy_project(tmp_path, ".subckt saw_zno IN OUT GND\nr1 IN OUT nonsense\n.ends\n")
    run, fig = bench(root, tmp_path / "run")
    assert run.returncode != 0 and "ngspice" in run.stderr and not fig


def test_no_resonance_fails(tmp_path):
    root = copy_project(tmp_path, ".subckt saw_zno IN OUT GND\nr1 IN OUT 1k\nc1 OUT GND 1p\n.ends\n")
    run, fig = bench(root, tmp_path / "run")
    assert run.returncode != 0 and "no resonance" in run.stderr and not fig
