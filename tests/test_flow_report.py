# -----------------------------------------------------------------------------
# test_flow_report.py  Flow report parsing tests
# -----------------------------------------------------------------------------

import json

import pytest

from betsinc import MeasurementError
from betsinc.flow_report import figures, main, route_violations, worst_slacks

REPORT = """\
Startpoint: FAST$_DFF_PN1_ (rising edge-triggered flip-flop clocked by CLK8)
                                       -0.8441   slack (VIOLATED)
Warning: There is 1 input port missing set_input_delay.
worst slack max -0.8441
worst slack min 0.1698
"""

METRICS = {"detailedroute__route__drc_errors": 3,
           "detailedroute__antenna__violating__nets": 1,
           "detailedroute__antenna_diodes_count": 7}


def write_work(folder, slow=REPORT, fast=REPORT, metrics=METRICS):
    logs = folder / "logs/sky130hd/sequencer/base"
    logs.mkdir(parents=True)
    if metrics is not None:
        (logs / "5_2_route.json").write_text(json.dumps(metrics))
    for corner, text in (("slow", slow), ("fast", fast)):
        if text is not None:
            (folder / f"slack_{corner}.rpt").write_text(text)
    return folder


def test_known_slack():
    assert worst_slacks(REPORT) == (-0.8441, 0.1698)


def test_known_violations():
    assert route_violations(METRICS) == 4


def test_prints_every_figure(tmp_path, capsys):
    fast = REPORT.replace("max -0.8441", "max 0.5568").replace("min 0.1698", "min 0.0973")
    work = write_work(tmp_path, fast=fast)

    assert main([str(work)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 4",
        "setup_slack_slow_ns = -0.8441",
        "hold_slack_slow_ns = 0.1698",
        "setup_slack_fast_ns = 0.5568",
        "hold_slack_fast_ns = 0.0973",
    ]


@pytest.mark.parametrize("text", [
    "",
    "worst slack max -0.8441\n",
    "worst slack max INF\nworst slack min 0.1698\n",
    "worst slack max 1e+30\nworst slack min 0.1698\n",
    "worst slack max -0.84x\nworst slack min 0.1698\n",
    REPORT + "worst slack min 0.2000\n",
])
def test_refuses_report(text):
    with pytest.raises(MeasurementError):
        worst_slacks(text)


@pytest.mark.parametrize("metrics", [
    {"detailedroute__route__drc_errors": 0},
    {"detailedroute__route__drc_errors": "0",
     "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": -1,
     "detailedroute__antenna__violating__nets": 0},
])
def test_refuses_metrics(metrics):
    with pytest.raises(MeasurementError):
        route_violations(metrics)


@pytest.mark.parametrize("missing", ["slow", "fast", "metrics"])
def test_missing_file_fails(tmp_path, capsys, missing):
    work = write_work(tmp_path,
                      slow=None if missing == "slow" else REPORT,
                      fast=None if missing == "fast" else REPORT,
                      metrics=None if missing == "metrics" else METRICS)

    with pytest.raises(MeasurementError):
        figures(work)
    assert main([str(work)]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_metrics_fail(tmp_path):
    work = write_work(tmp_path)
    (work / "logs/sky130hd/sequencer/base/5_2_route.json").write_text("{\"detailedroute")

    with pytest.raises(MeasurementError):
        figures(work)
