# -----------------------------------------------------------------------------
# bankcap.py           The bank alone: effective capacitances and trim
# -----------------------------------------------------------------------------

import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from betsinc import MeasurementError, bench_time
from betsinc.capacitance import REPEAT_SPREAD, parse_log, typical_header
from betsinc.model import (CODE_UNTRIMMED, FRAME_RATE, NOTCH_ORDERS, SLOT, SLOTS,
                           TRIM_BITS, moving_average)
from betsinc.record import SPICEINIT, environment, print_figures
from betsinc.trim import CHUNK, CODES, FLOOR_DB, NOTCH_WEIGHTS

PROBES    = list(range(-1, SLOTS))      # -1 is every ROT open
STATES    = TRIM_BITS + 1               # all units open, then bit 0, 1, 2 closed
VCHARGE   = 0.72                        # V, CH, CB and VPRE held at the charge level
UNTRIMMED = (CODE_UNTRIMMED,) * SLOTS


@dataclass(frozen=True)
class BankCapacitances:
    base: np.ndarray                    # F, eight capacitors, every unit open
    units: np.ndarray                   # F, [bit, capacitor] added by one bit

    def at(self, codes):
        codes = np.asarray(codes, dtype=int)
        if codes.shape != (SLOTS,) or (codes < 0).any() or (codes > 7).any():
            raise MeasurementError(f"codes {codes.tolist()} are not {SLOTS} codes 0 to 7")
        total = self.base.copy()
        for bit in range(TRIM_BITS):
            total += ((codes >> bit) & 1) * self.units[bit]
        return total

    def at_one(self, index, codes):
        """Capacitor index at each of codes."""
        codes = np.asarray(codes, dtype=int)
        return self.base[index] + sum(((codes >> bit) & 1) * self.units[bit, index]
                                      for bit in range(TRIM_BITS))


# -----------------------------------------------------------------------------
# deck
# -----------------------------------------------------------------------------

def deck(header, netlist, vdd):
    trims = [f"vt{pin} t{pin} 0 {{trim_state == {pin % 3 + 1} ? vdd : 0}}"
             for pin in range(3 * SLOTS)]
    rots = [f"vrot{index} rot{index} 0 {{probe == {index} ? vdd : 0}}"
            for index in range(SLOTS)]
    rot_pins = " ".join(f"rot{index}" for index in range(SLOTS))
    trim_pins = " ".join(f"t{pin}" for pin in range(3 * SLOTS))
    loop = " ".join(str(probe) for probe in PROBES)
    return f"""bank alone, effective capacitances by .ac
.include {header}
.include {netlist}
.param vdd={vdd}
.param probe=-1
.param trim_state=0
xdut ch cb vpre {rot_pins} rd pre
+ {trim_pins} 0 bank
vprobe ch 0 dc {VCHARGE} ac 1
vcb cb 0 {VCHARGE}
vvpre vpre 0 {VCHARGE}
vrd rd 0 0
vpre pre 0 0
{chr(10).join(rots)}
{chr(10).join(trims)}
.control
foreach state {' '.join(str(state) for state in range(STATES))}
  alterparam trim_state = $state
  foreach capacitor {loop}
    alterparam probe = $capacitor
    reset
    ac lin 1 1meg 1meg
    let capacitance = -imag(i(vprobe))/(2*pi*1e6)
    echo "probe $state $capacitor"
    print capacitance
    destroy all
  end
end
alterparam trim_state = 0
alterparam probe = 0
reset
ac lin 1 1meg 1meg
let capacitance = -imag(i(vprobe))/(2*pi*1e6)
echo "probe again 0 0"
print capacitance
.endc
.end
"""


def capacitances_of(values, repeat):
    """Each capacitor's share of the admittance at CH, and its trim bits."""
    missing = [(state, probe) for state in range(STATES) for probe in PROBES
               if (state, probe) not in values]
    if missing:
        raise MeasurementError(f"{len(missing)} probes missing, first {missing[0]}")
    extra = sorted(set(values) - {(state, probe) for state in range(STATES)
                                  for probe in PROBES})
    if extra:
        raise MeasurementError(f"unexpected probe {extra[0]}")
    if repeat is None:
        raise MeasurementError("the repeated probe is missing")
    if abs(repeat - values[(0, 0)]) > REPEAT_SPREAD:
        raise MeasurementError(f"repeated probe reads {repeat:.6e} F against "
                               f"{values[(0, 0)]:.6e} F, so the mismatch draw moved")
    seen = np.array([[values[(state, probe)] - values[(state, -1)]
                      for probe in range(SLOTS)] for state in range(STATES)])
    if not np.isfinite(seen).all() or (seen[0] <= 0).any():
        raise MeasurementError("a capacitor reads no positive capacitance")
    units = seen[1:] - seen[0]
    if (units <= 0).any():
        raise MeasurementError("a trim bit adds no capacitance")
    return BankCapacitances(base=seen[0], units=units)


def measure(folder, header, netlist, vdd):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bankcap.sp").write_text(deck(Path(header).resolve(),
                                            Path(netlist).resolve(), vdd))
    (folder / ".spiceinit").write_text(SPICEINIT)
    # ngspice's notes on stderr split printed values when both share a file
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as err:
        status = subprocess.run(["ngspice", "-b", "bankcap.sp"], cwd=folder,
                                stdout=log, stderr=err,
                                stdin=subprocess.DEVNULL).returncode
    if status != 0:
        raise MeasurementError(f"bankcap run in {folder} exited with {status}")
    return capacitances_of(*parse_log((folder / "run.log").read_text(errors="replace")))


# -----------------------------------------------------------------------------
# residue and codes
# -----------------------------------------------------------------------------

def residue_db(capacitances):
    """First-notch response of the eight-tap moving average relative to DC."""
    capacitances = np.asarray(capacitances, dtype=float)
    if capacitances.shape != (SLOTS,) or not (np.isfinite(capacitances).all()
                                              and (capacitances > 0).all()):
        raise MeasurementError(f"{capacitances.shape} capacitances, eight positive needed")
    errors = capacitances / capacitances.mean() - 1
    notch = moving_average(FRAME_RATE, errors)
    dc = moving_average(0.0, errors)
    return float(20 * np.log10(abs(notch) / abs(dc)))


def choose_codes(measured):
    """Codes minimising the bank's own notch residues, weighted as trim.py does.

    The macro's trim() nulls each slot's difference between the two banks,
    and against an ideal partner bank it chose codes that made the bank's
    own residue worse, so the bank is trimmed on its own moving average. All
    8^8 code sets are searched as two halves of 4096.
    """
    table = np.array(np.meshgrid(*[np.arange(CODES)] * 4, indexing="ij")).reshape(4, -1).T
    turns = np.exp(2j * np.pi * np.outer(NOTCH_ORDERS, np.arange(SLOTS)) * FRAME_RATE * SLOT)
    turns = turns * NOTCH_WEIGHTS[:, None]
    halves = []
    for first in (0, 4):
        values = np.stack([measured.at_one(first + index, table[:, index])
                           for index in range(4)], axis=1)
        halves.append((values @ turns[:, first:first + 4].T, values.sum(axis=1),
                       ((table - CODE_UNTRIMMED) ** 2).sum(axis=1)))
    (left, left_sum, left_steps), (right, right_sum, right_steps) = halves
    weight = 10 ** (FLOOR_DB / 10)
    best_cost, best = np.inf, None
    rows_at_once = CHUNK // 4
    for begin in range(0, len(table), rows_at_once):
        rows = slice(begin, begin + rows_at_once)
        power = (np.abs(left[rows, None, :] + right[None, :, :]) ** 2).sum(axis=2)
        cost = (power / (left_sum[rows, None] + right_sum[None]) ** 2
                + weight * (left_steps[rows, None] + right_steps[None]))
        index = np.unravel_index(np.argmin(cost), cost.shape)
        if cost[index] < best_cost:
            best_cost = float(cost[index])
            best = np.concatenate([table[begin + index[0]], table[index[1]]])
    return best


def main():
    folder, header, netlist, vdd, _ = environment()
    folder.mkdir(parents=True, exist_ok=True)
    typical = folder / "typical.spice"
    typical.write_text(typical_header(header.read_text()))
    chosen_at = measure(folder / "typical", typical, netlist, 1.8)
    codes = choose_codes(chosen_at)
    own = measure(folder / "own", header, netlist, vdd)

    untrimmed = own.at(UNTRIMMED)
    trimmed = own.at(codes)
    for index in range(SLOTS):
        print(f"capacitor {index}: {untrimmed[index] * 1e15:9.3f} fF at code 4, "
              f"{trimmed[index] * 1e15:9.3f} fF at code {codes[index]}, "
              f"bits {' '.join(f'{unit * 1e15:.3f}' for unit in own.units[:, index])} fF")
    figures = {f"code_{index}": int(codes[index]) for index in range(SLOTS)}
    figures.update({
        "cap_mean_ff": float(untrimmed.mean() * 1e15),
        "cap_spread_ppm": float(1e6 * (untrimmed.max() - untrimmed.min()) / untrimmed.mean()),
        "residue_untrimmed_db": residue_db(untrimmed),
        "residue_typical_untrimmed_db": residue_db(chosen_at.at(UNTRIMMED)),
        "residue_typical_db": residue_db(chosen_at.at(codes)),
        "residue_trimmed_db": residue_db(trimmed),
    })
    print_figures(figures)


if __name__ == "__main__":
    bench_time.print_at_exit()
    try:
        main()
    except MeasurementError as error:
        print(f"bankcap: {error}", file=sys.stderr)
        sys.exit(1)
