import json
import math
import re
import sys
from pathlib import Path

from ldmeas import MeasureError

# Each corner's worst slacks come from flow/final_report.tcl, which adds them to the final metrics.
RUN = "ihp-sg13g2/ld_seq/base"
CORNERS = ("slow", "fast")
# Rounding in the metrics file, in ns
SLACK_TOLERANCE = 1e-3


# READING
def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise MeasureError(f"{path}: {err.strerror}") from None


def reject_constant(name):
    raise ValueError(f"{name} is not a number")


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path), parse_constant=reject_constant)
    except json.JSONDecodeError as err:
        raise MeasureError(f"{path}: line {err.lineno}: {err.msg}") from None
    except ValueError as err:
        raise MeasureError(f"{path}: {err}") from None
    if not isinstance(metrics, dict):
        raise MeasureError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, path):
    if key not in metrics:
        raise MeasureError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def count(metrics, key, path):
    value = metric(metrics, key, path)
    if value < 0 or value != int(value):
        raise MeasureError(f"{path}: {key} is {value!r}, not a count")
    return int(value)


def clock_period(path):
    periods = [
        match.group(1)
        for line in read_text(path).splitlines()
        if line.startswith("create_clock")
        for match in [re.search(r"-period\s+(\S+)", line)]
    ]
    if len(periods) != 1:
        raise MeasureError(f"{path}: {len(periods)} clocks with a period, expected one")
    try:
        period = float(periods[0])
    except ValueError:
        raise MeasureError(f"{path}: clock period {periods[0]!r} is not a number") from None
    if not 0 < period < math.inf:
        raise MeasureError(f"{path}: clock period {period} is not positive")
    return period


# FIGURES
def read_figures(final_json, route_json, final_sdc):
    """Figures in print order, from the final metrics, the router's metrics and the final SDC."""
    final = read_metrics(final_json)
    route = read_metrics(route_json)
    period = clock_period(final_sdc)

    figures = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            key = f"finish__timing__{check}__ws__corner:{corner}"
            slack = metric(final, key, final_json)
            # A slack longer than the period is in another unit, or no path was timed.
            if abs(slack) > period:
                raise MeasureError(f"{final_json}: {key} = {slack} is beyond the {period} ns period")
            figures[f"{check}_slack_{corner}_ns"] = slack
    for check in ("setup", "hold"):
        worse = min(figures[f"{check}_slack_{corner}_ns"] for corner in CORNERS)
        overall = metric(final, f"finish__timing__{check}__ws", final_json)
        if abs(worse - overall) > SLACK_TOLERANCE:
            raise MeasureError(f"{final_json}: worst {check} slack {overall} is not the worse corner's {worse}")

    figures["route_violations"] = count(route, "detailedroute__route__drc_errors", route_json)
    figures["area_um2"] = metric(final, "finish__design__instance__area__stdcell", final_json)
    cells = count(final, "finish__design__instance__count__stdcell", final_json)
    fill = count(final, "finish__design__instance__count__class:fill_cell", final_json)
    figures["cell_count"] = cells
    figures["cell_count_with_fill"] = cells + fill
    return figures


def format_figure(value):
    return str(value) if isinstance(value, int) else f"{value:.6g}"


def main(argv):
    if len(argv) != 2:
        print("usage: flow_report.py WORK_HOME", file=sys.stderr)
        return 2
    work = Path(argv[1])
    try:
        figures = read_figures(
            work / "logs" / RUN / "6_report.json",
            work / "logs" / RUN / "5_2_route.json",
            work / "results" / RUN / "6_final.sdc",
        )
    except MeasureError as err:
        print(f"flow_report: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
