# -----------------------------------------------------------------------------
# test_capacitance.py  Capacitance log reading and typical header
# -----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from betsinc import MeasurementError
from betsinc.capacitance import PROBES, STATES, capacitances_of, parse_log, typical_header

CASES = Path(__file__).resolve().parent / "cases"
BASE  = 1.0e-12
UNITS = (10e-15, 20e-15, 40e-15)
TOTAL = 7.3e-12                      # F, CH with every ROT open


def probe_value(state, probe):
    if probe < 0:
        return TOTAL
    bank, capacitor = divmod(probe, 8)
    value = BASE * (1 + 1e-3 * capacitor - 2e-3 * bank)
    if state:
        value += UNITS[state - 1] * (1 + 0.01 * capacitor)
    return TOTAL + value


def log_text(repeat_shift=0.0, drop=None, garble=None):
    lines = ["Circuit: betsinc rotating capacitors"]
    for state in range(STATES):
        for probe in PROBES:
            if (state, probe) == drop:
                continue
            lines.append(f"probe {state} {probe}")
            value = f"{probe_value(state, probe):.10e}"
            if (state, probe) == garble:
                value = value.replace("e", "x")
            lines.append(f"capacitance = {value}")
    lines += ["probe again 0 0", f"capacitance = {probe_value(0, 0) + repeat_shift:.10e}"]
    return "\n".join(lines)


def test_capacitances_from_log():
    result = capacitances_of(*parse_log(log_text()))

    assert result.base[0, 3] == pytest.approx(BASE * 1.003, rel=1e-9)
    assert result.base[1, 0] == pytest.approx(BASE * 0.998, rel=1e-9)
    assert result.units[1, 2, 5] == pytest.approx(40e-15 * 1.05, rel=1e-6)
    codes = np.full((2, 8), 4)
    codes[0, 1] = 5
    at = result.at(codes)
    assert at[0, 1] == pytest.approx(BASE * 1.001 + (10e-15 + 40e-15) * 1.01, rel=1e-9)
    assert at[0, 2] == pytest.approx(BASE * 1.002 + 40e-15 * 1.02, rel=1e-9)


@pytest.mark.parametrize("fault", ["missing_probe", "garbled", "draw_moved", "no_repeat"])
def test_capacitance_log_refused(fault):
    text = {"missing_probe": log_text(drop=(2, 9)),
            "garbled": log_text(garble=(1, 4)),
            "draw_moved": log_text(repeat_shift=1e-16),
            "no_repeat": log_text().rsplit("\nprobe again", 1)[0]}[fault]

    with pytest.raises(MeasurementError):
        capacitances_of(*parse_log(text))


def test_typical_header_keeps_the_draw():
    original = (CASES / "header_ss_cold.spice").read_text()
    typical = typical_header(original)

    assert "parameters_fet_tt.spice" in typical and "_ss" not in typical
    assert "res_typical__cap_typical__lin.spice" in typical
    assert ".temp 27" in typical and ".param vdd=1.8" in typical
    kept = [line for line in original.splitlines()
            if line.startswith((".option seed", ".param MC_"))]
    assert kept and all(line in typical.splitlines() for line in kept)


def test_typical_header_refuses_unknown_text():
    with pytest.raises(MeasurementError):
        typical_header("* nokit corner\n.temp 27\n")
