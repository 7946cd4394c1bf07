# -----------------------------------------------------------------------------
# agree_bench.py       Model against the chain on transistors
# -----------------------------------------------------------------------------

import subprocess
import sys

from betsinc import MeasurementError, bench_time
from betsinc.chain_post import chain_figures
from betsinc.model import bandwidth, gain_db
from betsinc.model_bench import IF_HZ, TIMEPOINTS, environment, measure
from betsinc.record import ROOT, SPICEINIT

LEAF_CELLS = ["ta", "lodrv", "swdrv", "bank", "sf"]


def chain_deck(text, vdd):
    """benches/chain.sp on the bench's header and netlist.

    The deck's own model library and leaf cells give way to setup.spice,
    the levels above them keep their absolute paths, and the supply is set
    after the stimulus file's own. $ROOT becomes the project's root, as
    signoff writes it into its own decks.
    """
    text = text.replace("$ROOT", str(ROOT))
    changes = [(line, "") for line in text.splitlines()
               if line.startswith(".lib ")]
    changes += [(f".include ../cells/{cell}.spice", "") for cell in LEAF_CELLS]
    changes += [
        (".include ../cells/betsinc.spice", f".include {ROOT / 'cells' / 'betsinc.spice'}"),
        (".include ../rtl/sequencer_cosim.spice", ".include cosim.spice"),
        (".include macro_stimulus.spice",
         f".include {ROOT / 'benches' / 'macro_stimulus.spice'}\n.param vdd={vdd}"),
    ]
    if sum(1 for old, _ in changes if old.startswith(".lib ")) != 1:
        raise MeasurementError("chain deck holds no single .lib line")
    lines = text.splitlines()
    for old, new in changes:
        count = lines.count(old)
        if count != 1:
            raise MeasurementError(f"chain deck holds {count} lines {old!r}")
        lines[lines.index(old)] = new
    title, *rest = lines
    return "\n".join([title, ".include setup.spice", *rest]) + "\n"


def run_chain(folder, header, netlist, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "setup.spice").write_text(f".include {header}\n.include {netlist}\n")
    (folder / "chain.sp").write_text(chain_deck((ROOT / "benches" / "chain.sp").read_text(),
                                                vdd))
    cosim = (ROOT / "rtl" / "sequencer_cosim.spice").read_text()
    (folder / "cosim.spice").write_text(cosim.replace("$ROOT", str(ROOT)))
    (folder / ".spiceinit").write_text(SPICEINIT)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if status != 0:
        raise MeasurementError(f"chain run exited with {status}")


def main():
    folder, header, netlist, vdd, temperature = environment()

    # the chain, then the model's block decks
    run_chain(folder / "chain", header, netlist, vdd)
    params, extra = measure(folder / "model", header, netlist, vdd, temperature,
                            replicas=False)

    found = TIMEPOINTS.findall((folder / "chain" / "run.log").read_text(errors="replace"))
    if len(found) != 1:
        raise MeasurementError(f"chain run: {len(found)} timepoints lines in its log")
    _, gain_chain, note = chain_figures(folder / "chain", vdd)
    gain_model = gain_db(IF_HZ, params)
    print(f"chain: {note}")
    print("block parameters at this corner, schematic blocks and the netlist's bank; "
          "the replicas' noise runs are left out, as only the gain is compared")
    for name, count in extra["timepoints"].items():
        print(f"timepoints_{name} = {count}")
    print(f"history_misfit = {extra['history_misfit']:.4f}")
    print(f"bw_mhz = {bandwidth(params) * 1e-6:.4f}")
    print(f"gain_model_db = {gain_model:.4f}")
    print(f"timepoints_chain = {int(float(found[0]))}")
    print(f"gain_chain_db = {gain_chain:.4f}")
    print(f"gain_error_db = {abs(gain_model - gain_chain):.4f}")


if __name__ == "__main__":
    bench_time.print_at_exit()
    try:
        main()
    except MeasurementError as error:
        print(f"agree: {error}", file=sys.stderr)
        sys.exit(1)
