# -----------------------------------------------------------------------------
# model_bench.py       Block parameters at the corner, then the model
# -----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from betsinc import MeasurementError, capacitance
from betsinc.model import (BOLTZMANN, LO_PERIOD, SLOTS, SOURCE_OHM, T0, BlockParameters,
                           bandwidth, charge_per_volt, ktc_noise, folded_noise, gain_db,
                           noise_figure_db, readout_settling, rotation_settling,
                           sampling_share)
from betsinc.record import ROOT, SPICEINIT, macro_line
from betsinc.waves import read_wrdata

DECKS          = ROOT / "benches" / "model"
IF_HZ          = 1e6
PROBE_HZ       = 100e6               # switch resistance probes
CAPACITANCE_HZ = 1e6
CODES          = [4] * 8
SESSIONS       = 3                   # ngspice sessions at once

# clocked runs, as in clocked.sp
TONE_START     = 300e-9              # s
RUN_END        = 1.1e-6              # s
SAMPLE_PHASE   = 0.3                 # of an LO period after the LO fall, CH isolated
INJECT_A       = 0.2e-6              # A into CH, run inject
PIN_V          = 0.5e-3              # V at the pin, run gate
CLOCKED_RUNS   = {"quiet": (0.0, 0.0), "inject": (INJECT_A, 0.0), "gate": (0.0, PIN_V)}
MAX_MISFIT     = 0.05                # rms residue of a fit over its rms signal

VALUE          = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")
TA_VALUES      = ["vpre_v", "vcm_v", "gate_v", "sf_gain", "gm_if_s", "pin_if_s", "gm_rf_s",
                  "divider_rf", "ro_ohm", "iout_g_s", "iout_c_f", "noise_if_v2",
                  "noise_rf_v2"]
STATIC_PROBES  = ["ch_open_1meg", "ch_open", "cb_open_1meg", "cb_open", "pre_open",
                  "ch_rot", "cb_rd", "pre_pre"]
STATIC_VALUES  = [f"{probe}_{part}" for probe in STATIC_PROBES for part in ("re", "im")]
TIMEPOINTS     = re.compile(r"^\s*timepoints\s*=\s*(\S+)\s*$", re.MULTILINE)

# passive parts of the top level that the block decks hold
FRONT_PARTS    = ["xcc", "xdvcm", "xdvpre", "cw_rfg", "cw_iout", "cw_vcm", "cw_vpre",
                  "cw_lo", "cw_ch"]
STORAGE_PART   = re.compile(r"^x(ch|cb)\d+$")
NETS           = {"RFIN": "rfin", "rfg": "rfg", "CH": "ch", "CB": "cb", "VCM": "vcm",
                  "VPRE": "vpre", "IOUT": "iout", "LO": "lo", "VSS": "0"}


# -----------------------------------------------------------------------------
# run folders and sessions
# -----------------------------------------------------------------------------

def macro_parts(text):
    """Cc, Ch, Cb, decoupling and wire loads of the top level, on deck nets.

    The block decks take them from cells/betsinc.spice, so a capacitor
    changed there moves the model too. Returns the front end's parts and
    the history and buffer capacitors.
    """
    front, storage = {}, []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if len(words) < 4:
            continue
        name = words[0].lower()
        if name not in FRONT_PARTS and not STORAGE_PART.match(name):
            continue
        unknown = [net for net in words[1:3] if net not in NETS]
        if unknown:
            raise MeasurementError(f"{name} connects {', '.join(unknown)}, not a deck net")
        part = " ".join([words[0], NETS[words[1]], NETS[words[2]], *words[3:]])
        if name in FRONT_PARTS:
            if name in front:
                raise MeasurementError(f"{name} stands twice in the top level")
            front[name] = part
        else:
            storage.append(part)
    missing = [name for name in FRONT_PARTS if name not in front]
    kinds = {part.split()[0].lower()[:3] for part in storage}
    if missing or kinds != {"xch", "xcb"}:
        raise MeasurementError(f"top level lacks {', '.join(missing) or 'Ch or Cb'}")
    return ("\n".join(front[name] for name in FRONT_PARTS) + "\n",
            "\n".join(storage) + "\n")


def write_folder(folder, deck, header, netlist, vdd, extra=()):
    """A run folder holding one deck of benches/model with its corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    setup = [f".include {header}", f".include {netlist}", f".param vdd={vdd}", *extra]
    (folder / "setup.spice").write_text("\n".join(setup) + "\n")
    for name in (deck, "ta_instance.spice"):
        (folder / name).write_text((DECKS / name).read_text())
    front, storage = macro_parts((ROOT / "cells" / "betsinc.spice").read_text())
    (folder / "front.spice").write_text(front)
    (folder / "storage.spice").write_text(storage)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def run_decks(runs, sessions=SESSIONS):
    """Run (folder, deck) pairs, sessions at a time; every one must exit 0."""
    def one(run):
        folder, deck = run
        with open(folder / "run.log", "w") as log:
            return subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    with ThreadPoolExecutor(max_workers=sessions) as pool:
        codes = list(pool.map(one, runs))
    failed = [f"{folder.name} exited with {code}" for (folder, _), code in zip(runs, codes)
              if code != 0]
    if failed:
        raise MeasurementError("ngspice failed: " + ", ".join(failed))


# -----------------------------------------------------------------------------
# printed values
# -----------------------------------------------------------------------------

def parse_values(text, names):
    """The one finite value printed for each name; anything else is refused."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"garbled line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {match.group(2)}")
        if name in found and found[name] != value:
            raise MeasurementError(f"{name} printed twice, {found[name]} and {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"no value for {', '.join(missing)}")
    return found


def read_log(folder, names):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    return parse_values(path.read_text(errors="replace"), names)


def admittance(values, probe):
    return complex(values[f"{probe}_re"], values[f"{probe}_im"])


def switch_resistance(closed, opened, branches=1):
    """One switch's resistance from the admittance its closing adds.

    Each closed branch is the switch in series with its capacitor, so the
    real part of the added impedance is the switch resistance over the
    number of branches in parallel.
    """
    added = closed - opened
    if added == 0:
        raise MeasurementError("closing the switch added no admittance")
    resistance = branches * (1 / added).real
    if not resistance > 0:
        raise MeasurementError(f"switch resistance reads {resistance:.3g} ohm")
    return resistance


def noise_resistance(density, temperature, rs=SOURCE_OHM):
    """Rn at T0 from the pin-referred density, which holds the source's own."""
    rn = (density - 4 * BOLTZMANN * temperature * rs) / (4 * BOLTZMANN * T0)
    if not rn >= 0:
        raise MeasurementError(f"input noise {density:.3e} V^2/Hz is below the source's own")
    return rn


# -----------------------------------------------------------------------------
# clocked history node
# -----------------------------------------------------------------------------

def sample_times(start=0.0, end=RUN_END, phase=SAMPLE_PHASE):
    """One time a slot, while LO is low before each slot's rotation edge."""
    first = math.ceil((start / LO_PERIOD - phase) / 8)
    last = math.floor((end / LO_PERIOD - phase) / 8)
    return (8 * np.arange(first, last + 1) + phase) * LO_PERIOD


def tone_charges(times, frequency=IF_HZ, start=TONE_START):
    """Complex charge of exp(j w (t - start)), t > start, between the times.

    A sine of amplitude A starting at start brings A times the imaginary
    part of each entry.
    """
    omega = 2 * math.pi * frequency
    clipped = np.maximum(np.asarray(times, dtype=float), start)
    primitive = np.exp(1j * omega * (clipped - start)) / (1j * omega)
    return np.diff(primitive)


def history_fit(voltage, charge):
    """alpha and beta of alpha v_n - beta v_(n-1) = q_n, and the misfit.

    In the model alpha is Ch + Cr and beta is h^8 Ch.
    """
    voltage = np.asarray(voltage, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if len(voltage) != len(charge) + 1 or len(charge) < 8:
        raise MeasurementError(f"{len(voltage)} samples and {len(charge)} charges")
    design = np.column_stack([voltage[1:], -voltage[:-1]])
    (alpha, beta), *_ = np.linalg.lstsq(design, charge, rcond=None)
    misfit = _misfit(charge, design @ np.array([alpha, beta]))
    return float(alpha), float(beta), misfit


def tone_current(voltage, alpha, beta, phasors):
    """Complex amplitude C of the current Im(C exp(j w t)) that drove CH."""
    voltage = np.asarray(voltage, dtype=float)
    charge = alpha * voltage[1:] - beta * voltage[:-1]
    design = np.column_stack([phasors.imag, phasors.real])
    (real, imag), *_ = np.linalg.lstsq(design, charge, rcond=None)
    return complex(real, imag), _misfit(charge, design @ np.array([real, imag]))


def tone_amplitude(times, values, frequency=IF_HZ, start=TONE_START):
    """Complex amplitude of a sine at frequency starting at start."""
    times = np.asarray(times, dtype=float)
    after = times > start
    if after.sum() < 8:
        raise MeasurementError("fewer than eight samples after the tone starts")
    angle = 2 * math.pi * frequency * (times[after] - start)
    design = np.column_stack([np.sin(angle), np.cos(angle)])
    (real, imag), *_ = np.linalg.lstsq(design, np.asarray(values)[after], rcond=None)
    return complex(real, imag)


def _misfit(target, fitted):
    scale = math.sqrt(float(np.mean(np.square(target))))
    if scale == 0:
        raise MeasurementError("the run shows no response to its tone")
    return math.sqrt(float(np.mean(np.square(target - fitted)))) / scale


@dataclass(frozen=True)
class Clocked:
    alpha: float
    beta: float
    history_misfit: float
    current: complex                 # A, 1 MHz current reaching CH from the pin tone
    current_misfit: float
    pin: complex                     # V, 1 MHz tone at the pin
    timepoints: dict


def clocked(folders):
    """CH's recursion from run inject, and ta's IF current from run gate."""
    times = sample_times()
    waves, timepoints = {}, {}
    for name, folder in folders.items():
        text = (folder / "run.log").read_text(errors="replace")
        found = TIMEPOINTS.findall(text)
        if len(found) != 1:
            raise MeasurementError(f"run {name}: {len(found)} timepoints lines in its log")
        timepoints[name] = int(float(found[0]))
        waves[name] = read_wrdata(folder / "clocked.txt", ["ch", "rfin"])
        if waves[name].time[-1] < times[-1]:
            raise MeasurementError(f"run {name} ends at {waves[name].time[-1]:.3e} s")

    def difference(name, vector):
        quiet = waves["quiet"]
        run = waves[name]
        return np.interp(times, run.time, run[vector]) - np.interp(times, quiet.time,
                                                                   quiet[vector])

    phasors = tone_charges(times)
    alpha, beta, history_misfit = history_fit(difference("inject", "ch"),
                                              INJECT_A * phasors.imag)
    current, current_misfit = tone_current(difference("gate", "ch"), alpha, beta, phasors)
    pin = tone_amplitude(times, difference("gate", "rfin"))
    for name, misfit in (("CH's recursion", history_misfit), ("ta's IF current",
                                                               current_misfit)):
        if misfit > MAX_MISFIT:
            raise MeasurementError(f"{name} departs from the model by {misfit:.1%}")
    return Clocked(alpha, beta, history_misfit, current, current_misfit, pin, timepoints)


# -----------------------------------------------------------------------------
# block parameters at the corner
# -----------------------------------------------------------------------------

def measure(folder, header, netlist, vdd, temperature, sessions=SESSIONS):
    """Block parameters, and the other figures they came from."""
    folder = Path(folder)

    # transconductor, sampling switch, follower, noise
    ta_folder = write_folder(folder / "ta", "ta.sp", header, netlist, vdd)
    run_decks([(ta_folder, "ta.sp")])
    ta = read_log(ta_folder, TA_VALUES)

    # switches and fixed capacitors through the macro, and each Cr
    static_folder = write_folder(folder / "static", "static.sp", header, netlist, vdd,
                                 [f".include {ROOT / 'cells' / 'betsinc.spice'}",
                                  f".param vcharge={ta['vpre_v']:.6f}"])
    (static_folder / "macro.spice").write_text(macro_line(CODES, CODES))
    with ThreadPoolExecutor(max_workers=1) as pool:
        caps_job = pool.submit(capacitance.measure, folder / "capacitance", header, netlist, vdd)
        run_decks([(static_folder, "static.sp")], sessions=1)
        caps = caps_job.result().at(np.full((2, 8), 4))
    static = read_log(static_folder, STATIC_VALUES)

    # clocked history node
    runs = {}
    for name, (inject, pin) in CLOCKED_RUNS.items():
        runs[name] = write_folder(folder / f"clocked_{name}", "clocked.sp", header, netlist,
                                  vdd, [f".param inject={inject!r} pin={pin!r}"])
    run_decks([(path, "clocked.sp") for path in runs.values()], sessions)
    history = clocked(runs)

    cr = float(caps.mean())
    ch = history.alpha - cr
    if not (ch > 0 and 0 < history.beta < ch):
        raise MeasurementError(f"clocked fit gives Ch {ch:.3e} F and h^8 Ch "
                               f"{history.beta:.3e} F")
    ro = ta["ro_ohm"]
    iout_conductance = ta["iout_g_s"] - 1 / ro
    if not iout_conductance > 0:
        raise MeasurementError("the sampling switch reads no conductance")
    omega = 2 * math.pi
    params = BlockParameters(
        gm_rf=ta["gm_rf_s"],
        divider=ta["divider_rf"],
        ro=ro,
        c_iout=ta["iout_c_f"],
        ron_sample=1 / iout_conductance,
        ron_rot=switch_resistance(admittance(static, "ch_rot"), admittance(static, "ch_open")),
        ron_rd=switch_resistance(admittance(static, "cb_rd"), admittance(static, "cb_open"),
                                 SLOTS),
        ron_pre=switch_resistance(admittance(static, "pre_pre"),
                                  admittance(static, "pre_open"), SLOTS),
        caps=caps,
        cb=static["cb_open_1meg_im"] / (omega * CAPACITANCE_HZ),
        ch=ch,
        h=(history.beta / ch) ** (1 / 8),
        follower=ta["sf_gain"],
        transfer=0.0,
        rn_rf=noise_resistance(ta["noise_rf_v2"], temperature),
        rn_if=noise_resistance(ta["noise_if_v2"], temperature),
        temperature=temperature,
    )

    # T: the IF current at CH against half the RF current the same pin
    # voltage sends there
    rf_current = charge_per_volt(params) * math.pi / LO_PERIOD
    transfer = (abs(history.current) / (0.5 * rf_current * abs(history.pin))) ** 2
    params = BlockParameters(**{**params.__dict__, "transfer": transfer})

    extra = {
        "vpre_v": ta["vpre_v"],
        "gm_if_ms": 1e3 * ta["gm_if_s"],
        "ch_static_pf": 1e12 * static["ch_open_1meg_im"] / (omega * CAPACITANCE_HZ),
        "h_ro": math.exp(-LO_PERIOD / (2 * ro * (ch + cr))) * (1 - ta["iout_c_f"] / (ch + cr)),
        "history_misfit": history.history_misfit,
        "current_misfit": history.current_misfit,
        "pin_if_mv": 1e3 * abs(history.pin),
        "timepoints": history.timepoints,
    }
    return params, extra


# -----------------------------------------------------------------------------
# command
# -----------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set")
    numbers = {}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            numbers[name] = float(os.environ[name])
        except ValueError:
            raise MeasurementError(f"{name} = {os.environ[name]!r}") from None
    if not numbers["SIGNOFF_VDD"] > 0:
        raise MeasurementError(f"supply {numbers['SIGNOFF_VDD']} V is not positive")
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).resolve(),
            Path(os.environ["SIGNOFF_NETLIST"]).resolve(), numbers["SIGNOFF_VDD"],
            numbers["SIGNOFF_TEMP"] + 273.15)


def parameter_table(p, extra):
    caps = np.asarray(p.caps)
    rows = [
        ("gm, gate to held CH at 434.92 MHz", f"{p.gm_rf * 1e3:.3f}", "mS"),
        ("gm, gate to held CH at 1 MHz", f"{extra['gm_if_ms']:.3f}", "mS"),
        ("input divider, Cc against ta", f"{p.divider:.4f}", ""),
        ("ta output resistance", f"{p.ro * 1e-3:.3f}", "kohm"),
        ("IOUT capacitance", f"{p.c_iout * 1e15:.1f}", "fF"),
        ("sampling switch", f"{p.ron_sample:.1f}", "ohm"),
        ("ROT switch", f"{p.ron_rot:.1f}", "ohm"),
        ("RD switch", f"{p.ron_rd:.1f}", "ohm"),
        ("PRE switch", f"{p.ron_pre:.1f}", "ohm"),
        ("Cr, bank A mean", f"{caps[0].mean() * 1e15:.2f}", "fF"),
        ("Cr, bank B mean", f"{caps[1].mean() * 1e15:.2f}", "fF"),
        ("Cr, largest spread from its bank", f"{1e6 * np.abs(caps / caps.mean(axis=1, keepdims=True) - 1).max():.0f}", "ppm"),
        ("Cb", f"{p.cb * 1e12:.4f}", "pF"),
        ("Ch, static", f"{extra['ch_static_pf']:.4f}", "pF"),
        ("Ch, effective with LO running", f"{p.ch * 1e12:.4f}", "pF"),
        ("h, clocked", f"{p.h:.5f}", ""),
        ("h from Ro and IOUT alone", f"{extra['h_ro']:.5f}", ""),
        ("follower gain", f"{p.follower:.4f}", ""),
        ("T, ta's IF current power reaching CH", f"{p.transfer:.4f}", ""),
        ("Rn at 434.92 MHz", f"{p.rn_rf:.1f}", "ohm"),
        ("Rn at 1 MHz", f"{p.rn_if:.1f}", "ohm"),
        ("precharge level", f"{extra['vpre_v']:.4f}", "V"),
    ]
    width = max(len(name) for name, _, _ in rows)
    lines = [f"{'parameter':<{width}}  {'value':>10}  unit"]
    lines += [f"{name:<{width}}  {value:>10}  {unit}" for name, value, unit in rows]
    return "\n".join(lines)


def figures(p, extra):
    """The model's figures, in the order they are printed."""
    return {
        "gain_model_db": gain_db(IF_HZ, p),
        "bw_mhz": bandwidth(p) * 1e-6,
        "nf_est_db": noise_figure_db(IF_HZ, p),
        "nf_folded": folded_noise(p.rn_rf, p.rn_if, p.transfer),
        "nf_ktc": float(ktc_noise(IF_HZ, p)),
        "sampling_share": sampling_share(p),
        "rotation_settled": rotation_settling(p),
        "readout_settled": readout_settling(p),
        "history_misfit": extra["history_misfit"],
        "current_misfit": extra["current_misfit"],
    }


def print_all(p, extra):
    print("block parameters (model bench; noise figure is an estimate from .noise and kT/C)")
    print(parameter_table(p, extra))
    for name, count in extra["timepoints"].items():
        print(f"timepoints_{name} = {count}")
    for name, value in figures(p, extra).items():
        print(f"{name} = {value:.4f}")


def main():
    folder, header, netlist, vdd, temperature = environment()
    params, extra = measure(folder, header, netlist, vdd, temperature)
    print_all(params, extra)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
