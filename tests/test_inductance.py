from importlib.machinery import SourceFileLoader
from importlib.util import module_from_spec, spec_from_loader
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOADER = SourceFileLoader("inductance", str(ROOT / "scripts/inductance"))
inductance = module_from_spec(spec_from_loader("inductance", LOADER))
LOADER.exec_module(inductance)


def test_end_fed_rail_is_a_third():
    assert inductance.strap_nh(0.0, [(10, 300.0)]) == pytest.approx(0.088)


def test_middle_fed_rail_is_a_twelfth():
    assert inductance.strap_nh(0.0, [(5, 150.0), (5, 150.0)]) == pytest.approx(0.88e-3 * 300 / 12)


def test_lead_adds_in_full():
    assert inductance.strap_nh(100.0, [(10, 300.0)]) == pytest.approx(0.088 + 0.088)


def test_unequal_arms_weigh_by_their_units():
    # the stage-2 rail with one port near its left end: 11 units on 97 um, 39 on 351 um
    assert inductance.strap_nh(0.0, [(11, 97.0), (39, 351.0)]) == pytest.approx(0.0640, abs=2e-4)
    assert inductance.strap_nh(0.0, [(39, 351.0), (11, 97.0)]) == pytest.approx(0.0640, abs=2e-4)


def test_bad_arms_fail():
    with pytest.raises(inductance.InductanceError):
        inductance.strap_nh(0.0, [])
    with pytest.raises(inductance.InductanceError):
        inductance.strap_nh(-1.0, [(5, 10.0)])


def test_top_level_puts_inductors_in_series():
    text = (ROOT / "spice/ledge_drive.spice").read_text()
    values = {"lin1": 0.03, "lgnd1": 0.17, "lin2": 0.033, "lgnd2": 0.0013}
    out = inductance.top_level(text, values)
    assert "xstage1 s1_in_l s1_out iref1 rep1 vcc s1_gnd_l ld_stage1" in out
    assert "lgnd1 s1_gnd_l gnd 0.17n" in out
    assert "lin2 s2_in s2_in_l 0.033n" in out
    with pytest.raises(inductance.InductanceError):
        inductance.top_level(text.replace("ld_stage2", "ld_other"), values)


def test_bench_ground_moves_to_board():
    text = (ROOT / "benches/include/sp.spi").read_text()
    out = inductance.bench_include(text, 0.2)
    assert "lip board 0 0.2n" in out
    assert "vport1 rfin board" in out
    assert " 0 iref atest" in out  # the IP's own ground stays node 0
    assert "vip board 0 0" in inductance.bench_include(text, 0.0)
    with pytest.raises(inductance.InductanceError):
        inductance.bench_include(text.replace(".control", ".ctrl"), 0.1)
