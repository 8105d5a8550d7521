import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "layout"))

import straps  # noqa: E402


def um(value):
    return round(value * 1000)


@pytest.fixture
def layouts(tmp_path):
    """A 0.44 um and a 0.16 um Metal1 strip, a 2 um Metal2 rail in two touching pieces, three Via1 and a contact bar."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("testcell")
    metal1 = layout.layer(8, 0)
    metal2 = layout.layer(10, 0)
    via1 = layout.layer(19, 0)
    top.shapes(metal1).insert(db.Box(um(0.78), 0, um(1.22), um(10)))
    top.shapes(metal1).insert(db.Box(um(10.92), 0, um(11.08), um(10)))
    top.shapes(metal2).insert(db.Box(um(19), 0, um(21), um(4)))
    top.shapes(metal2).insert(db.Box(um(19), um(4), um(21), um(10)))
    for x in (30, 35, 40):
        top.shapes(via1).insert(db.Box(um(x - 0.095), um(0.905), um(x + 0.095), um(1.095)))
    top.shapes(via1).insert(db.Box(um(60), um(60), um(60.19), um(60.19)))
    top.shapes(layout.layer(6, 0)).insert(db.Box(um(50.07), um(0.42), um(50.93), um(0.58)))
    layout.write(str(tmp_path / "testcell.gds"))
    return tmp_path


def judged(name, layouts):
    return {result["name"]: result
            for result in straps.judge(straps.read_table((CASES / name).read_text()), layouts)}


def test_widths_and_cuts(layouts):
    results = judged("straps_ok.txt", layouts)
    assert results["strip"]["width_um"] == pytest.approx(0.44, abs=1e-3)
    assert results["strip"]["limit_ma"] == pytest.approx(0.44, abs=1e-3)
    assert results["narrow"]["width_um"] == pytest.approx(0.16, abs=1e-3)
    assert results["narrow"]["limit_ma"] == pytest.approx(0.36)
    assert results["rail"]["width_um"] == pytest.approx(10.0, abs=1e-3)
    assert results["rail"]["limit_ma"] == pytest.approx(20.0, abs=1e-3)
    assert results["vias"]["cuts"] == 3
    assert results["vias"]["limit_ma"] == pytest.approx(1.2)
    assert results["bar"]["cuts"] == 5
    assert results["bar"]["limit_ma"] == pytest.approx(1.5)


def test_currents_scale(layouts):
    results = judged("straps_ok.txt", layouts)
    assert results["strip"]["current_ma"] == pytest.approx(0.30)
    assert results["narrow"]["current_ma"] == pytest.approx(0.15)
    assert results["rail"]["current_ma"] == pytest.approx(0.60)
    assert results["strip"]["ratio"] == pytest.approx(0.30 / 0.44, rel=1e-3)


def test_limits():
    assert straps.metal_limit_ma("metal1", 0.16) == pytest.approx(0.36)
    assert straps.metal_limit_ma("metal1", 1.2) == pytest.approx(1.2)
    assert straps.metal_limit_ma("metal3", 1.8) == pytest.approx(3.6)
    assert straps.metal_limit_ma("topmetal1", 2.0) == pytest.approx(30.0)
    assert straps.cut_limit_ma("via2", 5) == pytest.approx(2.0)
    with pytest.raises(straps.StrapError):
        straps.metal_limit_ma("via1", 1.0)
    with pytest.raises(straps.StrapError):
        straps.cut_limit_ma("metal2", 3)


def test_passes_within_limits(layouts, capsys):
    assert straps.main(["--table", str(CASES / "straps_ok.txt"), "--layouts", str(layouts)]) == 0
    assert "worst testcell strip at 68%" in capsys.readouterr().out


def test_fails_over_limit(layouts, capsys):
    assert straps.main(["--table", str(CASES / "straps_over.txt"), "--layouts", str(layouts)]) == 1
    captured = capsys.readouterr()
    assert "narrow carries 0.400 mA against 0.360 mA" in captured.err
    assert "worst testcell narrow at 111%" in captured.out


def test_worst_in_either_order(layouts, tmp_path, capsys):
    lines = (CASES / "straps_over.txt").read_text().splitlines()
    flipped = tmp_path / "flipped.txt"
    flipped.write_text("\n".join(lines[:2] + [lines[3], lines[2]]) + "\n")
    assert straps.main(["--table", str(flipped), "--layouts", str(layouts)]) == 1
    assert "worst testcell narrow at 111%" in capsys.readouterr().out


@pytest.mark.parametrize("case", ["straps_garbled.txt", "straps_missed.txt"])
def test_bad_table_fails(layouts, case, capsys):
    assert straps.main(["--table", str(CASES / case), "--layouts", str(layouts)]) == 1
    assert "straps:" in capsys.readouterr().err


def test_missing_layout_fails(tmp_path, capsys):
    assert straps.main(["--table", str(CASES / "straps_ok.txt"), "--layouts", str(tmp_path)]) == 1
    assert "no such layout" in capsys.readouterr().err


def test_unknown_current_fails():
    with pytest.raises(straps.StrapError):
        straps.read_table("strap testcell strip metal1 0 5 2 5 nosuch a strip\n")
    with pytest.raises(straps.StrapError):
        straps.read_table("# nothing\n")
