# -----------------------------------------------------------------------------
# test_flow_report.py  Flow report parsing tests
# -----------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest

from betsinc import MeasurementError
from betsinc.flow_report import figures, main, route_violations, worst_slacks

CASES   = Path(__file__).resolve().parent / "cases" / "flow"
METRICS = json.loads((CASES / "route.json").read_text())
LOGS    = "logs/sky130hd/sequencer/base"


def case(name):
    return (CASES / name).read_text()


def write_work(folder, slow="slow.rpt", fast="fast.rpt", metrics="route.json"):
    """A flow work folder holding the named cases, or None to leave one out."""
    (folder / LOGS).mkdir(parents=True)
    if metrics is not None:
        shutil.copy(CASES / metrics, folder / LOGS / "5_2_route.json")
    for corner, name in (("slow", slow), ("fast", fast)):
        if name is not None:
            shutil.copy(CASES / name, folder / f"slack_{corner}.rpt")
    return folder


# ------------------------------------------------------------- readings -----
def test_known_slack():
    assert worst_slacks(case("slow.rpt")) == (-0.0310, 0.6512)
    assert worst_slacks(case("fast.rpt")) == (13.9876, 0.0410)


def test_known_violations():
    assert route_violations(METRICS) == 0
    assert route_violations({**METRICS, "detailedroute__route__drc_errors": 3,
                             "detailedroute__antenna__violating__nets": 1}) == 4


def test_prints_every_figure(tmp_path, capsys):
    work = write_work(tmp_path)

    assert main([str(work)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_slow_ns = -0.0310",
        "hold_slack_slow_ns = 0.6512",
        "setup_slack_fast_ns = 13.9876",
        "hold_slack_fast_ns = 0.0410",
    ]


# ------------------------------------------------------------- refusals -----
@pytest.mark.parametrize("name", ["unconstrained.rpt", "untimed.rpt"])
def test_refuses_case(name):
    with pytest.raises(MeasurementError):
        worst_slacks(case(name))


@pytest.mark.parametrize("text", [
    "",
    "worst slack max -0.0310\n",
    "worst slack max 1e+30\nworst slack min 0.0410\n",
    "worst slack max -0.03x\nworst slack min 0.0410\n",
    "[WARNING STA-0450] no paths found.\nworst slack max 0.1\nworst slack min 0.1\n",
])
def test_refuses_report(text):
    with pytest.raises(MeasurementError):
        worst_slacks(text)


def test_refuses_second_reading():
    with pytest.raises(MeasurementError):
        worst_slacks(case("slow.rpt") + "worst slack min 0.2000\n")


@pytest.mark.parametrize("metrics", [
    {"detailedroute__route__drc_errors": 0},
    {"detailedroute__route__drc_errors": "0",
     "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": -1,
     "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": 0,
     "detailedroute__antenna__violating__nets": None},
])
def test_refuses_metrics(metrics):
    with pytest.raises(MeasurementError):
        route_violations(metrics)


@pytest.mark.parametrize("missing", ["slow", "fast", "metrics"])
def test_missing_file_fails(tmp_path, capsys, missing):
    work = write_work(tmp_path, **{missing: None})

    with pytest.raises(MeasurementError):
        figures(work)
    assert main([str(work)]) == 1
    assert capsys.readouterr().out == ""


def test_unconstrained_report_fails(tmp_path, capsys):
    work = write_work(tmp_path, fast="unconstrained.rpt")

    assert main([str(work)]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_metrics_fail(tmp_path):
    work = write_work(tmp_path)
    (work / LOGS / "5_2_route.json").write_text("{\"detailedroute")

    with pytest.raises(MeasurementError):
        figures(work)
