import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ldmeas import MeasureError  # noqa: E402
from ldmeas.counts import read_counts  # noqa: E402

CASES = Path(__file__).parent / "cases"


def read_case(name, names):
    return read_counts((CASES / name).read_text(), names)


def test_counts_of_a_bench_with_failures():
    counts = read_case("logic_bench_three_failures.log", ["checks", "failures"])
    assert counts == {"checks": 510, "failures": 3}


def test_names_not_asked_for_are_ignored():
    assert read_case("logic_bench_three_failures.log", ["failures"]) == {"failures": 3}


def test_a_garbled_count_fails():
    with pytest.raises(MeasureError, match="not a count"):
        read_case("logic_bench_garbled.log", ["checks", "failures"])


def test_a_run_cut_short_fails():
    with pytest.raises(MeasureError, match="no failures"):
        read_case("logic_bench_cut_short.log", ["checks", "failures"])


def test_a_count_printed_twice_fails():
    with pytest.raises(MeasureError, match="twice"):
        read_case("logic_reset_twice.log", ["reset_unknowns"])


def test_a_negative_count_fails():
    with pytest.raises(MeasureError, match="not a count"):
        read_counts("reset_unknowns = -1\n", ["reset_unknowns"])


def test_empty_output_fails():
    with pytest.raises(MeasureError):
        read_counts("", ["failures"])
