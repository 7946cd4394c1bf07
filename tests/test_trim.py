# -----------------------------------------------------------------------------
# test_trim.py         First-notch trim procedure and tester file tests
# -----------------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

import betsinc.trim as trim_module
from betsinc import MeasurementError
from betsinc.model import (CH_NOMINAL, CR_NOMINAL, NOTCH_ORDERS, TRIM_UNIT, leakage,
                           notch_responses)
from betsinc.trim import (BankRecord, measured_bank, predicted_residue_db,
                          read_tester_data, records_from_capacitances, trim,
                          trim_pins, trim_word, write_tester_data)

CASES = Path(__file__).resolve().parent / "cases" / "trim"
UNTRIMMED = (4,) * 8


def banks(units_a=(), units_b=(), unit=TRIM_UNIT):
    """Both banks with capacitors off by whole units, exact binary bits."""
    caps = []
    for units in (units_a, units_b):
        offset = np.zeros(8)
        for capacitor, count in units:
            offset[capacitor] = count
        caps.append(CR_NOMINAL + offset * unit)
    bits = np.full(8, unit)
    return measured_bank(caps[0], bits), measured_bank(caps[1], bits)


def with_codes(codes, capacitor, code):
    codes = list(codes)
    codes[capacitor] = code
    return tuple(codes)


# ------------------------------------------------------------- trim word -----
def test_trim_word_untrimmed():
    pins = trim_pins(trim_word(UNTRIMMED, UNTRIMMED))

    assert len(pins) == 48
    assert [bit for bit, level in enumerate(pins) if level] == list(range(2, 48, 3))


def test_trim_word_fields():
    codes_a = with_codes((0,) * 8, 0, 7)
    codes_b = with_codes((0,) * 8, 7, 5)

    word = trim_word(codes_a, codes_b)

    assert word == 0b111 | 0b101 << 45
    high = [bit for bit, level in enumerate(trim_pins(word)) if level]
    assert high == [0, 1, 2, 45, 47]


@pytest.mark.parametrize("codes", [(4,) * 7, (4,) * 7 + (8,), (4,) * 7 + (-1,),
                                   (4.0,) * 8])
def test_trim_word_refuses_codes(codes):
    with pytest.raises(MeasurementError):
        trim_word(codes, UNTRIMMED)


# ------------------------------------------------------ bench to tester ------
def test_capacitance_at_codes():
    bits = np.tile([10e-15, 21e-15, 39e-15], (8, 1))
    bank = measured_bank(np.full(8, CR_NOMINAL), bits)

    moved = bank.at(with_codes(with_codes(UNTRIMMED, 0, 5), 1, 3))

    assert moved[0] - CR_NOMINAL == pytest.approx(10e-15, rel=1e-6)
    assert moved[1] - CR_NOMINAL == pytest.approx(10e-15 + 21e-15 - 39e-15, rel=1e-6)
    np.testing.assert_array_equal(moved[2:], CR_NOMINAL)


def test_records_from_capacitances():
    bank_a, bank_b = banks([(3, 3)])

    data = records_from_capacitances(bank_a, bank_b)

    stepped = bank_a.at(with_codes(UNTRIMMED, 2, 5))
    present = notch_responses(bank_a.capacitances, bank_b.capacitances)
    np.testing.assert_allclose(data["A"].notches, present[0])
    assert data["A"].stepped_notch == pytest.approx(
        notch_responses(stepped, bank_b.capacitances)[0, 0], rel=1e-12)
    assert data["A"].stepped == data["B"].stepped == 2


# ------------------------------------------------------------------ trim -----
@pytest.mark.parametrize("bank", ["A", "B"])
def test_capacitor_three_codes_high(bank):
    high = [(3, 3)]
    bank_a, bank_b = banks(*((high, []) if bank == "A" else ([], high)))

    result = trim(records_from_capacitances(bank_a, bank_b))

    corrected = with_codes(UNTRIMMED, 3, 1)
    expected = (corrected, UNTRIMMED) if bank == "A" else (UNTRIMMED, corrected)
    assert (result.codes_a, result.codes_b) == expected
    difference = (result.errors[:8] - result.errors[8:]) * CR_NOMINAL / TRIM_UNIT
    assert np.argmax(np.abs(difference)) == 3
    assert abs(difference[3]) == pytest.approx(3, abs=0.5)
    assert result.certified
    assert max(result.db_before) > -75
    assert max(predicted_residue_db(bank_a, bank_b, *expected)) < -200


@pytest.mark.parametrize("order", ["2 high, 5 low", "2 low, 5 high"])
def test_unequal_errors_in_both_orders(order):
    sign = 1 if order == "2 high, 5 low" else -1
    bank_a, bank_b = banks([(2, 2 * sign), (5, -2 * sign)])

    result = trim(records_from_capacitances(bank_a, bank_b))

    high, low = (2, 5) if sign == 1 else (5, 2)
    assert result.codes_a == with_codes(UNTRIMMED, high, 2)
    assert result.codes_b == with_codes(UNTRIMMED, low, 2)
    assert result.certified
    after = predicted_residue_db(bank_a, bank_b, result.codes_a, result.codes_b)
    assert max(after) < -200


def random_banks(seed=20240601):
    """Capacitors 0.5 % apart, 10.6 fF units, each bit 0.5 % apart."""
    generator = np.random.default_rng(seed)
    caps = CR_NOMINAL * (1 + generator.normal(0, 0.005, 16))
    bits = 10.6e-15 * 2 ** np.arange(3) * (1 + generator.normal(0, 0.005, (16, 3)))
    return measured_bank(caps[:8], bits[:8]), measured_bank(caps[8:], bits[8:])


def test_random_errors_trimmed_by_20_db():
    bank_a, bank_b = random_banks()

    result = trim(records_from_capacitances(bank_a, bank_b))

    before = predicted_residue_db(bank_a, bank_b, UNTRIMMED, UNTRIMMED)
    after = predicted_residue_db(bank_a, bank_b, result.codes_a, result.codes_b)
    print(f"first notch before {before[0]:.1f} dB, after {after[0]:.1f} dB, "
          f"codes A {result.codes_a}, B {result.codes_b}")
    assert result.certified
    assert np.all(np.array(after) < np.array(before) - 20)
    assert result.units["A"] == pytest.approx(10.6e-15, rel=0.02)
    assert result.units["B"] == pytest.approx(10.6e-15, rel=0.02)


def test_random_errors_trimmed_with_leakage():
    """25.6 kohm at the transconductor output on Ch + Cr."""
    h = leakage(25.6e3, CH_NOMINAL + CR_NOMINAL)
    bank_a, bank_b = random_banks()

    result = trim(records_from_capacitances(bank_a, bank_b, h=h), h=h)

    before = predicted_residue_db(bank_a, bank_b, UNTRIMMED, UNTRIMMED, h=h)
    after = predicted_residue_db(bank_a, bank_b, result.codes_a, result.codes_b, h=h)
    print(f"h = {h:.4f}: worse bank before {max(before):.1f} dB, "
          f"after {max(after):.1f} dB")
    assert max(after) < max(before) - 20


def test_wider_window_finds_the_same_codes(monkeypatch):
    data = records_from_capacitances(*random_banks())
    result = trim(data)

    monkeypatch.setattr(trim_module, "WINDOW", 10)
    wider = trim(data)

    assert (wider.codes_a, wider.codes_b) == (result.codes_a, result.codes_b)


def test_equal_capacitors_keep_their_codes():
    result = trim(records_from_capacitances(*banks()))

    assert (result.codes_a, result.codes_b) == (UNTRIMMED, UNTRIMMED)
    assert result.units["A"] == pytest.approx(TRIM_UNIT, rel=1e-6)


# ------------------------------------------------------------- step check ----
def rotated(data, slots):
    turn = np.exp(2j * np.pi * NOTCH_ORDERS * slots / 8)
    return {name: replace(record, notches=record.notches * turn,
                          stepped_notch=record.stepped_notch * turn[0])
            for name, record in data.items()}


def conjugated(data):
    return {name: replace(record, notches=record.notches.conj(),
                          stepped_notch=record.stepped_notch.conjugate())
            for name, record in data.items()}


def bank_swapped(bank_a, bank_b):
    """Each step made on its named bank, the two outputs read under each
    other's labels."""
    present = notch_responses(bank_a.capacitances, bank_b.capacitances)
    step_a = notch_responses(bank_a.at(with_codes(UNTRIMMED, 2, 5)), bank_b.capacitances)
    step_b = notch_responses(bank_a.capacitances, bank_b.at(with_codes(UNTRIMMED, 2, 5)))
    return {"A": BankRecord(UNTRIMMED, present[1], 2, complex(step_a[1, 0])),
            "B": BankRecord(UNTRIMMED, present[0], 2, complex(step_b[0, 0]))}


FAULTS = {
    "conjugated":      lambda a, b: conjugated(records_from_capacitances(a, b)),
    "rotated by one":  lambda a, b: rotated(records_from_capacitances(a, b), 1),
    "rotated by four": lambda a, b: rotated(records_from_capacitances(a, b), 4),
    "bank swapped":    bank_swapped,
}


@pytest.mark.parametrize("fault", FAULTS)
def test_step_check_refuses(fault):
    bank_a, bank_b = random_banks()
    data = FAULTS[fault](bank_a, bank_b)

    with pytest.raises(MeasurementError, match="step of capacitor 2"):
        trim(data)


def test_step_check_accepts_correct_data():
    bank_a, bank_b = random_banks()

    trim(records_from_capacitances(bank_a, bank_b))
    trim(rotated(records_from_capacitances(bank_a, bank_b), 8))


def test_step_near_the_real_axis_refused():
    data = records_from_capacitances(*random_banks(), steps=(1, 1))

    with pytest.raises(MeasurementError, match="conjugated data would pass"):
        trim(data)


@pytest.mark.parametrize("unit, accepted", [(12e-15, True), (20e-15, False)])
def test_code_unit_from_the_step(unit, accepted):
    data = records_from_capacitances(*banks([(3, 2)], unit=unit))

    if accepted:
        result = trim(data)
        assert result.units["A"] == pytest.approx(unit, rel=0.01)
        assert result.codes_a == with_codes(UNTRIMMED, 3, 2)
    else:
        with pytest.raises(MeasurementError, match="times the model"):
            trim(data)


def test_trim_refuses_bad_records():
    data = records_from_capacitances(*random_banks())
    nan = dict(data, B=replace(data["B"], stepped_notch=complex(np.nan, 0)))
    short = dict(data, A=replace(data["A"], notches=data["A"].notches[:6]))
    at_top = dict(data, A=replace(data["A"], codes=with_codes(UNTRIMMED, 2, 7)))

    for broken in (nan, short, at_top, {"A": data["A"]}):
        with pytest.raises(MeasurementError):
            trim(broken)


# ------------------------------------------------------------ tester file ----
def test_file_round_trip(tmp_path):
    data = records_from_capacitances(*random_banks())
    path = tmp_path / "random.trim"

    write_tester_data(path, data)
    again = read_tester_data(path)

    for name in ("A", "B"):
        assert again[name].codes == data[name].codes
        assert again[name].stepped == data[name].stepped
        np.testing.assert_allclose(again[name].notches, data[name].notches, rtol=1e-10)
        assert again[name].stepped_notch == pytest.approx(data[name].stepped_notch,
                                                          rel=1e-10)


def test_case_file_trims_capacitor_3():
    data = read_tester_data(CASES / "capacitor_3_high.trim")

    result = trim(data)

    assert result.codes_a == with_codes(UNTRIMMED, 3, 1)
    assert result.codes_b == UNTRIMMED
    expected = records_from_capacitances(*banks([(3, 3)]))
    np.testing.assert_allclose(data["A"].notches, expected["A"].notches, rtol=1e-9)


def test_banks_of_two_dies_refused():
    data = read_tester_data(CASES / "banks_of_two_dies.trim")

    with pytest.raises(MeasurementError, match="no single die explains both banks"):
        trim(data)


def test_banks_of_one_die_with_leakage_accepted():
    h = leakage(25.6e3, CH_NOMINAL + CR_NOMINAL)
    data = records_from_capacitances(*banks([(3, 3)], [(6, -2)]), h=h)

    assert trim(data, h=h).fit_residual < 1e-6


@pytest.mark.parametrize("name, message", [
    ("garbled_number.trim", "line 7: '9.77255948x9e-06 8.5172606595e-05' is not a pair"),
    ("garbled_count.trim",  "line 14: 'codes' takes 8 values, found 7"),
    ("garbled_key.trim",    "line 12: unknown key 'gain"),
    ("garbled_bank.trim",   "line 13: bank A appears twice"),
    ("garbled_nan.trim",    "line 9: non-finite value"),
    ("truncated.trim",      "no 'end' line, the file is truncated"),
])
def test_file_refused(name, message):
    with pytest.raises(MeasurementError, match=message.replace("'", ".")):
        read_tester_data(CASES / name)


def test_file_missing_lines_refused(tmp_path):
    lines = (CASES / "capacitor_3_high.trim").read_text().splitlines()
    path = tmp_path / "short.trim"
    kept = [line for line in lines if not line.startswith("notch 6  -1.579")]
    path.write_text("\n".join(kept) + "\n")

    with pytest.raises(MeasurementError, match="bank A lacks notch 6"):
        read_tester_data(path)


@pytest.mark.parametrize("content, message", [
    (b"",                                   "the file is empty"),
    (b"\n  \n",                             "the file is empty"),
    (b"# betsinc trim data\n",              "no title line, only comments"),
    (b"\xff\xfebetsinc trim data\n",        "UTF-16 byte-order mark .FF FE."),
    (b"betsinc trim data\n\xef\xbb\xbfbank A\n", "line 2: a byte-order mark .U.FEFF."),
    (b"betsinc trim data\n# \xe9\n",        "line 2: not UTF-8 text"),
])
def test_file_text_refused(tmp_path, content, message):
    path = tmp_path / "broken.trim"
    path.write_bytes(content)

    with pytest.raises(MeasurementError, match=message):
        read_tester_data(path)


def test_byte_order_mark_named():
    with pytest.raises(MeasurementError, match="UTF-8 byte-order mark .EF BB BF. "
                                               "precedes the title line"):
        read_tester_data(CASES / "byte_order_mark.trim")


def test_missing_file_refused(tmp_path):
    with pytest.raises(MeasurementError, match="cannot be read"):
        read_tester_data(tmp_path / "absent.trim")


def test_crlf_file_reads_alike(tmp_path):
    source = CASES / "capacitor_3_high.trim"
    path = tmp_path / "crlf.trim"
    path.write_bytes(source.read_bytes().replace(b"\n", b"\r\n"))

    data, again = read_tester_data(source), read_tester_data(path)

    for name in ("A", "B"):
        np.testing.assert_array_equal(again[name].notches, data[name].notches)
        assert again[name].stepped_notch == data[name].stepped_notch


# ------------------------------------------------------------ bank labels ----
@pytest.mark.parametrize("field", ["stepped_notch", "notches"])
def test_lines_of_one_kind_exchanged_refused(field):
    data = records_from_capacitances(*random_banks())
    swapped = {"A": replace(data["A"], **{field: getattr(data["B"], field)}),
               "B": replace(data["B"], **{field: getattr(data["A"], field)})}

    with pytest.raises(MeasurementError, match="step of capacitor 2"):
        trim(swapped)


@pytest.mark.parametrize("slots", range(1, 8))
def test_every_rotation_refused(slots):
    data = rotated(records_from_capacitances(*random_banks()), slots)

    with pytest.raises(MeasurementError, match="step of capacitor 2"):
        trim(data)


def test_whole_banks_exchanged_are_a_real_die():
    # A file whose two bank blocks are exchanged is the data of a die with
    # its banks' errors exchanged, so the procedure accepts it. Its codes,
    # set under the file's labels, leave the real die worse than untrimmed.
    bank_a, bank_b = random_banks()
    data = records_from_capacitances(bank_a, bank_b)
    right = trim(data)

    exchanged = trim({"A": data["B"], "B": data["A"]})

    assert (exchanged.codes_a, exchanged.codes_b) == (right.codes_b, right.codes_a)
    assert exchanged.fit_residual < 1e-12
    before = predicted_residue_db(bank_a, bank_b, UNTRIMMED, UNTRIMMED)
    after = predicted_residue_db(bank_a, bank_b, exchanged.codes_a, exchanged.codes_b)
    assert min(after) > max(before) + 3


BITS = np.tile([11.648e-15, 21.695e-15, 41.578e-15], (8, 1))


def test_residue_far_below_the_row_keeps_its_codes():
    # Capacitances of one mismatch sample at tt, as the trim bench measured
    # them. They leave about -106 dB, where the linear search found three
    # code moves that the whole model reads at -95 dB.
    bank_a = measured_bank(1e-15 * np.array([1065.917, 1066.430, 1066.346, 1066.199,
                                             1066.232, 1066.096, 1066.400, 1066.110]),
                           BITS)
    bank_b = measured_bank(1e-15 * np.array([1065.874, 1066.403, 1066.092, 1066.293,
                                             1066.001, 1065.980, 1066.332, 1066.295]),
                           BITS)

    result = trim(records_from_capacitances(bank_a, bank_b), scale=1.0662e-12,
                  bits=BITS[0])
    after = predicted_residue_db(bank_a, bank_b, result.codes_a, result.codes_b)

    assert max(after) <= max(result.db_before) + 1e-9
    assert max(after) < -100
