# -----------------------------------------------------------------------------
# test_edges.py        Retimed rotation edge measurement tests
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from betsinc import MeasurementError
from betsinc.edges import FIRST_EDGE, GATES, T_LO, T_SLOT, measure, read_folder
from betsinc.waves import Waves

VDD       = 1.8
THRESHOLD = 1.3
LOP_LAG   = 0.3e-9                  # LOP after each LO rise at the pins
EDGE      = 20e-12
STEP      = 2e-12
END       = (FIRST_EDGE + len(GATES) + 1.9) * T_SLOT


def square(time, rises, falls):
    """0 to VDD steps with linear EDGE-long ramps centred on each time."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / EDGE + 0.5, 0, 1)
    for fall in falls:
        level -= np.clip((time - fall) / EDGE + 0.5, 0, 1)
    return VDD * level


def run(fall_after=250e-12, rise_after=400e-12, late=None, early_gate=None):
    """Waves of one DR11 run with every gate edge placed after its LOP fall."""
    time = np.arange(-0.5e-9, END, STEP)
    periods = np.arange(int(END / T_LO) + 1) * T_LO
    clock = square(time, periods[::8], periods[::8] + T_SLOT / 2)
    lop = square(time, periods + LOP_LAG, periods + LOP_LAG + T_LO / 2)
    values = {"clk8": clock, "lop": lop}

    # the LOP fall half a slot after CLK8 edge n
    def capture(edge):
        return edge * T_SLOT + 4.5 * T_LO + LOP_LAG

    for order, gate in enumerate(GATES):
        edge = FIRST_EDGE + order
        rises = [capture(edge) + rise_after]
        if order == 0:
            rises.append(capture(FIRST_EDGE + len(GATES)) + rise_after)
        falls = [capture(edge + 1) + fall_after]
        if gate == early_gate:
            rises[0] -= T_LO / 2
        if gate == late:
            falls[0] += 20e-12
        values[gate] = square(time, rises, falls)
    return Waves(time, values)


def test_known_edges():
    edges = measure(run(), THRESHOLD, 1e-9)

    # A rising ramp crosses THRESHOLD after its centre and a falling one
    # before it, LOP's and the gates' alike.
    shift = (THRESHOLD / VDD - 0.5) * EDGE
    assert edges.after_fall == pytest.approx(250e-12, abs=1e-12)
    assert edges.before_rise == pytest.approx(T_LO / 2 - 400e-12, abs=1e-12)
    assert edges.break_before_make == pytest.approx(150e-12 + 2 * shift, abs=1e-12)
    assert edges.skew == pytest.approx(0, abs=1e-13)
    assert edges.held


def test_break_before_make_and_skew_from_one_late_gate():
    edges = measure(run(late="rota3_g"), THRESHOLD, 1e-9)

    assert edges.skew == pytest.approx(20e-12, abs=1e-12)
    assert edges.break_before_make == pytest.approx(
        measure(run(), THRESHOLD, 1e-9).break_before_make - 20e-12, abs=1e-12)


def test_overlapping_gates_are_not_held():
    edges = measure(run(fall_after=400e-12, rise_after=380e-12), THRESHOLD, 1e-9)

    assert edges.break_before_make < 0
    assert not edges.held


@pytest.mark.parametrize("after, field", [(60e-12, "after_fall"), (1.1e-9, "before_rise")])
def test_edges_near_lop_are_not_held(after, field):
    edges = measure(run(fall_after=after, rise_after=after + 60e-12), THRESHOLD, 1e-9)

    assert getattr(edges, field) < 100e-12
    assert not edges.held


def test_edge_from_another_lo_cycle_is_not_held():
    edges = measure(run(early_gate="rotb2_g"), THRESHOLD, 1e-9)

    assert edges.after_fall < 0
    assert not edges.held


def test_missing_edge_fails():
    waves = run()
    waves.values["rotb5_g"] = np.zeros_like(waves.time)

    with pytest.raises(MeasurementError, match="rotb5_g"):
        measure(waves, THRESHOLD, 1e-9)


def test_folder_without_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="run.log"):
        read_folder(tmp_path)


def test_folder_with_garbled_log_fails(tmp_path):
    (tmp_path / "run.log").write_text("switch_threshold = 1.2x\nrun rot_delay = 1E-10\n")

    with pytest.raises(MeasurementError, match="switch_threshold"):
        read_folder(tmp_path)
