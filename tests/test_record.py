# -----------------------------------------------------------------------------
# test_record.py       Record checks: trim pins, edges, quiet tone
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from betsinc import MeasurementError
from betsinc.record import (GATES, PHASES, TONE_START, Run, crossings, edge_spread, macro_line,
                            tone_before_start)
from betsinc.waves import Waves

VDD    = 1.8
STEP   = 10e-12
END    = 400e-9


def gate_waves(shift=0.0, tone_before=0.0, drop_gate=None):
    """Gates toggling every 18.44 ns on a 10 ps grid, with linear edges."""
    time = np.arange(0, END, STEP)
    values = {}
    for index, (phase_name, gate) in enumerate(zip(PHASES, GATES)):
        phase = ((time - shift - index * 1e-9) % 36.88e-9) / 36.88e-9
        level = np.clip(np.minimum(phase, 0.5 - phase + 0.5) * 40, 0, 1)
        values[phase_name] = VDD * (level if phase_name != drop_gate else 0 * time)
        values[gate] = VDD * level
    values["ref"] = np.zeros_like(time)
    values["tone"] = np.where(time < TONE_START, tone_before, 0.0)
    return Waves(time=time, values=values)


def runs(**late):
    return [Run(name, None, len(gate_waves().time), gate_waves(**late.get(name, {})))
            for name in ("n", "0", "90")]


def test_macro_line_orders_bits():
    line = macro_line([1, 0, 0, 0, 0, 0, 0, 6], [0] * 7 + [3])

    pins = line.replace("+", " ").split()[5:5 + 48]
    assert pins[0:3] == ["vddd", "0", "0"]
    assert pins[21:24] == ["0", "vddd", "vddd"]
    assert pins[45:48] == ["vddd", "vddd", "0"]
    assert pins.count("vddd") == 5


@pytest.mark.parametrize("codes", [[4] * 7, [4] * 7 + [8], [4] * 7 + [-1]])
def test_macro_line_refuses_codes(codes):
    with pytest.raises(MeasurementError):
        macro_line(codes, [4] * 8)


def test_macro_line_ties_pins():
    line = macro_line([7] * 8, [0] * 8)

    pins = line.replace("+", " ").split()[5:5 + 48]
    assert pins == ["vddd"] * 24 + ["0"] * 24
    assert line.split()[-1] == "betsinc"


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])

    assert crossings(time, values, 0.25) == pytest.approx([0.25, 2.75])


def test_edges_agree():
    assert edge_spread(runs(), VDD) < 1e-15


def test_edge_spread_reads_a_late_run():
    spread = edge_spread(runs(**{"90": {"shift": 2e-12}}), VDD)

    assert spread == pytest.approx(2e-12, rel=1e-3)


def test_edge_count_mismatch_refused():
    with pytest.raises(MeasurementError):
        edge_spread(runs(**{"0": {"drop_gate": PHASES[3]}}), VDD)


def test_tone_before_start():
    quiet = runs()[1]
    loud = Run("0", None, 0, gate_waves(tone_before=2e-3))

    assert tone_before_start(quiet) == 0.0
    assert tone_before_start(loud) == pytest.approx(2e-3)
