from importlib.machinery import SourceFileLoader
from importlib.util import module_from_spec, spec_from_loader
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
loader = SourceFileLoader("crossings", str(ROOT / "scripts" / "crossings"))
crossings = module_from_spec(spec_from_loader("crossings", loader))
loader.exec_module(crossings)


def test_figures_of_print_meas_and_echo_lines():
    log = "\n".join([
        "vsd_margin_low_v = 3.194950e-01",
        "nom1                =  5.012000e-05 at=  1.600000e+00",
        "vce_peak_mirror1_high = 1.05 0.93 0.81",
        "Note: Simulation executed from .control section",
    ])
    figures = crossings.figures_of(log)
    assert figures == {"vsd_margin_low_v": pytest.approx(0.319495), "nom1": pytest.approx(5.012e-5),
                       "vce_peak_mirror1_high": pytest.approx(1.05)}


def test_a_clean_run_within_bounds_works(monkeypatch):
    monkeypatch.setitem(crossings.CHECKS, "window", [("0.2 <= low_trip_drop_v <= 0.3", "test bound")])
    figures, reasons = crossings.judge("window", 0, (CASES / "crossings_window_ok.log").read_text())
    assert figures["high_trip_drop_v"] == pytest.approx(0.3765)
    assert reasons == []


@pytest.mark.parametrize("low, high", [(0.26, 0.3), (0.2, 0.25)])
def test_a_figure_out_of_bounds_fails_on_either_side(monkeypatch, low, high):
    monkeypatch.setitem(crossings.CHECKS, "window", [(f"{low} <= low_trip_drop_v <= {high}", "test bound")])
    _, reasons = crossings.judge("window", 0, (CASES / "crossings_window_ok.log").read_text())
    assert len(reasons) == 1 and "low_trip_drop_v" in reasons[0]


def test_a_self_test_that_passes_when_it_must_fail_is_caught():
    _, reasons = crossings.judge("seq_cosim", 0, (CASES / "crossings_seq_bad.log").read_text())
    assert any("pass_bad 1" in reason for reason in reasons)


def test_a_failed_measure_fails_the_run():
    _, reasons = crossings.judge("seq_cosim", 0, (CASES / "crossings_meas_failed.log").read_text())
    assert any("no such vector" in reason for reason in reasons)
    assert any("pass_good" in reason and "not printed" in reason for reason in reasons)


@pytest.mark.parametrize("returncode, log", [(1, "low_trip_drop_v = 0.25\n"), (0, ""), (0, "garbled ===\n")])
def test_a_run_that_did_not_finish_fails(returncode, log):
    _, reasons = crossings.judge("window", returncode, log)
    assert reasons


def test_a_bench_without_checks_fails():
    _, reasons = crossings.judge("new_block", 0, "x_v = 1.0\n")
    assert any("no checks" in reason for reason in reasons)


def test_a_figure_named_error_is_no_trouble():
    figures, reasons = crossings.judge("mux", 0, "err_in0_mv = 0.1\nerr_in1_mv = 0.1\nerr_in2_mv = 0.4\n"
                                                 "settle_max_ns = 270\nmux_error_mv = 0.0\n")
    assert figures["mux_error_mv"] == 0.0
    assert reasons == []


def test_judging_again_without_a_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    _, _, figures, reasons = crossings.run_one(Path("benches/blocks/window.sp"), "fast_hot_low", judge_only=True)
    assert figures == {} and reasons
