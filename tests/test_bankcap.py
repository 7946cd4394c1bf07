# -----------------------------------------------------------------------------
# test_bankcap.py      The bank alone: log reading, residue and code choice
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from betsinc import MeasurementError
from betsinc.bankcap import (PROBES, STATES, UNTRIMMED, capacitances_of, choose_codes,
                             deck, residue_db)
from betsinc.capacitance import parse_log

BASE  = 1.2e-12
UNITS = (12e-15, 24e-15, 47e-15)     # F, unequal bits as the switches make them
TOTAL = 0.3e-12                      # F, CH with every ROT open


def probe_value(state, probe, base):
    if probe < 0:
        return TOTAL
    value = base[probe]
    if state:
        value += UNITS[state - 1]
    return TOTAL + value


def log_text(base, repeat_shift=0.0, drop=None, garble=None):
    lines = ["Circuit: bank alone"]
    for state in range(STATES):
        for probe in PROBES:
            if (state, probe) == drop:
                continue
            lines.append(f"probe {state} {probe}")
            value = f"{probe_value(state, probe, base):.10e}"
            if (state, probe) == garble:
                value = value.replace("e", "x")
            lines.append(f"capacitance = {value}")
    lines += ["probe again 0 0", f"capacitance = {probe_value(0, 0, base) + repeat_shift:.10e}"]
    return "\n".join(lines)


def planted():
    """Capacitor 3 one bit-0 unit low at code 4: code 5 puts it back."""
    base = np.full(8, BASE)
    base[3] -= UNITS[0]
    return base


def test_residue_of_one_error():
    error = 2e-3
    capacitances = np.full(8, BASE)
    capacitances[5] *= 1 + error
    expected = 20 * math.log10(error / (8 + error))
    assert residue_db(capacitances) == pytest.approx(expected, abs=1e-9)


def test_log_and_codes():
    measured = capacitances_of(*parse_log(log_text(planted())))
    assert measured.base[3] == pytest.approx(BASE - UNITS[0], rel=1e-9)
    assert measured.units[2, 6] == pytest.approx(UNITS[2], rel=1e-6)
    assert residue_db(measured.at(UNTRIMMED)) < -55
    codes = choose_codes(measured)
    assert codes.tolist() == [4, 4, 4, 5, 4, 4, 4, 4]
    assert residue_db(measured.at(codes)) < -150


@pytest.mark.parametrize("fault", ["missing_probe", "garbled", "draw_moved", "no_repeat",
                                   "bank_of_sixteen"])
def test_log_refused(fault):
    base = planted()
    text = {"missing_probe": log_text(base, drop=(2, 5)),
            "garbled": log_text(base, garble=(1, 4)),
            "draw_moved": log_text(base, repeat_shift=1e-15),
            "no_repeat": log_text(base).rsplit("probe again", 1)[0],
            "bank_of_sixteen": log_text(base) + "\nprobe 0 9\ncapacitance = 1e-12"}[fault]
    with pytest.raises(MeasurementError):
        capacitances_of(*parse_log(text))


def test_deck_instances_the_bank_alone():
    text = deck("/h.spice", "/n.spice", 1.62)
    instance = [line for line in text.splitlines() if line.startswith(("xdut", "+ t0"))]
    assert instance[0].split()[1:4] == ["ch", "cb", "vpre"]
    assert instance[1].split()[-2:] == ["0", "bank"]
    assert ".param vdd=1.62" in text


def test_missing_environment(monkeypatch):
    from betsinc import bankcap
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasurementError):
        bankcap.main()
