# -----------------------------------------------------------------------------
# capacitance.py       Rotating capacitors measured by .ac
# -----------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from betsinc import MeasurementError
from betsinc.record import ROOT, SPICEINIT

PROBES        = list(range(-1, 16))  # -1 is every ROT open
STATES        = 4                    # all units open, then bit 0, 1, 2 closed
LABEL         = re.compile(r"^probe (again )?(-?\d+) (-?\d+)\s*$")
VALUE         = re.compile(r"^capacitance\s*=\s*(\S+)\s*$")
REPEAT_SPREAD = 1e-18                # F, the repeated probe against the first


@dataclass(frozen=True)
class Capacitances:
    base: np.ndarray                 # F, [bank, capacitor] with every unit open
    units: np.ndarray                # F, [bank, bit, capacitor] added by one bit

    def at(self, codes):
        """Effective capacitances [bank, capacitor] at codes [bank, capacitor]."""
        codes = np.asarray(codes, dtype=int)
        if codes.shape != (2, 8) or (codes < 0).any() or (codes > 7).any():
            raise MeasurementError(f"codes {codes.tolist()} are not 2 x 8 codes 0 to 7")
        total = self.base.copy()
        for bit in range(3):
            total += ((codes >> bit) & 1) * self.units[:, bit, :]
        return total


def trim_sources():
    """The 48 trim pins, each closed when trim_state names its bit."""
    lines = [f"vtrim{pin} trim{pin} 0 {{trim_state == {pin % 3 + 1} ? vdd : 0}}"
             for pin in range(48)]
    pins = [f"trim{pin}" for pin in range(48)]
    lines.append("xdut rfin lo clk8 rstn")
    for start in range(0, 48, 12):
        lines.append("+ " + " ".join(pins[start:start + 12]))
    lines.append("+ out vdda vddd 0 betsinc")
    return "\n".join(lines) + "\n"


def write_deck(folder, header, netlist, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    setup = [
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'betsinc.spice'}",
        f".param vdd={vdd}",
    ]
    (folder / "setup.spice").write_text("\n".join(setup) + "\n")
    (folder / "trim.spice").write_text(trim_sources())
    (folder / "capacitance.sp").write_text(
        (ROOT / "benches" / "capacitance.sp").read_text())
    (folder / ".spiceinit").write_text(SPICEINIT)


def parse_log(text):
    """Probe values {(state, probe): F} and the repeated first probe."""
    values, repeat = {}, None
    label = None
    for line in text.splitlines():
        match = LABEL.match(line.strip())
        if match:
            label = (match.group(1) is not None, int(match.group(2)), int(match.group(3)))
            continue
        match = VALUE.match(line.strip())
        if match and label is not None:
            try:
                value = float(match.group(1))
            except ValueError:
                raise MeasurementError(f"garbled capacitance line {line.strip()!r}") from None
            again, state, probe = label
            if again:
                repeat = value
            elif (state, probe) in values:
                raise MeasurementError(f"probe {state} {probe} printed twice")
            else:
                values[(state, probe)] = value
            label = None
    return values, repeat


def capacitances_of(values, repeat):
    """Each capacitor's share of the admittance at CH, and its trim bits."""
    missing = [(state, probe) for state in range(STATES) for probe in PROBES
               if (state, probe) not in values]
    if missing:
        raise MeasurementError(f"{len(missing)} probes missing, first {missing[0]}")
    if repeat is None:
        raise MeasurementError("the repeated probe is missing")
    if abs(repeat - values[(0, 0)]) > REPEAT_SPREAD:
        raise MeasurementError(f"repeated probe reads {repeat:.6e} F against "
                               f"{values[(0, 0)]:.6e} F, so the mismatch draw moved")
    seen = np.empty((STATES, 16))
    for state in range(STATES):
        for probe in range(16):
            seen[state, probe] = values[(state, probe)] - values[(state, -1)]
    if not np.isfinite(seen).all() or (seen[0] <= 0).any():
        raise MeasurementError("a capacitor reads no positive capacitance")
    base = seen[0].reshape(2, 8)
    units = np.stack([(seen[bit + 1] - seen[0]).reshape(2, 8) for bit in range(3)], axis=1)
    if (units <= 0).any():
        raise MeasurementError("a trim bit adds no capacitance")
    return Capacitances(base=base, units=units)


def measure(folder, header, netlist, vdd):
    """Capacitances of both banks at the corner that header gives."""
    folder = Path(folder)
    write_deck(folder, header, netlist, vdd)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "capacitance.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    if status != 0:
        raise MeasurementError(f"capacitance run exited with {status}")
    return capacitances_of(*parse_log((folder / "run.log").read_text(errors="replace")))


# -----------------------------------------------------------------------------
# typical header with the same draw
# -----------------------------------------------------------------------------

TYPICAL = [
    (r"parameters_fet_\w+\.spice", "parameters_fet_tt.spice"),
    (r"parameters_res_\w+\.spice", "parameters_res_nom.spice"),
    (r"parameters_cap_\w+\.spice", "parameters_cap_nom.spice"),
    (r"corners/\w+\.spice", "corners/tt.spice"),
    (r"corners/\w+/specialized_cells\.spice", "corners/tt/specialized_cells.spice"),
    (r"rescap/res_\w+?__cap_\w+?(__lin)?\.spice", r"rescap/res_typical__cap_typical\1.spice"),
    (r"^\.temp .*$", ".temp 27"),
    (r"^\.param vdd=.*$", ".param vdd=1.8"),
]
TYPICAL_COUNTS = [1, 1, 1, 1, 1, 2, 1, 1]


def typical_header(text):
    """The typical corner of a signoff header, keeping its seed and switches.

    Codes are chosen at typical with the draw of the sample being scored, so
    only the process, resistor, capacitor, temperature and supply lines move.
    """
    for (pattern, replacement), expected in zip(TYPICAL, TYPICAL_COUNTS):
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count != expected:
            raise MeasurementError(f"header has {count} lines matching {pattern!r}, "
                                   f"expected {expected}")
    return text


# -----------------------------------------------------------------------------
# draw at two corners, side by side
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(
        description="Each capacitor's deviation from its bank's mean at code 4, "
                    "at the header's corner and at typical with the same seed.")
    parser.add_argument("--dir", type=Path, required=True)
    parser.add_argument("--header", type=Path, required=True)
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    options = parser.parse_args()

    options.dir.mkdir(parents=True, exist_ok=True)
    typical = options.dir / "typical.spice"
    typical.write_text(typical_header(options.header.read_text()))
    codes = np.full((2, 8), 4)
    own = measure(options.dir / "own", options.header.resolve(), options.netlist.resolve(),
                  options.vdd).at(codes)
    base = measure(options.dir / "typical", typical.resolve(), options.netlist.resolve(),
                   1.8).at(codes)
    print(f"{'capacitor':<10} {'own (fF)':>10} {'typical (fF)':>13} "
          f"{'own (ppm)':>10} {'typical (ppm)':>14}")
    for bank in range(2):
        own_ppm = 1e6 * (own[bank] / own[bank].mean() - 1)
        base_ppm = 1e6 * (base[bank] / base[bank].mean() - 1)
        for index in range(8):
            print(f"{'AB'[bank]}{index:<9} {own[bank, index] * 1e15:>10.3f} "
                  f"{base[bank, index] * 1e15:>13.3f} {own_ppm[index]:>10.1f} "
                  f"{base_ppm[index]:>14.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"capacitance: {error}", file=sys.stderr)
        sys.exit(1)
