# -----------------------------------------------------------------------------
# test_posts.py        Chain and power post script tests
# -----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from betsinc.sampling import FRAME, SLOT

ROOT     = Path(__file__).resolve().parent.parent
FIGURE   = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
PIN      = 2e-3                      # V peak at the RF pin
PEAK     = 0.04                      # V peak at OUT, 26.02 dB over PIN
SPUR     = 0.4e-3                    # V peak at 2.3 MHz, 40 dB under PEAK
SETTLED  = 3 * SLOT + 8 * FRAME + 300e-9


def post(module, run_dir, *arguments, vdd="1.8"):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"), SIGNOFF_DIR=str(run_dir))
    environment.pop("BETSINC_B", None)
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    done = subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)
    figures = dict(FIGURE.match(line).groups() for line in done.stdout.splitlines()
                   if FIGURE.match(line))
    return done.returncode, figures


def output_stream(times, banks):
    """Reference, spur and bank offsets, with a fast-start step to be cut off."""
    return (0.2 * (times < SETTLED) + PEAK * np.sin(2 * math.pi * 1e6 * times + 0.3)
            + SPUR * np.sin(2 * math.pi * 2.3e6 * times)
            + np.where(banks == "A", 0.90, 0.88))


@pytest.fixture(scope="module")
def chain_file(tmp_path_factory, readout, wrdata):
    waves, _ = readout(136, output_stream)
    path = tmp_path_factory.mktemp("chain") / "chain.txt"
    wrdata(path, waves["time"], [waves[name] for name in ("out", "rda", "rdb", "fast")])
    return path


@pytest.fixture
def chain_dir(tmp_path, chain_file):
    shutil.copy(chain_file, tmp_path / "chain.txt")
    (tmp_path / "run.log").write_text(
        "Circuit: chain\npin_amplitude = 2.000000e-03\nDoing analysis at TEMP = 27\n"
        "pin_amplitude = 2.000000e-03\n")
    return tmp_path


def test_chain_post_figures(chain_dir):
    code, figures = post("betsinc.chain_post", chain_dir)

    assert code == 0
    assert set(figures) == {"sndr_db", "gain_db"}
    assert float(figures["gain_db"]) == pytest.approx(20 * math.log10(PEAK / PIN), abs=0.01)
    assert float(figures["sndr_db"]) == pytest.approx(20 * math.log10(PEAK / SPUR), abs=0.5)


@pytest.mark.parametrize("fault", ["no_pin", "two_pins", "garbled_chain", "no_vdd"])
def test_chain_post_refuses(chain_dir, fault):
    log, chain = chain_dir / "run.log", chain_dir / "chain.txt"
    if fault == "no_pin":
        log.write_text("Circuit: chain\n")
    if fault == "two_pins":
        log.write_text(log.read_text() + "pin_amplitude = 4e-3\n")
    if fault == "garbled_chain":
        lines = chain.read_text().splitlines()
        lines[500] = lines[500].replace("e", "x", 1)
        chain.write_text("\n".join(lines) + "\n")

    code, figures = post("betsinc.chain_post", chain_dir,
                         vdd=None if fault == "no_vdd" else "1.8")

    assert code != 0
    assert not figures


@pytest.mark.parametrize("sign", [1, -1])
def test_power_post(tmp_path, wrdata, supply_waves, sign):
    time, ((vdda, idda), (vddd, iddd)) = supply_waves()
    wrdata(tmp_path / "power.txt", time, [vdda, sign * idda, vddd, sign * iddd],
           ["v(vdda)", "i(vdda_src)", "v(vddd)", "i(vddd_src)"])

    code, figures = post("betsinc.power_post", tmp_path, "0.37e-9", "3")

    if sign > 0:
        assert code == 0
        assert float(figures["power_mw"]) == pytest.approx(3.6, rel=1e-3)
    else:
        assert code != 0
        assert "power_mw" not in figures


@pytest.mark.parametrize("case", ["good", "missing", "positive", "renamed"])
def test_power_post_block(tmp_path, wrdata, supply_waves, case):
    time, ((vdda, idda), (vddd, iddd)) = supply_waves()
    wrdata(tmp_path / "power.txt", time, [vdda, idda, vddd, iddd],
           ["v(vdda)", "i(vdda_src)", "v(vddd)", "i(vddd_src)"])
    current = np.full_like(time, -40e-6 if case != "positive" else 40e-6)
    name = "swdrv_current" if case != "renamed" else "lodrv_current"
    if case != "missing":
        wrdata(tmp_path / "swdrv.txt", time, [vdda, current], ["v(vddd)", name])

    code, figures = post("betsinc.power_post", tmp_path, "0.37e-9", "3", "--block", "swdrv")

    if case == "good":
        assert code == 0
        assert float(figures["swdrv_mw"]) == pytest.approx(0.072, rel=1e-3)
        assert float(figures["swdrv_ua"]) == pytest.approx(40.0, rel=1e-3)
    else:
        assert code != 0
        assert "swdrv_mw" not in figures
