# -----------------------------------------------------------------------------
# test_agree_bench.py  Chain deck rewritten for the agree bench
# -----------------------------------------------------------------------------

import pytest

from betsinc import MeasurementError
from betsinc.agree_bench import chain_deck
from betsinc.record import ROOT

DECK = (ROOT / "benches" / "chain.sp").read_text()


def test_chain_deck_takes_the_bench_header_and_netlist():
    lines = chain_deck(DECK, 1.62).splitlines()

    assert lines[0] == DECK.splitlines()[0]
    assert lines[1] == ".include setup.spice"
    assert not [line for line in lines if line.startswith(".lib ")]
    assert not [line for line in lines if line.startswith(".include ../cells/")]
    assert f".include {ROOT / 'cells' / 'betsinc.spice'}" in lines
    assert ".include cosim.spice" in lines
    position = lines.index(f".include {ROOT / 'benches' / 'macro_stimulus.spice'}")
    assert lines[position + 1] == ".param vdd=1.62"
    assert "tran 15p 3.01u 0 15p" in lines
    assert not [line for line in lines if "$ROOT" in line]


@pytest.mark.parametrize("change", [
    (".include ../cells/ta.spice\n", ""),                     # a leaf missing
    (".include ../cells/sf.spice\n", ".include ../cells/sf.spice\n" * 2),   # twice
    (".include macro_stimulus.spice\n", ""),                  # no stimulus
])
def test_chain_deck_refuses_an_unexpected_deck(change):
    with pytest.raises(MeasurementError):
        chain_deck(DECK.replace(*change), 1.8)
