"""tools/merge_fingers.py on a small netlist with known answers. Run from the project root:
python3 -m pytest tests"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers  # noqa: E402

NET = """.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos w=1u l=0.13u ad=0.2p as=0.1p pd=2.4u ps=1.2u
X1 b g a vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.2p pd=3.4u ps=2.4u
X2 a g b vss sg13_lv_nmos w=2u l=0.13u ad=0.2p as=0.1p pd=2.4u ps=1.2u
X3 a g b vss sg13_lv_nmos w=1u l=0.13u ad=0.2p as=0.1p pd=2.4u ps=1.2u m=2
C0 a vss 1f
.ends
"""


def devices(out):
    return {l.split()[0]: dict(x.split("=") for x in l.split()[6:])
            for l in out if len(l.split()) > 5 and l.split()[5].startswith("sg13_")}


def test_two_fingers_one_turned_round():
    out = merge_fingers.merge(NET.splitlines())
    dev = devices(out)
    assert set(dev) == {"X0", "X2", "X3"}
    # X1 turned round: its source side (as 0.2p, ps 2.4u) joins X0's drain side
    assert dev["X0"]["m"] == "2"
    assert float(dev["X0"]["ad"]) == pytest.approx(0.2e-12)
    assert float(dev["X0"]["as"]) == pytest.approx(0.2e-12)
    assert float(dev["X0"]["pd"]) == pytest.approx(2.4e-6)
    assert float(dev["X0"]["ps"]) == pytest.approx(2.3e-6)     # (1.2u + 3.4u) / 2
    assert dev["X2"]["m"] == "1"                      # another width: its own group
    assert dev["X3"]["m"] == "2"                      # already multiplied: copied as it is
    assert "C0 a vss 1f" in out


def test_continued_line_fails():
    with pytest.raises(SystemExit):
        merge_fingers.merge([".subckt c a", "X0 a a a a sg13_lv_nmos w=1u l=0.13u", "+ ad=0.1p", ".ends"])


def test_subckt_without_ends_fails():
    with pytest.raises(SystemExit):
        merge_fingers.merge([".subckt c a", "X0 a a a a sg13_lv_nmos w=1u l=0.13u"])
