# -----------------------------------------------------------------------------
# test_model_bench.py  Block parameter parsing and clocked fits
# -----------------------------------------------------------------------------

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from betsinc import MeasurementError, model_bench
from betsinc.model import BOLTZMANN, LO_PERIOD, T0
from betsinc.model_bench import (TONE_START, history, history_fit, macro_parts,
                                 noise_resistance, parse_values, replica_inputs,
                                 replica_transfers, sample_times, side_admittance,
                                 switch_resistance, switch_side, ta_instance, ta_ports,
                                 tone_charges, tone_fit)
from betsinc.waves import Waves

ALPHA, BETA = 7.2e-12, 3.4e-12


def recursion(charges, alpha=ALPHA, beta=BETA):
    voltage = [0.0]
    for charge in charges:
        voltage.append((charge + beta * voltage[-1]) / alpha)
    return np.array(voltage)


# ---------------------------------------------------------------- parsing ----
def test_parse_values_reads_each_name_once():
    text = "noise\nro_ohm = 3.9350794419e+03\ngm_rf_s = 1.08e-02\nro_ohm = 3.9350794419e+03\n"

    assert parse_values(text, ["ro_ohm", "gm_rf_s"]) == {"ro_ohm": 3935.0794419,
                                                          "gm_rf_s": 0.0108}


@pytest.mark.parametrize("text", [
    "ro_ohm = 3.9e3\n",                           # gm_rf_s missing
    "ro_ohm = 3.9e3\ngm_rf_s = 1.0x-2\n",         # garbled
    "ro_ohm = 3.9e3\ngm_rf_s = nan\n",            # not finite
    "ro_ohm = 3.9e3\nro_ohm = 4.1e3\ngm_rf_s = 1e-2\n",   # two values
    "",
])
def test_parse_values_refuses(text):
    with pytest.raises(MeasurementError):
        parse_values(text, ["ro_ohm", "gm_rf_s"])


# ---------------------------------------------------------- static probes ----
def test_switch_resistance_of_series_branches():
    omega = 2 * math.pi * 100e6
    opened = complex(1e-6, omega * 6e-12)
    branch = 1 / (850 + 1 / (1j * omega * 1.07e-12))

    assert switch_resistance(opened + branch, opened) == pytest.approx(850, rel=1e-9)
    assert switch_resistance(opened + 8 * branch, opened, 8) == pytest.approx(850, rel=1e-9)
    with pytest.raises(MeasurementError):
        switch_resistance(opened, opened)
    with pytest.raises(MeasurementError):
        switch_resistance(opened - branch, opened)


def test_switch_side_of_a_known_divider():
    omega = 2 * math.pi * 434.92e6
    switch = 33.7
    side = 1 / 3.9e3 + 1j * omega * 385e-15
    admittance_ch = 1 / (switch + 1 / side)
    iout = (1 / side) * admittance_ch

    resistance, found = switch_side(admittance_ch, iout)
    assert resistance == pytest.approx(switch, rel=1e-9)
    assert found == pytest.approx(side, rel=1e-9)
    with pytest.raises(MeasurementError):
        switch_side(0j, iout)
    with pytest.raises(MeasurementError):
        switch_side(admittance_ch, 1.2 + 0j)          # IOUT above CH: negative switch
    assert side_admittance(admittance_ch, 1.2 + 0j) == pytest.approx(admittance_ch / 1.2)
    with pytest.raises(MeasurementError):
        side_admittance(admittance_ch, 0j)


def test_noise_resistance_leaves_out_the_source():
    density = 4 * BOLTZMANN * 358.15 * 50 + 4 * BOLTZMANN * T0 * 190

    assert noise_resistance(density, 358.15) == pytest.approx(190, rel=1e-9)
    with pytest.raises(MeasurementError):
        noise_resistance(0.5 * 4 * BOLTZMANN * 300 * 50, 300)


# ---------------------------------------------------------- clocked runs -----
def test_sample_times_fall_in_lo_low_once_a_slot():
    times = sample_times(0.0, 1.1e-6)
    phase = (times / LO_PERIOD) % 8

    # 0.35 ns after the LO fall, 0.1 ns before the ROT gate falls
    np.testing.assert_allclose(phase, 5.15, atol=1e-9)
    after_fall = (phase - 5) * LO_PERIOD
    assert np.all((0.3e-9 < after_fall) & (after_fall < 0.45e-9))
    np.testing.assert_allclose(np.diff(times), 8 * LO_PERIOD, rtol=1e-12)
    assert times[-1] <= 1.1e-6 < times[-1] + 8 * LO_PERIOD


def test_tone_charges_integrate_the_sine():
    times = np.linspace(0, 1.2e-6, 121)
    charges = 1e-6 * tone_charges(times).imag

    # zero before the start, then the integral of 1 uA sin over each step
    assert np.all(charges[times[1:] <= TONE_START] == 0)
    assert charges.sum() == pytest.approx(1e-6 * (1 - math.cos(2 * math.pi * 0.9)) /
                                          (2 * math.pi * 1e6), rel=1e-9)


def test_history_fit_recovers_alpha_and_beta():
    times = sample_times()
    charges = 0.2e-6 * tone_charges(times).imag
    voltage = recursion(charges)

    alpha, beta, misfit = history_fit(voltage, charges)
    assert alpha == pytest.approx(ALPHA, rel=1e-9)
    assert beta == pytest.approx(BETA, rel=1e-9)
    assert misfit < 1e-9

    # a charge of the wrong sign no longer fits with the same signs
    flipped, _, _ = history_fit(-voltage, charges)
    assert flipped == pytest.approx(-ALPHA, rel=1e-9)


@pytest.mark.parametrize("ch, h", [(6.6e-12, 0.939), (10.1e-12, 0.957), (6e-12, 1 - 1e-7)])
def test_history_undoes_the_leakage_within_a_slot(ch, h):
    cr = 1.225e-12
    kept = sum(h ** cycle for cycle in range(8)) / 8
    alpha, beta = (ch + cr) / kept, h ** 8 * ch / kept

    found_ch, found_h = history(alpha, beta, cr)
    assert found_ch == pytest.approx(ch, rel=1e-6)
    assert found_h == pytest.approx(h, abs=1e-9)
    # leakage that is not undone reads Ch high
    assert alpha - cr > found_ch


@pytest.mark.parametrize("alpha, beta", [(1e-12, 0.5e-12), (8e-12, 7e-12), (8e-12, -1e-12)])
def test_history_refuses_what_no_leakage_gives(alpha, beta):
    with pytest.raises(MeasurementError):
        history(alpha, beta, 1.225e-12)


def test_history_fit_refuses_short_or_silent_runs():
    with pytest.raises(MeasurementError):
        history_fit(np.zeros(5), np.zeros(4))
    with pytest.raises(MeasurementError):
        history_fit(np.zeros(41), np.zeros(40))


# ------------------------------------------------------------- macro parts ---
TOP = """xcc RFIN rfg sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xta rfg CH FAST_G IOUT VCM VPRE VDDA VSS ta
xch0 CH VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ six 1 pF units
xch1 CH VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcb0 CB VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdvcm VCM VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdvpre VPRE VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
cw_rfg rfg VSS 15f
cw_iout IOUT VSS 10f
cw_vcm VCM VSS 40f
cw_vpre VPRE VSS 120f
cw_lo LO VSS 20f
cw_ch CH VSS 80f
"""


def test_macro_parts_on_deck_nets():
    front, storage = macro_parts(TOP)

    assert "xcc rfin rfg sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5" in front.splitlines()
    assert "cw_ch ch 0 80f" in front.splitlines()
    assert storage.splitlines() == [
        "xch0 ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2",
        "xch1 ch 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2",
        "xcb0 cb 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2"]
    assert "xta" not in front + storage


@pytest.mark.parametrize("change", [
    ("cw_ch CH VSS 80f\n", ""),                               # a part missing
    ("xcb0 CB VSS", "xcb0 CBX VSS"),                          # unknown net
    ("cw_lo LO VSS 20f\n", "cw_lo LO VSS 20f\ncw_lo LO VSS 20f\n"),   # twice
    ("xcb0 CB VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2\n", ""),   # no Cb
])
def test_macro_parts_refuses(change):
    with pytest.raises(MeasurementError):
        macro_parts(TOP.replace(*change))


# ------------------------------------------------------------ ta's ports -----
FIRST_TA = """* first landing
.subckt ta RFIN FB FAST IOUT VCM VPRE VDDA VSS
xm1 a b c d nfet
.ends ta
"""
SERIES_TA = """.subckt ta RFIN FB FAST OUT IOUT
+ VCM VPRE VDDA VSS
xcs OUT IOUT sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends ta
.subckt tap A B
.ends tap
"""
FIRST_TOP = "xta rfg CH FAST_G IOUT VCM VPRE VDDA VSS ta\n"
SERIES_TOP = "xta rfg TAO FAST_G TAO IOUT VCM\n+ VPRE VDDA VSS ta   $ own output\ncw_tao TAO VSS 10f\n"


def test_ta_instance_follows_the_macro():
    assert ta_ports(FIRST_TA) == ["RFIN", "FB", "FAST", "IOUT", "VCM", "VPRE", "VDDA", "VSS"]
    assert ta_instance(FIRST_TOP, FIRST_TA) == (
        "xta rfg ch fast iout vcm_replica vpre_replica vdda 0 ta\n", [])
    assert ta_instance(SERIES_TOP, SERIES_TA) == (
        "xta rfg tao fast tao iout vcm_replica vpre_replica vdda 0 ta\n", ["TAO"])


def test_macro_parts_bring_loads_of_ta_nets():
    front, _ = macro_parts(TOP + "cw_tao TAO VSS 10f\n", ["TAO"])

    assert "cw_tao tao 0 10f" in front.splitlines()
    other, _ = macro_parts(TOP + "cw_tao TAO VSS 10f\n")
    assert "tao" not in other


@pytest.mark.parametrize("top, ta", [
    ("", FIRST_TA),                                           # no xta
    (FIRST_TOP + FIRST_TOP, FIRST_TA),                        # two
    (FIRST_TOP, ""),                                          # no ta
    (FIRST_TOP, FIRST_TA + SERIES_TA),                        # two ta
    (FIRST_TOP, SERIES_TA),                                   # port count
    (FIRST_TOP.replace("VPRE", "VPR"), FIRST_TA),             # VPRE missing
    (FIRST_TOP.replace("CH", "OUT"), FIRST_TA),               # reaches a pin
])
def test_ta_instance_refuses(top, ta):
    with pytest.raises(MeasurementError):
        ta_instance(top, ta)


# ------------------------------------------------------------- sessions ------
class FakeRun:
    def __init__(self, codes):
        self.codes, self.calls, self.open = dict(codes), [], 0

    def __call__(self, command, cwd, **_):
        self.open += 1
        assert self.open == 1, "two sessions at once"
        self.calls.append(Path(cwd).name)
        self.open -= 1
        return subprocess.CompletedProcess(command, self.codes.get(Path(cwd).name, 0))


def test_run_decks_one_session_at_a_time(tmp_path, monkeypatch):
    folders = [tmp_path / name for name in ("quiet", "inject", "front")]
    for folder in folders:
        folder.mkdir()
    fake = FakeRun({"inject": 1})
    monkeypatch.setattr(model_bench.subprocess, "run", fake)

    with pytest.raises(MeasurementError, match="inject exited with 1"):
        model_bench.run_decks([(folder, "deck.sp") for folder in folders])
    assert fake.calls == ["quiet", "inject", "front"]
    assert all((folder / "run.log").is_file() for folder in folders)


# ------------------------------------------------------------- replicas ------
def tone(times, amplitude, frequency=1e6):
    return (amplitude * np.exp(2j * math.pi * frequency * np.asarray(times))).imag


def test_tone_fit_recovers_the_phasor_beside_images():
    times = sample_times(300e-9)
    wanted = 0.71e-3 * np.exp(-0.4j)
    values = tone(times, wanted) + tone(times, 0.2e-3j, 5.78e6) + tone(times, 0.1e-3, 7.78e6)

    found, misfit = tone_fit(times, values)
    assert found == pytest.approx(wanted, abs=1e-12)
    assert misfit < 1e-9
    # sin(w t) is the phasor 1, cos(w t) the phasor j
    assert tone_fit(times, np.sin(2 * math.pi * 1e6 * times))[0] == pytest.approx(1, abs=1e-9)
    assert tone_fit(times, np.cos(2 * math.pi * 1e6 * times))[0] == pytest.approx(1j, abs=1e-9)


def test_tone_fit_refuses_short_or_silent_runs():
    times = sample_times(300e-9)
    with pytest.raises(MeasurementError):
        tone_fit(times[:9], tone(times[:9], 1e-3))
    with pytest.raises(MeasurementError):
        tone_fit(times, np.zeros(len(times)))


def runs(changes):
    """CH of the clocked runs on a fine grid, the quiet run drifting."""
    time = np.linspace(0, 0.8e-6, 80001)
    quiet = 0.70 + 0.01 * time / 0.8e-6
    return {name: Waves(time=time, values={"ch": quiet + (0 if name == "quiet" else
                                                           changes[name](time))})
            for name in ("quiet", "vcm", "vpre")}


def test_replica_transfers_per_volt_of_each_tone():
    waves = runs({"vcm": lambda t: tone(t, 0.71e-3 * np.exp(-0.3j)),
                  "vpre": lambda t: tone(t, 0.25e-3 * np.exp(1.1j))})

    transfers, misfits = replica_transfers(waves)
    assert transfers["vcm"] == pytest.approx(0.71 * np.exp(-0.3j), abs=1e-6)
    assert transfers["vpre"] == pytest.approx(0.25 * np.exp(1.1j), abs=1e-6)
    assert max(misfits.values()) < 1e-4


def test_replica_transfers_refuse_a_run_without_its_tone():
    waves = runs({"vcm": lambda t: 1e-4 * np.sin(2 * math.pi * 3.3e6 * t),
                  "vpre": lambda t: tone(t, 0.25e-3)})
    with pytest.raises(MeasurementError, match="run vcm"):
        replica_transfers(waves)


def densities(correlation=0.4 + 0.2j, vcm=2.9e-17, vpre=3.0e-17):
    """ta.sp's printed densities for a known cross spectrum, node at 0.98 at 7.78 MHz."""
    cross = correlation * math.sqrt(vcm * vpre)
    return {
        "vcm_noise_v2": vcm, "vcm_node_v2": vcm,
        "vpre_noise_v2": vpre, "vpre_node_v2": vpre,
        "vpre_alias_noise_v2": 1.5e-17, "vpre_alias_node_v2": 0.98 ** 2 * 1.5e-17,
        "vpre_fold_low_v2": 1.1e-16, "vpre_fold_high_v2": 1.0e-16,
        "replica_difference_v2": vcm + vpre - 2 * cross.real,
        "replica_quadrature_v2": vcm + vpre - 2 * cross.imag,
        "quadrature_check_v2": 2 * vpre,
        "vcm_lo_node_v2": 3.5e-19,
    }


TRANSFERS = {"vcm": 0.71 + 0.1j, "vpre": 0.25 - 0.05j}


def test_replica_inputs_known_answer():
    fields, ratios = replica_inputs(densities(), TRANSFERS)

    assert fields["replica_correlation"] == pytest.approx(0.4 + 0.2j, abs=1e-9)
    assert fields["vpre_fold"] == pytest.approx((3.0e-17 + 2.1e-16) / 3.0e-17, rel=1e-12)
    assert fields["vcm_noise"] == 2.9e-17 and fields["vpre_noise"] == 3.0e-17
    assert fields["vcm_transfer"] == TRANSFERS["vcm"]
    assert fields["vpre_transfer"] == TRANSFERS["vpre"]
    assert ratios["node_ratio"] == pytest.approx(0.98, rel=1e-12)

    # the cross spectrum's parts in the other order read the conjugate
    swapped, _ = replica_inputs(densities(0.4 - 0.2j), TRANSFERS)
    assert swapped["replica_correlation"] == pytest.approx(0.4 - 0.2j, abs=1e-9)


@pytest.mark.parametrize("change", [
    {"vpre_fold_low_v2": None},                      # missing
    {"vcm_noise_v2": 0.0},                           # silent
    {"replica_quadrature_v2": float("nan")},         # garbled
    {"quadrature_check_v2": 2 * 3.0e-17 * 1.01},     # 90 degree copy off
])
def test_replica_inputs_refuse(change):
    values = densities()
    for name, value in change.items():
        if value is None:
            del values[name]
        else:
            values[name] = value
    with pytest.raises(MeasurementError):
        replica_inputs(values, TRANSFERS)


def test_replica_inputs_refuse_a_missing_transfer():
    with pytest.raises(MeasurementError):
        replica_inputs(densities(), {"vcm": 0.7})
    with pytest.raises(MeasurementError):
        replica_inputs(densities(), {**TRANSFERS, "vpre": 0j})


def test_replica_transfers_need_their_runs():
    from betsinc.model_bench import replica_transfers
    from betsinc.waves import Waves
    time = np.linspace(0, 1e-6, 2001)
    quiet = Waves(time, {"ch": np.full_like(time, 0.7)})

    with pytest.raises(MeasurementError, match="no run vcm"):
        replica_transfers({"quiet": quiet})
