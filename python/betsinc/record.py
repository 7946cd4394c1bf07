# -----------------------------------------------------------------------------
# record.py            Rejection record on transistors, three or four runs
# -----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from betsinc import MeasurementError
from betsinc.rejection import rejection
from betsinc.sampling import B_DEFAULT, Samples, falling_edges, locate_samples
from betsinc.trim import trim_pins, trim_word
from betsinc.waves import read_raw

ROOT = Path(__file__).resolve().parents[2]

# ---------------------------------------------------------------- record -----
# The tone and the reference mix to 1 MHz at CH, about 3 uV a sample at
# ss_cold at 0.5 mV; 0.1 mV removes it (records, section 13).
REFERENCE_V      = 0.1e-3            # LO + 1 MHz at the pin, every run
TONE_V           = 2e-3              # notch tone at the pin, peak, runs 0 to 180
TONE_START       = 0.71403e-6        # s, about 50 ns after FAST falls
# Every bank's samples are flat within -72 dB of A1 from 0.83 us after the
# tone's start at tt, ss_cold and ff_hot (records, section 19), so the window
# opens at 0.95 us. The run ends once the A1 fit has its eight samples.
WINDOW_DELAY     = 0.95e-6           # s, tone start to the first sample counted
RUN_END          = 2.31e-6           # s
A1_SETTLE        = 500e-9            # s after FAST falls, before A1 is fitted
EDGE_TOLERANCE   = 0.1e-12           # s, any ROT or RD edge between runs
TONE_QUIET       = 1e-6              # V, the tone source before its start
# 20 ps moved the figures at ss_cold by 1.6 to 2.0 dB against 14 ps, and
# 7 and 10 ps stop on a timestep too small beside an LO or strobe edge
# (records, sections 15 and 19).
STEP             = "14p"             # forced maximum step of every run (the deck's own)
RELTOL           = 1e-6              # the deck's own reltol
TRUNCATION       = 0.7               # xtrtol times reltol, so loose that no step is cut
SOLVER           = "klu"             # the deck's own; "" leaves ngspice's defaults
RUNS             = {"n": (0.0, 0), "0": (None, 0), "90": (None, 90)}

PHASES  = [f"xdut.rot{bank}{index}" for bank in "ab" for index in range(8)]
PHASES += ["xdut.rda", "xdut.rdb"]
GATES   = [f"{phase}_g" for phase in PHASES]
VECTORS = ["out", "tone", "ref", *PHASES, *GATES, "xdut.fast_g"]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

TIMEPOINTS = re.compile(r"^\s*timepoints\s*=\s*(\S+)\s*$", re.MULTILINE)


@dataclass(frozen=True)
class Run:
    name: str
    folder: Path
    timepoints: int
    waves: object


# -----------------------------------------------------------------------------
# trim word
# -----------------------------------------------------------------------------

def macro_line(codes_a, codes_b):
    pins = ["vddd" if level else "0" for level in trim_pins(trim_word(codes_a, codes_b))]
    lines = ["xdut rfin lo clk8 rstn"]
    for start in range(0, 48, 12):
        lines.append("+ " + " ".join(pins[start:start + 12]))
    lines.append("+ out vdda vddd 0 betsinc")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# run folders and sessions
# -----------------------------------------------------------------------------

def write_run(folder, header, netlist, vdd, codes_a, codes_b, amplitude, phase,
              step=STEP, reltol=RELTOL, reference_v=REFERENCE_V, solver=SOLVER):
    """One run folder: the deck, its corner and cells, and its tone."""
    folder.mkdir(parents=True, exist_ok=True)
    cosim = (ROOT / "rtl" / "sequencer_cosim.spice").read_text()
    (folder / "cosim.spice").write_text(cosim.replace("$ROOT", str(ROOT)))
    setup = [
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'betsinc.spice'}",
        ".include cosim.spice",
        f".param vdd={vdd}",
        f".param tone_amp={amplitude!r}",
        f".param tone_phase={phase}",
    ]
    (folder / "setup.spice").write_text("\n".join(setup) + "\n")
    (folder / "trim.spice").write_text(macro_line(codes_a, codes_b))
    deck = (ROOT / "benches" / "record.sp").read_text()
    # the deck's tone starts where the window and the quiet check count from
    _replace_once(deck, f".param t_tone={TONE_START * 1e6:g}u", "")
    end = f"{RUN_END * 1e6:g}u"
    deck = _replace_once(deck, f"tran {STEP} {end} 0 {STEP}", f"tran {step} {end} 0 {step}")
    deck = _replace_once(deck, f".param vref={REFERENCE_V * 1e3:g}m",
                         f".param vref={reference_v * 1e3:g}m")
    deck = _replace_once(deck, _options(SOLVER, RELTOL), _options(solver, reltol))
    (folder / "record.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)


def _options(solver, reltol):
    words = [solver] if solver else []
    words += [f"xtrtol={TRUNCATION / reltol:g}", f"reltol={_spice(reltol)}"]
    return ".option " + " ".join(words) + " "


def _spice(value):
    """1e-06 as ngspice's decks write it, 1e-6."""
    mantissa, exponent = f"{value:e}".split("e")
    return f"{float(mantissa):g}e{int(exponent)}"


def _replace_once(deck, line, replacement):
    if deck.count(line) != 1:
        raise MeasurementError(f"record deck has no single line {line!r}")
    return deck.replace(line, replacement)


def _inputs(folder):
    names = ("record.sp", "setup.spice", "trim.spice", "cosim.spice", ".spiceinit")
    return [(folder / name).read_text() if (folder / name).is_file() else None
            for name in names]


def run_sessions(folders):
    """Each run in its own ngspice session, one after another, in folders' order.

    Icarus starts once per session, so no run can follow another in one.
    signoff gives the bench job one core, so the sessions never overlap, and
    the first run that fails ends the record.
    """
    for folder in folders:
        with open(folder / "run.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", "record.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL).returncode
        if status != 0:
            raise MeasurementError(f"ngspice failed: {folder.name} exited with {status}")


def read_run(name, folder):
    text = (folder / "run.log").read_text(errors="replace")
    found = TIMEPOINTS.findall(text)
    if len(found) != 1:
        raise MeasurementError(f"run {name}: {len(found)} timepoints lines in its log")
    timepoints = int(float(found[0]))
    waves = read_raw(folder / "record.raw", VECTORS)
    if len(waves.time) != timepoints:
        raise MeasurementError(f"run {name}: {len(waves.time)} points in its data, "
                               f"{timepoints} in its log")
    return Run(name, folder, timepoints, waves)


# -----------------------------------------------------------------------------
# checks across the runs
# -----------------------------------------------------------------------------

def crossings(time, values, level):
    """Rising and falling crossing times of level, in time order."""
    above = values >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (values[index] - level) / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_spread(runs, vdd, signals=PHASES):
    """Largest time between the same ROT or RD edge in any two runs, s.

    The sequencer's outputs show where d_cosim took each CLK8 crossing.
    The buffered gates also move with what their switches carry.
    """
    first, *others = runs
    spread = 0.0
    for gate in signals:
        reference = crossings(first.waves.time, first.waves[gate], vdd / 2)
        if not len(reference):
            raise MeasurementError(f"run {first.name}: {gate} never switches")
        for other in others:
            edges = crossings(other.waves.time, other.waves[gate], vdd / 2)
            if len(edges) != len(reference):
                raise MeasurementError(f"{gate} has {len(reference)} edges in run "
                                       f"{first.name} and {len(edges)} in run {other.name}")
            spread = max(spread, float(np.abs(edges - reference).max()))
    return spread


def tone_before_start(run):
    """Largest magnitude of the notch tone source before its start, V."""
    before = run.waves.time < TONE_START
    if not before.any():
        raise MeasurementError(f"run {run.name} holds no point before the tone")
    return float(np.abs(run.waves["tone"][before] - run.waves["ref"][before]).max())


def samples_of(run, vdd):
    waves = run.waves
    return locate_samples(waves.time, waves["out"], waves["xdut.rda_g"],
                          waves["xdut.rdb_g"], vdd)


def fast_fall(run, vdd):
    falls = falling_edges(run.waves.time, run.waves["xdut.fast_g"], vdd / 2)
    if len(falls) != 1:
        raise MeasurementError(f"run {run.name}: FAST falls {len(falls)} times, expected once")
    return float(falls[0])


# -----------------------------------------------------------------------------
# the record
# -----------------------------------------------------------------------------

def record(folder, header, netlist, vdd, codes_a, codes_b, tone=TONE_V, b=B_DEFAULT,
           step=STEP, reltol=RELTOL, opposite=False, reference_v=REFERENCE_V, solver=SOLVER,
           phase_free=None):
    """Run the sessions and measure; returns the figures to print.

    Without opposite the rejection figure is the pair at 0 and 90 degrees.
    opposite adds a run at 180 degrees, which with run 0 splits the alias
    from what the tone leaves at DC whatever its phase; the rejection
    figure is then the reading at the worst start phase. phase_free, that
    DC per bank from a record of the same circuit with other codes, gives
    the worst start phase from runs n, 0 and 90.
    """
    return measure(folder, header, netlist, vdd, codes_a, codes_b, tone, b, step, reltol,
                   opposite, reference_v=reference_v, solver=solver, phase_free=phase_free)[0]


def measure(folder, header, netlist, vdd, codes_a, codes_b, tone=TONE_V, b=B_DEFAULT,
            step=STEP, reltol=RELTOL, opposite=False, reuse=False,
            reference_v=REFERENCE_V, solver=SOLVER, phase_free=None):
    """The record's figures and its rejection result, samples in the window included.

    reuse keeps a finished run whose folder already holds the same files.
    """
    if opposite and phase_free is not None:
        raise MeasurementError("a record with a run at 180 degrees takes no given phase-free DC")
    plan = dict(RUNS)
    if opposite:
        plan["180"] = (None, 180)
    folders, pending = {}, []
    for name, (amplitude, phase) in plan.items():
        folders[name] = folder / f"run_{name}"
        before = _inputs(folders[name])
        write_run(folders[name], header, netlist, vdd, codes_a, codes_b,
                  tone if amplitude is None else amplitude, phase, step, reltol, reference_v,
                  solver)
        finished = (folders[name] / "record.raw").is_file() and \
            TIMEPOINTS.search((folders[name] / "run.log").read_text(errors="replace")
                              if (folders[name] / "run.log").is_file() else "")
        if not (reuse and finished and before == _inputs(folders[name])):
            pending.append(folders[name])
    run_sessions(pending)
    runs = [read_run(name, path) for name, path in folders.items()]

    # shared grid
    spread = edge_spread(runs, vdd)
    if spread > EDGE_TOLERANCE:
        raise MeasurementError(f"ROT and RD edges differ by {spread * 1e12:.3f} ps "
                               f"between runs, over {EDGE_TOLERANCE * 1e12:.1f} ps")
    gate_shift = edge_spread(runs, vdd, GATES)
    quiet = max(tone_before_start(run) for run in runs)
    if quiet > TONE_QUIET:
        raise MeasurementError(f"notch tone reads {quiet * 1e6:.3f} uV before its start")

    # per-bank residue and A1
    samples = {run.name: samples_of(run, vdd) for run in runs}
    reference = samples["n"]
    released = fast_fall(runs[0], vdd)
    window = (TONE_START + WINDOW_DELAY, RUN_END)
    result = rejection(reference, {0: samples["0"], 90: samples["90"]}, window,
                       (released + A1_SETTLE, RUN_END), b=b)
    scale = tone / reference_v
    figures = {"step_ps": picoseconds(step), "reltol": reltol, "reference_mv": 1e3 * reference_v,
               "a1_mv": 1e3 * result.amplitude * scale,
               "a1_out_mv": 1e3 * result.output_amplitude * scale}
    figures.update({f"timepoints_{run.name}": run.timepoints for run in runs})
    figures.update({
        "edge_spread_ps": spread * 1e12,
        "gate_edge_shift_ps": gate_shift * 1e12,
        "tone_before_uv": quiet * 1e6,
    })
    # Runs 0 and 90 alone give the specification's pair at this record's
    # phase origin. With run 180, or the phase-free DC of another record,
    # the rejection figure is the reading at the tone's worst start phase,
    # which no pair exceeds.
    split = None
    if opposite:
        split = rejection(reference, {phase: samples[str(phase)] for phase in (0, 90, 180)},
                          window, (released + A1_SETTLE, RUN_END), b=b)
    elif phase_free is not None:
        split = rejection(reference, {0: samples["0"], 90: samples["90"]}, window,
                          (released + A1_SETTLE, RUN_END), b=b, phase_free=phase_free)
    # The records' dB figures are against A1, the reference's level; the
    # rows are against the notch tone's, scale times higher.
    to_tone = 20 * math.log10(scale)
    for bank in "AB":
        key = bank.lower()
        residue = result.residue[bank]
        figures[f"residue_{key}_re_uv"] = 1e6 * residue.real
        figures[f"residue_{key}_im_uv"] = 1e6 * residue.imag
        if split is None:
            figures[f"rejection_{key}_db"] = result.db[bank] - to_tone
            continue
        figures[f"rejection_{key}_db"] = split.worst_db[bank] - to_tone
        figures[f"alias_{key}_db"] = split.db[bank] - to_tone
        figures[f"phase_free_dc_{key}_uv"] = 1e6 * split.phase_free[bank]
        for first, banks in split.pair_db.items():
            figures[f"pair_{first}_{key}_db"] = banks[bank] - to_tone

    for bank in "AB":
        figures[f"drift_{bank.lower()}_db"] = drift_db(result.samples[bank][1],
                                                       result.output_amplitude * scale)
    return figures, result, scale


def picoseconds(step):
    match = re.fullmatch(r"([0-9.]+)p", step)
    if not match:
        raise MeasurementError(f"step {step!r} is not written in ps")
    return float(match.group(1))


def drift_db(samples, amplitude):
    """Largest change from one sample of a bank to its next, dB of amplitude."""
    largest = float(np.abs(np.diff(samples)).max())
    return 20 * math.log10(largest / amplitude) if largest > 0 else -math.inf


# -----------------------------------------------------------------------------
# command
# -----------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']!r}") from None
    tone = TONE_V
    if not vdd > 0:
        raise MeasurementError(f"supply {vdd} V is not positive")
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]), vdd, tone)


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        elif name == "reltol":
            print(f"{name} = {value:g}")
        else:
            print(f"{name} = {value:.4f}")


def main():
    parser = argparse.ArgumentParser(
        description="Rejection record. Without options it is the untrimmed bench "
                    "and reads its corner from signoff's environment.")
    parser.add_argument("--dir", type=Path, help="run folder")
    parser.add_argument("--header", type=Path, help="models, corner and seed")
    parser.add_argument("--netlist", type=Path, help="cells")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--tone", type=float, default=TONE_V, help="notch tone at the pin, V")
    parser.add_argument("--step", default=STEP, help="forced maximum step")
    parser.add_argument("--reltol", type=float, default=RELTOL, help="ngspice reltol")
    parser.add_argument("--reference", type=float, default=REFERENCE_V,
                        help="LO + 1 MHz reference at the pin, V")
    parser.add_argument("--codes", help="sixteen codes, bank A first, comma separated")
    parser.add_argument("--opposite", action="store_true",
                        help="add a run at 180 degrees; the rejection figure is then "
                             "the reading at the worst start phase")
    options = parser.parse_args()

    if options.dir is None:
        folder, header, netlist, vdd, tone = environment()
    else:
        if None in (options.header, options.netlist, options.vdd):
            raise MeasurementError("--dir needs --header, --netlist and --vdd")
        folder, header, netlist, vdd, tone = (options.dir, options.header.resolve(),
                                              options.netlist.resolve(), options.vdd,
                                              options.tone)
    codes = [4] * 16
    if options.codes:
        try:
            codes = [int(code) for code in options.codes.split(",")]
        except ValueError:
            raise MeasurementError(f"codes {options.codes!r} are not integers") from None
        if len(codes) != 16:
            raise MeasurementError(f"{len(codes)} codes given, sixteen needed")
    print_figures(record(folder, header, netlist, vdd, codes[:8], codes[8:], tone,
                         step=options.step, reltol=options.reltol, reference_v=options.reference,
                         opposite=options.opposite))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"record: {error}", file=sys.stderr)
        sys.exit(1)
