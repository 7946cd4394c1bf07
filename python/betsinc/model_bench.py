# -----------------------------------------------------------------------------
# model_bench.py       Block parameters at the corner, then the model
# -----------------------------------------------------------------------------

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from betsinc import MeasurementError, bench_time, capacitance
from betsinc.model import (BOLTZMANN, FRAME_RATE, LO_PERIOD, REPLICA_HZ, SLOT_RATE, SLOTS,
                           SOURCE_OHM, T0, BlockParameters, bandwidth, charge_per_volt,
                           commutation_share, folded_noise, gain_db, history_gain, ktc_noise,
                           leakage, noise_figure_db, readout_settling, replica_noise,
                           rotation_settling, sampling_share)
from betsinc.record import ROOT, SPICEINIT, macro_line
from betsinc.waves import read_wrdata

DECKS          = ROOT / "benches" / "model"
IF_HZ          = 1e6
RF_HZ          = 434.92e6            # LO + IF, ta's gain and IOUT's load
CAPACITANCE_HZ = 1e6
CODES          = [4] * 8

# clocked runs, as in clocked.sp
TONE_START     = 300e-9              # s
RUN_END        = 0.8e-6              # s
STEP           = "10p"               # forced step, the deck's own
# CH is sampled 4.65 LO periods after the slot's LO rise, so 0.35 ns after the
# LO falls (the sampling switch is off) and 0.1 ns before the retimed ROT
# gate falls. The charge of the whole slot then stays on one Cr.
SAMPLE_PHASE   = 5.15                # LO periods from the slot's start
INJECT_A       = 0.2e-6              # A into CH, run inject
TONE_V         = 1e-3                # V in series with a replica's output
CLOCKED_PARAMS = {"inject": 0.0, "vcm_tone": 0.0, "vpre_tone": 0.0, "f_vpre": IF_HZ}
CLOCKED_RUNS   = {
    "quiet":     {},
    "inject":    {"inject": INJECT_A},
    "vcm":       {"vcm_tone": TONE_V},
    "vpre":      {"vpre_tone": TONE_V},
}
REPLICA_RUNS   = ("vcm", "vpre")
REPLICA_FIELDS = ("vcm_transfer", "vpre_transfer", "vcm_noise", "vpre_noise", "vpre_fold",
                  "replica_correlation")
TRANSFER_START = 300e-9              # s, replica runs fitted from here to the end
MAX_MISFIT     = 0.05                # rms residue of a fit over its rms signal

# The precharge hands each VPRE sample to CH one capacitor a slot, so CH's
# slot samples also carry the IF's images at the frame rate. Every image
# below half the slot rate is fitted beside the IF; the first two alone left
# 6 % of run vpre unfitted at tt.
IMAGES_HZ      = sorted(frequency for order in range(1, SLOTS)
                        for frequency in (order * FRAME_RATE - IF_HZ, order * FRAME_RATE + IF_HZ)
                        if frequency < SLOT_RATE / 2)
QUADRATURE_TOL = 1e-3                # 90 degree copy of VPRE, power error

VALUE          = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")
TA_PROBES      = ["ych_if", "iout_if", "ych_rf", "iout_rf"]
REPLICA_VALUES = ["vcm_noise_v2", "vcm_node_v2", "vpre_noise_v2", "vpre_node_v2",
                  "vpre_alias_noise_v2", "vpre_alias_node_v2", "vpre_fold_low_v2",
                  "vpre_fold_high_v2", "replica_difference_v2", "replica_quadrature_v2",
                  "quadrature_check_v2", "vcm_lo_node_v2"]
TA_VALUES      = ["vpre_v", "vcm_v", "gate_v", "sf_gain", "gm_if_s", "pin_if_s", "gm_rf_s",
                  "divider_rf", "noise_if_v2", "noise_rf_v2",
                  *[f"{probe}_{part}" for probe in TA_PROBES for part in ("re", "im")],
                  *REPLICA_VALUES]
STATIC_PROBES  = ["ch_open_1meg", "ch_open", "cb_open_1meg", "cb_open", "pre_open",
                  "ch_rot", "cb_rd", "pre_pre"]
STATIC_VALUES  = [f"{probe}_{part}" for probe in STATIC_PROBES for part in ("re", "im")]
FRONT_VALUES   = ["front_if_a", "front_pin_v", "timepoints"]
TIMEPOINTS     = re.compile(r"^\s*timepoints\s*=\s*(\S+)\s*$", re.MULTILINE)

# passive parts of the top level that the block decks hold
FRONT_PARTS    = ["xcc", "xdvcm", "xdvpre", "cw_rfg", "cw_iout", "cw_vcm", "cw_vpre",
                  "cw_lo", "cw_ch"]
STORAGE_PART   = re.compile(r"^x(ch|cb)\d+$")
NETS           = {"RFIN": "rfin", "rfg": "rfg", "CH": "ch", "CB": "cb", "VCM": "vcm",
                  "VPRE": "vpre", "IOUT": "iout", "LO": "lo", "VSS": "0"}

# nets of the macro's ta line that the decks drive by name; the replicas
# reach vcm and vpre through each deck's series sources
TA_NETS        = {"rfg": "rfg", "CH": "ch", "FAST_G": "fast", "IOUT": "iout",
                  "VCM": "vcm_replica", "VPRE": "vpre_replica", "VDDA": "vdda", "VSS": "0"}
TA_NEEDED      = ["rfg", "FAST_G", "IOUT", "VCM", "VPRE", "VDDA", "VSS"]
MACRO_PINS     = {"RFIN", "LO", "CLK8", "RSTN", "OUT", "VDDD"}


# -----------------------------------------------------------------------------
# run folders and sessions
# -----------------------------------------------------------------------------

def macro_parts(text, local=()):
    """Cc, Ch, Cb, decoupling and wire loads of the top level, on deck nets.

    The block decks take them from cells/betsinc.spice, so a capacitor
    changed there moves the model too. A wire load on a net of ta's own
    (local) comes along. Returns the front end's parts and the history and
    buffer capacitors.
    """
    nets = {**NETS, **{net: net.lower() for net in local}}
    front, storage = {}, []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if len(words) < 4:
            continue
        name = words[0].lower()
        own_load = name.startswith("cw_") and words[1] in local
        if name not in FRONT_PARTS and not STORAGE_PART.match(name) and not own_load:
            continue
        unknown = [net for net in words[1:3] if net not in nets]
        if unknown:
            raise MeasurementError(f"{name} connects {', '.join(unknown)}, not a deck net")
        part = " ".join([words[0], nets[words[1]], nets[words[2]], *words[3:]])
        if name in FRONT_PARTS or own_load:
            if name in front:
                raise MeasurementError(f"{name} stands twice in the top level")
            front[name] = part
        else:
            storage.append(part)
    missing = [name for name in FRONT_PARTS if name not in front]
    kinds = {part.split()[0].lower()[:3] for part in storage}
    if missing or kinds != {"xch", "xcb"}:
        raise MeasurementError(f"top level lacks {', '.join(missing) or 'Ch or Cb'}")
    return "\n".join(front.values()) + "\n", "\n".join(storage) + "\n"


def ta_ports(text):
    """Ports of the one .subckt ta in a netlist, continuation lines joined."""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() != "ta":
            continue
        for follow in lines[index + 1:]:
            if not follow.startswith("+"):
                break
            words += follow[1:].split()
        found.append([word.upper() for word in words[2:] if "=" not in word])
    if len(found) != 1:
        raise MeasurementError(f"the netlist holds {len(found)} .subckt ta lines")
    return found[0]


def macro_ta(text):
    """The macro's ta line, continuation lines joined, as its words."""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        words = line.split("$")[0].split()
        if not words or words[0].lower() != "xta":
            continue
        for follow in lines[index + 1:]:
            if not follow.startswith("+"):
                break
            words += follow[1:].split("$")[0].split()
        found.append(words)
    if len(found) != 1:
        raise MeasurementError(f"the top level holds {len(found)} xta lines")
    return found[0]


def ta_instance(macro, netlist):
    """xta on the deck nets, connected as the macro connects it.

    Nets of the macro that the decks do not drive (ta's own output where
    it is a pin, say) stay local nets of the deck. Returns the line and
    those nets.
    """
    words = macro_ta(macro)
    nets, cell = words[1:-1], words[-1]
    ports = ta_ports(netlist)
    if cell.lower() != "ta" or len(nets) != len(ports):
        raise MeasurementError(f"the macro's xta has {len(nets)} nets, ta has "
                               f"{len(ports)} ports ({' '.join(ports)})")
    missing = [net for net in TA_NEEDED if net not in nets]
    pins = [net for net in nets if net in MACRO_PINS or net.upper().startswith("TRIM")]
    if missing or pins:
        raise MeasurementError(f"the macro's xta lacks {' '.join(missing) or 'nothing'} "
                               f"and reaches pins {' '.join(pins) or 'none'}")
    local = [net for net in dict.fromkeys(nets) if net not in TA_NETS]
    line = "xta " + " ".join(TA_NETS.get(net, net.lower()) for net in nets) + " ta\n"
    return line, local


def write_folder(folder, deck, header, netlist, vdd, extra=(), step=STEP):
    """A run folder holding one deck of benches/model with its corner.

    A step other than the deck's own replaces it in the deck's tran line.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    setup = [f".include {header}", f".include {netlist}", f".param vdd={vdd}", *extra]
    (folder / "setup.spice").write_text("\n".join(setup) + "\n")
    text = (DECKS / deck).read_text()
    if step != STEP:
        line = f"tran {STEP} {RUN_END * 1e9:g}n 0 {STEP}"
        if text.count(line) != 1:
            raise MeasurementError(f"{deck} holds no single line {line!r}")
        text = text.replace(line, f"tran {step} {RUN_END * 1e9:g}n 0 {step}")
    (folder / deck).write_text(text)
    macro = (ROOT / "cells" / "betsinc.spice").read_text()
    line, local = ta_instance(macro, Path(netlist).read_text())
    (folder / "ta_instance.spice").write_text(line)
    front, storage = macro_parts(macro, local)
    (folder / "front.spice").write_text(front)
    (folder / "storage.spice").write_text(storage)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def run_decks(runs):
    """Run (folder, deck) pairs one after another; every one must exit 0.

    signoff gives the job one core, so the sessions never overlap (DR48).
    """
    failed = []
    for folder, deck in runs:
        with open(folder / "run.log", "w") as log:
            code = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
        if code != 0:
            failed.append(f"{folder.name} exited with {code}")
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


def side_admittance(admittance_ch, iout):
    """Admittance of ta's side of IOUT, seen from CH with 1 V there.

    CH delivers admittance_ch and IOUT sits at iout, so ta's side takes
    admittance_ch at iout volts. The first-landing ta also senses CH on
    its FB pin, which can lift IOUT above CH at the IF.
    """
    if admittance_ch == 0 or iout == 0:
        raise MeasurementError("the probe at CH reaches no load through the switch")
    return admittance_ch / iout


def switch_side(admittance_ch, iout):
    """Sampling switch resistance and ta's side of IOUT from one probe at CH.

    The switch drops 1 - iout of the probe's volt.
    """
    side = side_admittance(admittance_ch, iout)
    resistance = ((1 - iout) / admittance_ch).real
    if not resistance > 0:
        raise MeasurementError(f"sampling switch reads {resistance:.3g} ohm")
    return resistance, side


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
    """One time a slot, in the LO low that holds the slot's rotation edges."""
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

    In the model alpha is (Ch + Cr) / r and beta is h^8 Ch / r, where r is
    the share of a slot's charge that the slot's own leakage leaves.
    """
    voltage = np.asarray(voltage, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if len(voltage) != len(charge) + 1 or len(charge) < 8:
        raise MeasurementError(f"{len(voltage)} samples and {len(charge)} charges")
    design = np.column_stack([voltage[1:], -voltage[:-1]])
    (alpha, beta), *_ = np.linalg.lstsq(design, charge, rcond=None)
    misfit = _misfit(charge, design @ np.array([alpha, beta]))
    return float(alpha), float(beta), misfit


def history(alpha, beta, cr):
    """Ch and h from the clocked fit.

    The injected charge leaks within its slot as the signal's does, so it
    keeps r = (1 + h + ... + h^7) / 8 of itself, the integration sinc's DC
    value, and alpha r = Ch + Cr with beta r = h^8 Ch. Taking alpha - Cr
    for Ch read Ch 28 % high and the model's gain 1.9 dB low at tt.
    """
    if not (alpha > cr > 0 and 0 < beta < alpha - cr):
        raise MeasurementError(f"clocked fit gives alpha {alpha:.3e} F and beta {beta:.3e} F "
                               f"with Cr {cr:.3e} F")

    def excess(h):
        kept = float(np.mean(h ** np.arange(8)))
        return h ** 8 * (alpha * kept - cr) - beta * kept

    low, high = 1e-3, 1.0
    if not (excess(low) < 0 < excess(high)):
        raise MeasurementError("no leakage h in (0, 1) fits the clocked runs")
    while high - low > 1e-12:
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    h = (low + high) / 2
    return alpha * float(np.mean(h ** np.arange(8))) - cr, h


def _misfit(target, fitted):
    scale = math.sqrt(float(np.mean(np.square(target))))
    if scale == 0:
        raise MeasurementError("the run shows no response to its tone")
    return math.sqrt(float(np.mean(np.square(target - fitted)))) / scale


def tone_fit(times, values, frequency=IF_HZ, images=IMAGES_HZ):
    """Complex amplitude c of values = Im(c exp(j w t)) beside the images, and the misfit.

    A source A sin(w t) is Im(A exp(j w t)), so c / A is the phasor transfer.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    frequencies = [frequency, *images]
    if len(values) != len(times) or len(times) < 2 * len(frequencies) + 4:
        raise MeasurementError(f"{len(values)} samples for {len(frequencies)} tones")
    columns = []
    for tone in frequencies:
        phase = 2 * math.pi * tone * times
        columns += [np.sin(phase), np.cos(phase)]
    design = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(design, values, rcond=None)
    misfit = _misfit(values, design @ coefficients)
    return complex(coefficients[0], coefficients[1]), misfit


def replica_transfers(waves, start=TRANSFER_START, end=RUN_END):
    """CH at 1 MHz per volt in series with each replica, and each fit's misfit."""
    times = sample_times(start, end)
    quiet = np.interp(times, waves["quiet"].time, waves["quiet"]["ch"])
    transfers, misfits = {}, {}
    for name in REPLICA_RUNS:
        if name not in waves:
            raise MeasurementError(f"no run {name} for the replicas' transfers")
        difference = np.interp(times, waves[name].time, waves[name]["ch"]) - quiet
        amplitude, misfits[name] = tone_fit(times, difference)
        if misfits[name] > MAX_MISFIT:
            raise MeasurementError(f"run {name}: CH departs from a 1 MHz tone by "
                                   f"{misfits[name]:.1%}")
        transfers[name] = amplitude / TONE_V
    return transfers, misfits


@dataclass(frozen=True)
class Clocked:
    alpha: float
    beta: float
    misfit: float
    timepoints: dict
    transfers: dict
    transfer_misfits: dict


def clocked(folders):
    """CH's recursion from run inject against run quiet, and the replicas' transfers
    where their runs are among the folders."""
    times = sample_times()
    waves, timepoints = {}, {}
    for name, folder in folders.items():
        text = (folder / "run.log").read_text(errors="replace")
        found = TIMEPOINTS.findall(text)
        if len(found) != 1:
            raise MeasurementError(f"run {name}: {len(found)} timepoints lines in its log")
        timepoints[name] = int(float(found[0]))
        waves[name] = read_wrdata(folder / "clocked.txt", ["ch"])
        if waves[name].time[-1] < times[-1]:
            raise MeasurementError(f"run {name} ends at {waves[name].time[-1]:.3e} s")

    quiet, inject = waves["quiet"], waves["inject"]
    difference = (np.interp(times, inject.time, inject["ch"])
                  - np.interp(times, quiet.time, quiet["ch"]))
    alpha, beta, misfit = history_fit(difference, INJECT_A * tone_charges(times).imag)
    if misfit > MAX_MISFIT:
        raise MeasurementError(f"CH's recursion departs from the model by {misfit:.1%}")
    transfers, transfer_misfits = {}, {}
    if any(name in waves for name in REPLICA_RUNS):
        transfers, transfer_misfits = replica_transfers(waves)
    return Clocked(alpha, beta, misfit, timepoints, transfers, transfer_misfits)


# -----------------------------------------------------------------------------
# replicas' own noise
# -----------------------------------------------------------------------------

def replica_inputs(values, transfers):
    """The replicas' noise parameters from ta.sp's .noise and the clocked transfers.

    values holds the densities that ta.sp prints (V^2/Hz): each replica
    referred to its series source (noise) and at its node (node), VPRE at
    7.78 MHz, VPRE's node summed over k 6.78 MHz -/+ 1 MHz to 1 GHz, and
    the node noise of VCM - VPRE, of VCM - jVPRE and of VPRE - jVPRE.
    VPRE's aliases are weighed by its node's own roll-off, which the
    clocked runs of the betsinc records (section 18) found wider than the
    precharge's at every corner; that clocked check is not part of the
    bench. Returns the BlockParameters fields and the node's ratio.
    """
    missing = [name for name in REPLICA_VALUES if name not in values]
    if missing:
        raise MeasurementError(f"no value for {', '.join(missing)}")
    bad = [name for name in REPLICA_VALUES if not (math.isfinite(values[name])
                                                   and values[name] > 0)]
    if bad:
        raise MeasurementError(f"{', '.join(bad)} not a positive density")
    missing = [name for name in REPLICA_RUNS if name not in transfers]
    if missing or not all(abs(transfers[name]) > 0 for name in REPLICA_RUNS):
        raise MeasurementError(f"replica transfers lack {', '.join(missing) or 'a response'}")

    vcm, vpre = values["vcm_node_v2"], values["vpre_node_v2"]
    if abs(values["quadrature_check_v2"] / (2 * vpre) - 1) > QUADRATURE_TOL:
        raise MeasurementError("the 90 degree copy of VPRE does not hold its size")
    cross = complex(vcm + vpre - values["replica_difference_v2"],
                    vcm + vpre - values["replica_quadrature_v2"]) / 2
    correlation = cross / math.sqrt(vcm * vpre)

    fold = (vpre + values["vpre_fold_low_v2"] + values["vpre_fold_high_v2"]) / vpre
    node_ratio = math.sqrt(values["vpre_alias_node_v2"] / values["vpre_alias_noise_v2"]
                           / (vpre / values["vpre_noise_v2"]))
    fields = {
        "vcm_transfer": complex(transfers["vcm"]),
        "vpre_transfer": complex(transfers["vpre"]),
        "vcm_noise": values["vcm_noise_v2"],
        "vpre_noise": values["vpre_noise_v2"],
        "vpre_fold": fold,
        "replica_correlation": correlation,
    }
    return fields, {"node_ratio": node_ratio}


# -----------------------------------------------------------------------------
# block parameters at the corner
# -----------------------------------------------------------------------------

def measure(folder, header, netlist, vdd, temperature, step=STEP, replicas=True):
    """Block parameters, and the other figures they came from.

    Without replicas the three replica runs are left out, for figures of
    gain and bandwidth alone; the parameters then carry no replica noise and
    the noise figure cannot be taken from them.
    """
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
    run_decks([(static_folder, "static.sp")])
    static = read_log(static_folder, STATIC_VALUES)
    caps = capacitance.measure(folder / "capacitance", header, netlist, vdd).at(
        np.full((2, 8), 4))

    # clocked history node, with Cs where ta holds one, and the clocked front
    # end's IF current into a held CH
    runs = {}
    for name, changes in CLOCKED_RUNS.items():
        if not replicas and name in REPLICA_RUNS:
            continue
        values = {**CLOCKED_PARAMS, **changes}
        runs[name] = write_folder(folder / f"clocked_{name}", "clocked.sp", header, netlist,
                                  vdd, [f".param {key}={value!r}" for key, value in values.items()],
                                  step)
    front_folder = write_folder(folder / "front", "front.sp", header, netlist, vdd,
                                [f".param vcharge={ta['vpre_v']:.6f}"])
    run_decks([*[(path, "clocked.sp") for path in runs.values()], (front_folder, "front.sp")])
    fit = clocked(runs)
    front = read_log(front_folder, FRONT_VALUES)

    cr = float(caps[0].mean())
    ch, h = history(fit.alpha, fit.beta, cr)
    if replicas:
        replica, ratios = replica_inputs(ta, fit.transfers)
    else:
        replica = {name: None for name in REPLICA_FIELDS}
        ratios = {}

    # ta's side of IOUT, seen from CH through the closed switch
    side_if = side_admittance(admittance(ta, "ych_if"), admittance(ta, "iout_if"))
    ron_sample, side_rf = switch_side(admittance(ta, "ych_rf"), admittance(ta, "iout_rf"))
    if not (side_if.real > 0 and side_rf.real > 0):
        raise MeasurementError(f"ta's side of IOUT reads {side_if:.3e} S at the IF and "
                               f"{side_rf:.3e} S at the RF")
    params = BlockParameters(
        gm_rf=ta["gm_rf_s"],
        divider=ta["divider_rf"],
        commutation=commutation_share(front["front_if_a"], front["front_pin_v"],
                                      ta["divider_rf"], ta["gm_rf_s"]),
        ro=1 / side_if.real,
        ro_rf=1 / side_rf.real,
        c_iout=side_rf.imag / (2 * math.pi * RF_HZ),
        ron_sample=ron_sample,
        ron_rot=switch_resistance(admittance(static, "ch_rot"), admittance(static, "ch_open")),
        ron_rd=switch_resistance(admittance(static, "cb_rd"), admittance(static, "cb_open"),
                                 SLOTS),
        ron_pre=switch_resistance(admittance(static, "pre_pre"),
                                  admittance(static, "pre_open"), SLOTS),
        caps=caps,
        cb=static["cb_open_1meg_im"] / (2 * math.pi * CAPACITANCE_HZ),
        ch=ch,
        h=h,
        follower=ta["sf_gain"],
        transfer=0.0,
        rn_rf=noise_resistance(ta["noise_rf_v2"], temperature),
        rn_if=noise_resistance(ta["noise_if_v2"], temperature),
        temperature=temperature,
        **replica,
    )

    # T, the IF current at a held CH against the RF current that the same pin
    # voltage sends there, both referred to the pin as Rn is. The RF side
    # carries the commutation share. The IF side is taken with the LO held
    # high, so its own return through VCM is left out.
    rf_current = charge_per_volt(params) * math.pi / LO_PERIOD
    params = replace(params, transfer=(ta["pin_if_s"] / rf_current) ** 2)

    extra = {
        "vpre_v": ta["vpre_v"],
        "gm_if_ms": 1e3 * ta["gm_if_s"],
        "series_transfer": (ta["gm_if_s"] / ta["gm_rf_s"]) ** 2,
        "ch_static_pf": 1e12 * static["ch_open_1meg_im"] / (2 * math.pi * CAPACITANCE_HZ),
        "h_ro": leakage(params.ro, ch + cr),
        "history_misfit": fit.misfit,
        "transfer_misfit": max(fit.transfer_misfits.values(), default=None),
        **ratios,
        "vcm_lo_node": ta["vcm_lo_node_v2"],
        "timepoints": {**fit.timepoints, "front": int(front["timepoints"])},
        "front_if_ms": 1e3 * front["front_if_a"] / front["front_pin_v"],
        "ta_ports": " ".join(ta_ports(Path(netlist).read_text())),
        "ta_line": ta_instance((ROOT / "cells" / "betsinc.spice").read_text(),
                               Path(netlist).read_text())[0].strip(),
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
        ("ta ports in the netlist", extra["ta_ports"], ""),
        ("gm, gate to held CH at 434.92 MHz", f"{p.gm_rf * 1e3:.3f}", "mS"),
        ("gm, gate to held CH at 1 MHz", f"{extra['gm_if_ms']:.3f}", "mS"),
        ("input divider at 434.92 MHz, Cc against ta", f"{p.divider:.4f}", ""),
        ("IF current into held CH per pin volt, LO running", f"{extra['front_if_ms']:.4f}", "mS"),
        ("commutation share, that over divider gm / pi", f"{p.commutation:.4f}", ""),
        ("Ro, ta seen from CH at 1 MHz", f"{p.ro * 1e-3:.3f}", "kohm"),
        ("Ro, ta seen from CH at 434.92 MHz", f"{p.ro_rf * 1e-3:.3f}", "kohm"),
        ("IOUT capacitance at 434.92 MHz", f"{p.c_iout * 1e15:.1f}", "fF"),
        ("sampling switch", f"{p.ron_sample:.1f}", "ohm"),
        ("ROT switch", f"{p.ron_rot:.1f}", "ohm"),
        ("RD switch", f"{p.ron_rd:.1f}", "ohm"),
        ("PRE switch", f"{p.ron_pre:.1f}", "ohm"),
        *[(f"Cr, bank {bank} capacitor {index}", f"{caps[row, index] * 1e15:.2f}", "fF")
          for row, bank in enumerate("AB") for index in range(SLOTS)],
        ("Cb", f"{p.cb * 1e12:.4f}", "pF"),
        ("Ch, static", f"{extra['ch_static_pf']:.4f}", "pF"),
        ("Ch, effective with LO running", f"{p.ch * 1e12:.4f}", "pF"),
        ("h, clocked", f"{p.h:.5f}", ""),
        ("h from Ro at 1 MHz alone", f"{extra['h_ro']:.5f}", ""),
        ("follower gain", f"{p.follower:.4f}", ""),
        ("gm(1 MHz)^2 / gm(434.92 MHz)^2, x^2/(1 + x^2) with Cs", f"{extra['series_transfer']:.4f}", ""),
        ("T, pin to held CH, 1 MHz over 434.92 MHz power", f"{p.transfer:.4f}", ""),
        ("Rn at 433.92 MHz", f"{p.rn_rf:.1f}", "ohm"),
        ("Rn at 1 MHz", f"{p.rn_if:.1f}", "ohm"),
        ("precharge level", f"{extra['vpre_v']:.4f}", "V"),
        ("CH per pin volt, LO + 1 MHz", f"{abs(history_gain(REPLICA_HZ, p)):.3f}", ""),
        ("CH per volt in series with VCM, 1 MHz", f"{abs(p.vcm_transfer):.4f}", ""),
        ("  its phase", f"{math.degrees(cmath.phase(p.vcm_transfer)):.1f}", "deg"),
        ("CH per volt in series with VPRE, 1 MHz", f"{abs(p.vpre_transfer):.4f}", ""),
        ("  its phase", f"{math.degrees(cmath.phase(p.vpre_transfer)):.1f}", "deg"),
        ("VPRE at 7.78 MHz over 1 MHz, node", f"{extra['node_ratio']:.4f}", ""),
        ("VCM replica noise at 1 MHz", f"{math.sqrt(p.vcm_noise) * 1e9:.3f}", "nV/rtHz"),
        ("VPRE replica noise at 1 MHz", f"{math.sqrt(p.vpre_noise) * 1e9:.3f}", "nV/rtHz"),
        ("VPRE folded over its 1 MHz, aliases to 1 GHz", f"{p.vpre_fold:.3f}", ""),
        ("VCM against VPRE at 1 MHz, correlation", f"{abs(p.replica_correlation):.4f}", ""),
        ("  its phase", f"{math.degrees(cmath.phase(p.replica_correlation)):.1f}", "deg"),
        ("replica terms, VCM and VPRE at 1 MHz fully correlated",
         f"{extra['replicas_correlated']:.4f}", ""),
        ("VCM node noise at 433.92 MHz, not counted",
         f"{math.sqrt(extra['vcm_lo_node']) * 1e9:.3f}", "nV/rtHz"),
        ("replica fits, largest misfit", f"{extra['transfer_misfit']:.4f}", ""),
    ]
    width = max(len(name) for name, _, _ in rows)
    lines = [f"{'parameter':<{width}}  {'value':>10}  unit"]
    lines += [f"{name:<{width}}  {value:>10}  {unit}" for name, value, unit in rows]
    return "\n".join(lines)


def figures(p, extra):
    """The model's figures, in the order they are printed."""
    vcm, vpre, cross = replica_noise(p)
    return {
        "gain_model_db": gain_db(IF_HZ, p),
        "bw_mhz": bandwidth(p) * 1e-6,
        "nf_est_db": noise_figure_db(IF_HZ, p),
        "nf_rf_bands": folded_noise(p.rn_rf, p.rn_if, 0.0),
        "nf_baseband": folded_noise(p.rn_rf, p.rn_if, p.transfer)
                       - folded_noise(p.rn_rf, p.rn_if, 0.0),
        "nf_ktc": float(ktc_noise(IF_HZ, p)),
        "nf_vcm": vcm,
        "nf_vpre": vpre,
        "nf_replica_cross": cross,
        "sampling_share": sampling_share(p),
        "commutation_share": p.commutation,
        "rotation_settled": rotation_settling(p),
        "readout_settled": readout_settling(p),
        "history_misfit": extra["history_misfit"],
    }


def print_all(p, extra):
    vcm, vpre, _ = replica_noise(p)
    extra = {**extra, "replicas_correlated": vcm + vpre + 2 * math.sqrt(vcm * vpre / p.vpre_fold)}
    print("block parameters at this corner, schematic blocks and the netlist's bank")
    print(f"ta as the macro connects it: {extra['ta_line']}")
    print(parameter_table(p, extra))
    print("nf_est_db is an estimate: .noise of ta folded over the RF bands (signal, image, "
          "odd LO harmonics) and the baseband with T, plus the model's sampled kT/C noise, "
          "plus the replicas' own .noise, VCM's at 1 MHz through its clocked transfer to CH "
          "and VPRE's through the precharge with its aliases to 1 GHz, and their measured "
          "cross spectrum, as noise factors nf_rf_bands, nf_baseband, nf_ktc, nf_vcm, "
          "nf_vpre and nf_replica_cross")
    for name, count in extra["timepoints"].items():
        print(f"timepoints_{name} = {count}")
    for name, value in figures(p, extra).items():
        print(f"{name} = {value:.4f}")


def step_pair(folder, header, netlist, vdd, temperature, steps):
    """The model's figures with the clocked runs at each forced step."""
    rows = []
    for step in steps:
        params, extra = measure(Path(folder) / step, header, netlist, vdd, temperature,
                                step=step)
        rows.append((step, params, figures(params, extra)))
        print(f"step {step}: Ch {params.ch * 1e12:.4f} pF, h {params.h:.5f}, "
              f"gain_model_db {rows[-1][2]['gain_model_db']:.4f}, "
              f"bw_mhz {rows[-1][2]['bw_mhz']:.4f}, "
              f"timepoints {' '.join(map(str, extra['timepoints'].values()))}")
    gains = [row[2]["gain_model_db"] for row in rows]
    print(f"gain_step_spread_db = {max(gains) - min(gains):.4f}")


def write_response(path, p):
    """The model's IF response at this corner, for the datasheet's curve."""
    offsets = np.geomspace(50e3, 20e6, 120)
    lines = ["offset_hz,gain_db"] + [f"{offset:.6g},{gain_db(offset, p):.5f}" for offset in offsets]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    if len(sys.argv) == 1:
        folder, header, netlist, vdd, temperature = environment()
        params, extra = measure(folder, header, netlist, vdd, temperature)
        print_all(params, extra)
        write_response(folder / "response.csv", params)
        return
    parser = argparse.ArgumentParser(description="Model parameters at two forced steps.")
    parser.add_argument("--dir", required=True, type=Path)
    parser.add_argument("--header", required=True, type=Path)
    parser.add_argument("--netlist", required=True, type=Path)
    parser.add_argument("--vdd", required=True, type=float)
    parser.add_argument("--temp", required=True, type=float, help="C")
    parser.add_argument("--steps", nargs=2, default=[STEP, "5p"])
    args = parser.parse_args()
    step_pair(args.dir, args.header.resolve(), args.netlist.resolve(), args.vdd,
              args.temp + 273.15, args.steps)


if __name__ == "__main__":
    bench_time.print_at_exit()
    try:
        main()
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
