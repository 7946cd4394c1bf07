# -----------------------------------------------------------------------------
# test_model.py        Sampler model factors and full response tests
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from betsinc import MeasurementError
from betsinc.model import (CH_NOMINAL, CR_NOMINAL, FRAME_RATE, LO_PERIOD, SLOT_RATE,
                           BlockParameters, _readouts, bandwidth, bank_responses,
                           buffer_memory, charge_per_volt, commutation_share,
                           conversion_gain, folded_noise, history_gain,
                           history_pole, integration_sinc, ktc_noise, leakage, moving_average,
                           noise_figure_db, notch_responses, pole_corner, pole_response,
                           replica_noise, settled)
from betsinc.sampling import B_DEFAULT

EQUAL = np.full(8, CR_NOMINAL)


def random_bank(seed, spread=0.01):
    return CR_NOMINAL * (1 + np.random.default_rng(seed).normal(0, spread, 8))


# ---------------------------------------------------------------- factors ----
@pytest.mark.parametrize("capacitor", range(8))
def test_moving_average_one_capacitor_high(capacitor):
    errors = np.zeros(8)
    errors[capacitor] = 0.01

    residue = np.abs(moving_average(np.arange(1, 8) * FRAME_RATE, errors))

    np.testing.assert_allclose(residue, 1.25e-3, rtol=1e-9)
    assert moving_average(0.0, errors) == pytest.approx(1.00125, rel=1e-12)


def test_history_pole_corner():
    a = 6 / 7
    corner = pole_corner(a, SLOT_RATE)

    assert SLOT_RATE == pytest.approx(54.24e6, rel=1e-12)
    assert corner == pytest.approx(1.33e6, abs=0.005e6)
    assert abs(pole_response(corner, a, SLOT_RATE)) == pytest.approx(1 / math.sqrt(2))
    assert history_pole(6e-12, 1e-12) == pytest.approx(a)


def test_buffer_memory():
    assert buffer_memory(4e-12, EQUAL) == pytest.approx(B_DEFAULT, rel=1e-12)


def test_switch_settling():
    assert settled(100e-12, 100, 1e-12) == pytest.approx(0.632, abs=5e-4)
    assert settled(250e-12, 100, 1e-12) == pytest.approx(0.918, abs=5e-4)


def test_integration_null_fills_with_leakage():
    leaks = [0.99, 0.95, 0.9, 0.85, 0.8]

    depths = [abs(integration_sinc(SLOT_RATE, h)) for h in leaks]

    print("null at LO + 54.24 MHz: " + ", ".join(
        f"h = {h}: {20 * math.log10(depth):.1f} dB" for h, depth in zip(leaks, depths)))
    assert abs(integration_sinc(SLOT_RATE, 1.0)) < 1e-12
    assert np.all(np.diff(depths) > 0)
    # eps 8 / (2 sin(pi/8)) / 8 to first order in eps = 1 - h, -37.4 dB at 0.99
    assert 20 * math.log10(depths[0]) == pytest.approx(-37.6, abs=0.1)
    assert 20 * math.log10(depths[-1]) == pytest.approx(-11.0, abs=0.1)
    assert integration_sinc(0.0, 0.8) == pytest.approx(1.0)


def test_leakage_of_output_resistance():
    h = leakage(100e3, 7e-12)

    assert h == pytest.approx(math.exp(-1 / (433.92e6 * 2 * 100e3 * 7e-12)))
    assert 0.99 < h < 1


# ------------------------------------------------------------- full model ----
@pytest.mark.parametrize("ch, h", [(CH_NOMINAL, 1.0), (3e-12, 1.0), (CH_NOMINAL, 0.95)])
def test_equal_capacitors_null_every_notch(ch, h):
    assert np.abs(notch_responses(EQUAL, EQUAL, ch, h)).max() < 1e-12
    scaled = EQUAL * 1.07
    assert np.abs(notch_responses(scaled, scaled, ch, h)).max() < 1e-12


def test_ideal_dc_response_is_one():
    assert bank_responses(0.0, EQUAL, EQUAL) == pytest.approx((1.0, 1.0), abs=1e-12)
    assert bank_responses(0.0, EQUAL, EQUAL, h=0.9) == pytest.approx((1.0, 1.0),
                                                                    abs=1e-12)


def test_charge_leaves_on_one_bank_or_the_other():
    caps_a, caps_b = random_bank(1), random_bank(2)

    dc_a, dc_b = bank_responses(0.0, caps_a, caps_b)
    notches = notch_responses(caps_a, caps_b)

    assert (dc_a + dc_b) / 2 == pytest.approx(1.0, abs=1e-12)
    assert abs(dc_a - 1) > 1e-5
    np.testing.assert_allclose(notches[1], -notches[0], rtol=0, atol=1e-15)
    assert np.abs(notches).min() > 1e-6


def test_common_slot_errors_leave_notches_null():
    caps = random_bank(3, spread=0.03)

    assert np.abs(notch_responses(caps, caps)).max() < 1e-12


def test_first_notch_of_one_capacitor_high():
    """Bank A capacitor 2 one per cent high against a first-order derivation.

    The larger capacitor leaves with a e x_2 more charge, and CH is short
    by (1 - a) e x_2, which decays by a every later slot. Summed over every
    period, bank A keeps w_2 = a - (a - a^6 + a^14 - a^17) / (1 - a^16) of
    e x_2, where x_2 is the charge on an ideal capacitor in slot 2.
    """
    error, slot = 0.01, 2
    a = CH_NOMINAL / (CH_NOMINAL + CR_NOMINAL)
    omega = 2 * math.pi / 8
    slot_charge = sum(np.exp(2j * math.pi * cycle / 64) for cycle in range(8))
    pole = (1 - a) / (1 - a * np.exp(-1j * omega))
    charge = pole * slot_charge * np.exp(1j * omega * slot)
    kept = a - (a - a ** (8 - slot) + a ** (16 - slot) - a ** 17) / (1 - a ** 16)
    expected = error * kept * charge / 64

    caps_a = EQUAL.copy()
    caps_a[slot] *= 1 + error
    first_a, first_b = notch_responses(caps_a, EQUAL)[:, 0]

    assert abs(first_a - expected) < 0.02 * abs(expected)
    assert abs(first_b + expected) < 0.02 * abs(expected)


def test_model_refuses_bad_capacitances():
    with pytest.raises(MeasurementError):
        notch_responses(EQUAL[:7], EQUAL)
    bad = EQUAL.copy()
    bad[4] = np.nan
    with pytest.raises(MeasurementError):
        notch_responses(EQUAL, bad)


# ----------------------------------------------------- conversion and noise --
def ideal_parameters(**changes):
    values = dict(gm_rf=12e-3, divider=1.0, commutation=1.0, ro=1e12, ro_rf=1e12, c_iout=0.0,
                  ron_sample=1e-3, ron_rot=1e-3, ron_rd=1e-3, ron_pre=1e-3,
                  caps=np.full((2, 8), 1e-12), cb=4e-12, ch=6e-12, h=1.0, follower=1.0,
                  transfer=1.0, rn_rf=0.0, rn_if=0.0, temperature=300.0,
                  vcm_transfer=0j, vpre_transfer=0j, vcm_noise=0.0, vpre_noise=0.0,
                  vpre_fold=1.0, replica_correlation=0j)
    values.update(changes)
    return BlockParameters(**values)


def test_ideal_conversion_gain_at_dc():
    ideal = ideal_parameters()
    expected = 8 * 12e-3 * LO_PERIOD / (math.pi * 1e-12)

    assert abs(conversion_gain(0.0, ideal)) == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(5.869e-9 * 12e-3 / 1e-12, rel=1e-3)
    halved = ideal_parameters(divider=0.5, follower=0.8)
    assert abs(conversion_gain(0.0, halved)) == pytest.approx(0.4 * expected, rel=1e-4)


def test_commutation_share_of_a_known_current():
    # 2 mV at the pin, 0.85 of it at the gate, 10 mS: 5.411 uA ideal
    ideal = 2e-3 * 0.85 * 10e-3 / math.pi
    assert commutation_share(0.75 * ideal, 2e-3, 0.85, 10e-3) == pytest.approx(0.75, rel=1e-9)
    assert commutation_share(ideal, 1e-3, 0.85, 10e-3) == pytest.approx(2.0, rel=1e-9)
    assert commutation_share(ideal, 2e-3, 0.85, 5e-3) == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("values", [(0.0, 2e-3, 0.85, 10e-3), (4e-6, 0.0, 0.85, 10e-3),
                                    (4e-6, 2e-3, float("nan"), 10e-3),
                                    (4e-6, 2e-3, 0.85, -10e-3),
                                    (float("inf"), 2e-3, 0.85, 10e-3)])
def test_commutation_share_refuses(values):
    with pytest.raises(MeasurementError):
        commutation_share(*values)


def test_commutation_share_scales_the_charge_and_the_gain():
    full, part = ideal_parameters(), ideal_parameters(commutation=0.744)

    assert charge_per_volt(part) == pytest.approx(0.744 * charge_per_volt(full), rel=1e-12)
    for offset in (0.0, 1e6):
        ratio = abs(conversion_gain(offset, part)) / abs(conversion_gain(offset, full))
        assert ratio == pytest.approx(0.744, rel=1e-12)


def test_leakage_lowers_the_gain_as_the_pole_predicts():
    leaky = ideal_parameters(h=0.95)
    kept = 0.95 ** 8
    ratio = abs(conversion_gain(0.0, leaky)) / abs(conversion_gain(0.0, ideal_parameters()))

    # at DC the history keeps h^8 of Ch's charge, and every cycle's charge
    # leaks by h^(7 - n) before the slot ends
    sinc = sum(0.95 ** (7 - n) for n in range(8)) / 8
    assert ratio == pytest.approx(sinc * 1e-12 / (1e-12 + (1 - kept) * 6e-12), rel=1e-6)


@pytest.mark.parametrize("spread, tolerance", [(0.0, 1e-9), (0.01, 2e-3)])
def test_product_of_factors_against_the_recursion(spread, tolerance):
    """The gain's product of factors against the slot-by-slot solution.

    With equal capacitors the two agree exactly. With 1 % errors the
    product keeps the pole a of the bank's mean, a first-order error.
    """
    caps = np.vstack([random_bank(4, spread), random_bank(5, spread)]) if spread else \
        np.full((2, 8), 1.2e-12)
    p = ideal_parameters(h=0.95, ch=6.5e-12, caps=caps * 1.2e-12 / CR_NOMINAL)
    offsets = np.array([0.0, 0.3e6, 1e6, 2.5e6, 6.78e6 + 1e5])

    bank_a, _ = _readouts(offsets, p.caps.ravel(), p.ch, p.h)
    joined = p.cb + p.caps[0].sum()
    b = p.cb / joined
    recursion = (charge_per_volt(p) * bank_a / joined
                 / (1 - b * np.exp(-2j * np.pi * offsets / FRAME_RATE)))
    product = np.array([conversion_gain(offset, p) for offset in offsets])

    np.testing.assert_allclose(np.abs(product), np.abs(recursion), rtol=tolerance,
                               atol=tolerance * np.abs(recursion).max())


def test_ideal_bandwidth_of_the_two_poles():
    corner = bandwidth(ideal_parameters())

    assert corner == pytest.approx(0.83e6, abs=0.03e6)
    assert bandwidth(ideal_parameters(h=0.95)) > 1.3 * corner


def test_white_transconductor_folds_as_dr2():
    """DR2: pi^2/2 (1 + Rn/Rs) when one white Rn holds in every band and T = 1.

    The RF bands weigh 1 + 1 + 0.467 = pi^2/4 and the baseband pi^2/4, so
    the two weights of pi^2/4 in the architecture add up to DR2's pi^2/2.
    """
    for rn in (0.0, 50.0, 190.0):
        expected = 10 * math.log10(math.pi ** 2 / 2 * (1 + rn / 50))
        assert 10 * math.log10(folded_noise(rn, rn, 1.0)) == pytest.approx(expected,
                                                                        abs=1e-9)
    assert folded_noise(0.0, 0.0, 0.0) == pytest.approx(2.467, abs=1e-3)
    assert folded_noise(190.0, 1590.0, 1.0) == pytest.approx(93.0, abs=0.5)


def test_folded_noise_refuses_garbled_inputs():
    with pytest.raises(MeasurementError):
        folded_noise(float("nan"), 0.0, 1.0)
    with pytest.raises(MeasurementError):
        folded_noise(190.0, 1590.0, -0.1)


def test_ktc_noise_falls_with_capacitance():
    small = ktc_noise(1e6, ideal_parameters())
    large = ktc_noise(1e6, ideal_parameters(caps=np.full((2, 8), 2e-12), cb=8e-12,
                                            ch=12e-12))

    # twice every capacitor halves kT/C and the conversion gain alike
    assert large == pytest.approx(2 * small, rel=1e-6)
    assert 0 < small < 5


# ------------------------------------------------------------ replicas -------
def with_history_gain(gain, **changes):
    """Ideal parameters whose CH gain for LO + 1 MHz is the given value.

    The gain is 8 gm T_LO / (pi Cr) times the integration sinc and the
    history pole at 1 MHz, worked out here apart from the model.
    """
    offset = 1e6
    sinc = abs(sum(np.exp(2j * math.pi * offset * n * LO_PERIOD) for n in range(8))) / 8
    a = 6 / 7
    pole = (1 - a) / abs(1 - a * np.exp(-2j * math.pi * offset / SLOT_RATE))
    per_siemens = 8 * LO_PERIOD / (math.pi * 1e-12) * sinc * pole
    return ideal_parameters(gm_rf=gain / per_siemens, **changes)


REPLICAS = dict(vcm_transfer=0.71 + 0j, vpre_transfer=0.25 * np.exp(1j * math.pi / 3),
                vcm_noise=5.4e-9 ** 2, vpre_noise=5.5e-9 ** 2, vpre_fold=8.0,
                replica_correlation=0.5 * np.exp(1j * math.pi / 3))


def test_history_gain_at_dc_and_1mhz():
    ideal = ideal_parameters()

    assert abs(history_gain(0.0, ideal)) == pytest.approx(8 * 12e-3 * LO_PERIOD /
                                                          (math.pi * 1e-12), rel=1e-4)
    assert abs(history_gain(1e6, with_history_gain(11.6))) == pytest.approx(11.6, rel=1e-4)


def test_replica_noise_known_answer():
    """DR43's figures at tt: 0.71 of a VCM volt at CH against 11.6 per pin volt.

    4 k T0 50 ohm is 8.0064e-19 V^2/Hz, so VCM gives
    0.71^2 (5.4 nV)^2 / (11.6^2 x 8.0064e-19) = 0.1364, VPRE with eight
    times its 1 MHz band 0.25^2 (5.5 nV)^2 8 / ... = 0.1404, and the cross
    term 2 x 0.71 x 0.25 x 0.5 x 5.4 nV x 5.5 nV / ... = 0.0489, the
    transfer's and the correlation's phases cancelling.
    """
    vcm, vpre, cross = replica_noise(with_history_gain(11.6, **REPLICAS))

    assert vcm == pytest.approx(0.1364, rel=1e-3)
    assert vpre == pytest.approx(0.1404, rel=1e-3)
    assert cross == pytest.approx(0.0489, rel=1e-3)


def test_replica_cross_term_follows_the_phases():
    # the correlation against the transfer's phase turns the cross term negative
    turned = dict(REPLICAS, replica_correlation=0.5 * np.exp(-1j * math.pi / 3))

    _, _, cross = replica_noise(with_history_gain(11.6, **turned))
    assert cross == pytest.approx(-0.0489 / 2, rel=1e-3)


def test_noise_figure_counts_the_replicas():
    quiet = with_history_gain(11.6)
    noisy = with_history_gain(11.6, **REPLICAS)
    base = 10 ** (noise_figure_db(1e6, quiet) / 10)

    assert 10 ** (noise_figure_db(1e6, noisy) / 10) == pytest.approx(
        base + 0.1364 + 0.1404 + 0.0489, rel=1e-3)
    assert replica_noise(quiet) == (0.0, 0.0, 0.0)


@pytest.mark.parametrize("change", [
    {"vcm_noise": -1e-18},
    {"vpre_noise": float("nan")},
    {"vpre_fold": 0.9},
    {"replica_correlation": 1.2 + 0j},
    {"vcm_transfer": complex("nan")},
])
def test_replica_noise_refuses(change):
    with pytest.raises(MeasurementError):
        replica_noise(with_history_gain(11.6, **dict(REPLICAS, **change)))
