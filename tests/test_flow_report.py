import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import flow_report  # noqa: E402
from flow_report import read_figures  # noqa: E402
from ldmeas import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
REPORT = CASES / "flow_6_report.json"
ROUTE = CASES / "flow_5_2_route.json"
SDC = CASES / "flow_6_final.sdc"


def with_key(tmp_path, source, key, value):
    metrics = json.loads(source.read_text())
    if value is None:
        del metrics[key]
    else:
        metrics[key] = value
    path = tmp_path / source.name
    path.write_text(json.dumps(metrics))
    return path


# KNOWN REPORTS
def test_known_report():
    assert read_figures(REPORT, ROUTE, SDC) == {
        "setup_slack_slow_ns": 18.8951,
        "hold_slack_slow_ns": 0.299624,
        "setup_slack_fast_ns": 19.4315,
        "hold_slack_fast_ns": 0.0917103,
        "route_violations": 0,
        "area_um2": 1912.38,
        "cell_count": 98,
        "cell_count_with_fill": 693,
    }


def test_negative_slacks_stay_negative_with_the_other_corner_worse():
    figures = read_figures(CASES / "flow_6_report_negative.json", ROUTE, SDC)
    assert figures["setup_slack_slow_ns"] == -0.3127
    assert figures["setup_slack_fast_ns"] == -0.5213
    assert figures["hold_slack_slow_ns"] == -0.0468
    assert figures["hold_slack_fast_ns"] == 0.0312
    assert figures["cell_count_with_fill"] == 152


def test_route_violations_are_the_final_count(tmp_path):
    route = with_key(tmp_path, ROUTE, "detailedroute__route__drc_errors", 4)
    assert read_figures(REPORT, route, SDC)["route_violations"] == 4


# FAILURES
def test_slack_in_ps_fails():
    with pytest.raises(MeasureError, match="beyond the 33.333 ns period"):
        read_figures(CASES / "flow_6_report_ps.json", ROUTE, SDC)


@pytest.mark.parametrize("missing", ["report", "route", "sdc"])
def test_missing_file_fails(tmp_path, missing):
    paths = {"report": REPORT, "route": ROUTE, "sdc": SDC}
    paths[missing] = tmp_path / "absent"
    with pytest.raises(MeasureError, match="absent"):
        read_figures(paths["report"], paths["route"], paths["sdc"])


def test_garbled_line_fails():
    with pytest.raises(MeasureError, match="line 8"):
        read_figures(CASES / "flow_6_report_garbled.json", ROUTE, SDC)


@pytest.mark.parametrize(
    "key, value",
    [
        ("finish__timing__hold__ws__corner:fast", None),
        ("finish__timing__hold__ws__corner:fast", "N/A"),
        ("finish__design__instance__count__class:fill_cell", None),
        ("finish__design__instance__area__stdcell", True),
    ],
)
def test_missing_or_unreadable_figure_fails(tmp_path, key, value):
    with pytest.raises(MeasureError, match=key):
        read_figures(with_key(tmp_path, REPORT, key, value), ROUTE, SDC)


def test_not_a_number_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(REPORT.read_text().replace("0.299624", "NaN"))
    with pytest.raises(MeasureError, match="NaN"):
        read_figures(report, ROUTE, SDC)


def test_fractional_violation_count_fails(tmp_path):
    route = with_key(tmp_path, ROUTE, "detailedroute__route__drc_errors", 2.5)
    with pytest.raises(MeasureError, match="not a count"):
        read_figures(REPORT, route, SDC)


def test_corner_slacks_from_another_run_fail(tmp_path):
    report = with_key(tmp_path, REPORT, "finish__timing__setup__ws", 17.2)
    with pytest.raises(MeasureError, match="worse corner"):
        read_figures(report, ROUTE, SDC)


def test_sdc_without_a_clock_fails(tmp_path):
    sdc = tmp_path / "final.sdc"
    sdc.write_text("current_design ld_seq\n")
    with pytest.raises(MeasureError, match="0 clocks"):
        read_figures(REPORT, ROUTE, sdc)


# COMMAND LINE
def work_tree(tmp_path, report=REPORT):
    for folder, name, source in [
        ("logs", "6_report.json", report),
        ("logs", "5_2_route.json", ROUTE),
        ("results", "6_final.sdc", SDC),
    ]:
        target = tmp_path / folder / flow_report.RUN / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, target)
    return tmp_path


def test_prints_every_figure(tmp_path, capsys):
    assert flow_report.main(["flow_report.py", str(work_tree(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_slow_ns = 18.8951",
        "hold_slack_slow_ns = 0.299624",
        "setup_slack_fast_ns = 19.4315",
        "hold_slack_fast_ns = 0.0917103",
        "route_violations = 0",
        "area_um2 = 1912.38",
        "cell_count = 98",
        "cell_count_with_fill = 693",
    ]


def test_failure_prints_no_figure(tmp_path, capsys):
    work = work_tree(tmp_path, CASES / "flow_6_report_garbled.json")
    assert flow_report.main(["flow_report.py", str(work)]) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert "6_report.json" in out.err
