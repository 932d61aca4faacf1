"""tools/results.py on a synthetic sign-off folder: which runs it reads for a row and how it writes
the cell (the loop rows' two supplies apart, the worst of each, a run that measured nothing).
Run from the project root: python3 -m pytest tests"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import results  # noqa: E402

LOOP_GAIN = {"name": "loop_gain", "figure": "loopgain.gain_db", "min": 3,
             "at": {"vdd": [1.08, 1.32]}}


def run(spec, folder, log="post.log", text=""):
    d = spec / "loopgain" / folder
    d.mkdir(parents=True)
    (d / log).write_text(text)


def synthetic(spec):
    """tt at both supplies, a nominal run and two samples each; one sample at 1.32 V measured
    nothing; a run at the corner's own supply (a row without at) and slow_cold_vdd_1.08 beside."""
    run(spec, "tt_vdd_1.08", text="gain_db = 10.8\nspur_loss_db = 17.3\n")
    run(spec, "tt_vdd_1.08_sample_1", text="gain_db = 9.5\n")
    run(spec, "tt_vdd_1.08_sample_2", text="gain_db = 11.0\n")
    run(spec, "tt_vdd_1.32", text="gain_db = 16.3\n")
    run(spec, "tt_vdd_1.32_sample_1", text="gain_db = 15.1\n")
    run(spec, "tt_vdd_1.32_sample_2", log="run.log",
        text="Error: no convergence in the operating point\n")
    run(spec, "tt", text="gain_db = 1.0\nen_analog_v = 1.2\n")
    run(spec, "slow_cold_vdd_1.08", text="gain_db = 12.0\n")


def test_conditions_of_the_loop_rows():
    assert results.conditions(LOOP_GAIN) == [("_vdd_1.08", "1.08 V"), ("_vdd_1.32", "1.32 V")]
    assert results.conditions({"name": "x", "figure": "a.b"}) == [("", "")]
    two = results.conditions({"at": {"temp": [-40, 85], "vdd": 1.0}})
    assert two == [("_temp_-40_vdd_1.0", "-40 C, 1.0 V"), ("_temp_85_vdd_1.0", "85 C, 1.0 V")]


def test_loop_row_reads_each_supply_apart(tmp_path):
    synthetic(tmp_path)
    assert results.cell(tmp_path, LOOP_GAIN, "tt", "_vdd_1.08") == "9.5 (worst of 3)"   # not tt's 1.0
    text = results.cell(tmp_path, LOOP_GAIN, "tt", "_vdd_1.32")
    assert text.startswith("15.1 (worst of 2) no value in 1 of 3 runs: Error: no convergence")
    cell = results.row_cell(tmp_path, None, LOOP_GAIN, "tt")
    assert cell.startswith("1.08 V: 9.5 (worst of 3) / 1.32 V: 15.1 (worst of 2) no value")
    # slow_cold has one supply only; fast_hot none
    assert results.row_cell(tmp_path, None, LOOP_GAIN, "slow_cold") == "1.08 V: 12 / 1.32 V: -"
    assert results.row_cell(tmp_path, None, LOOP_GAIN, "fast_hot") == "1.08 V: - / 1.32 V: -"


def test_row_without_at_reads_the_corner_s_own_runs(tmp_path):
    synthetic(tmp_path)
    row = {"name": "analog_enabled", "figure": "loopgain.en_analog_v", "min": 0.97}
    assert results.row_cell(tmp_path, None, row, "tt") == "1.2"
    assert results.row_cell(tmp_path, None, {"name": "x", "figure": "osc.power_mw", "max": 20}, "tt") == "not run"


def test_schematic_beside_each_supply(tmp_path):
    ext, sch = tmp_path / "ext", tmp_path / "sch"
    synthetic(ext)
    run(sch, "tt_vdd_1.08", text="gain_db = 14.0\n")
    run(sch, "tt_vdd_1.32", text="gain_db = 18.0\n")
    cell = results.row_cell(ext, sch, LOOP_GAIN, "tt")
    assert cell.startswith("1.08 V: 9.5 (worst of 3); schematic 14 / 1.32 V: 15.1 (worst of 2)")
    assert cell.endswith("; schematic 18")


def test_table_is_seven_corners_wide(tmp_path):
    synthetic(tmp_path)
    out = subprocess.run([sys.executable, "tools/results.py", "--runs", str(tmp_path)], cwd=ROOT,
                         capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    lines = out.stdout.splitlines()
    assert lines[0] == ("| row | bench.figure | limit | unit | tt | slow_cold | slow_hot | fast_cold "
                        "| fast_hot | slow_hot_bcs | fast_cold_wcs |")
    loop = next(line for line in lines if line.startswith("| loop_gain |"))
    assert loop.count("|") == 12 and "1.08 V: 9.5 (worst of 3)" in loop


def test_corner_whose_name_starts_another(tmp_path):
    # slow_hot's runs are not slow_hot_bcs's, and the other way round
    run(tmp_path, "slow_hot_vdd_1.08", text="gain_db = 6.0\n")
    run(tmp_path, "slow_hot_vdd_1.08_sample_1", text="gain_db = 5.0\n")
    run(tmp_path, "slow_hot_bcs_vdd_1.08", text="gain_db = 2.0\n")
    run(tmp_path, "slow_hot_bcs_vdd_1.08_sample_1", text="gain_db = 1.0\n")
    assert results.row_cell(tmp_path, None, LOOP_GAIN, "slow_hot").startswith("1.08 V: 5 (worst of 2)")
    assert results.row_cell(tmp_path, None, LOOP_GAIN, "slow_hot_bcs").startswith("1.08 V: 1 (worst of 2)")
