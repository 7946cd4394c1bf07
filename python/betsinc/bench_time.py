# -----------------------------------------------------------------------------
# bench_time.py        Wall time and core-minutes of each bench job
# -----------------------------------------------------------------------------

import argparse
import atexit
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

# ---------------------------------------------------------------- lines ------
# A deck's last .control line starts this file as a script, so it imports
# nothing from the package.
TIME_LINE = re.compile(r"(ngspice|command) time: cpu (\S+) s, wall (\S+) s")
COMMAND_LOGS = ("run.log", "command.log")
WAIT_FLOOR   = 60.0                  # s of wall time below which no wait is marked


def time_line(kind, cpu, wall):
    return f"{kind} time: cpu {cpu:.2f} s, wall {wall:.2f} s"


# -----------------------------------------------------------------------------
# the figures, from the processes themselves
# -----------------------------------------------------------------------------

def process_stat(pid):
    """(name, parent, cpu s with waited children, wall s) of a live process."""
    text = Path(f"/proc/{pid}/stat").read_text()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    ticks = os.sysconf("SC_CLK_TCK")
    cpu = sum(int(value) for value in fields[11:15]) / ticks
    started = int(fields[19]) / ticks
    uptime = float(Path("/proc/uptime").read_text().split()[0])
    return name, int(fields[1]), cpu, uptime - started


def ngspice_line():
    """The time line of the ngspice session that runs this script from its deck.

    ngspice runs its shell command through sh, so the session is the
    nearest ancestor named ngspice.
    """
    pid = os.getppid()
    while pid > 1:
        name, parent, cpu, wall = process_stat(pid)
        if name == "ngspice":
            return time_line("ngspice", cpu, wall)
        pid = parent
    raise RuntimeError("no ngspice session above this process")


def own_cpu():
    """CPU s of this process and every child it waited for."""
    return sum(value for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for value in resource.getrusage(who)[:2])


def print_at_exit():
    """Print the command's time line when it ends, failed or not.

    signoff keeps the command's output as its log, where the collection
    finds the line. A job stopped by its time-out prints none.
    """
    wall = process_stat(os.getpid())[3]
    started = time.monotonic() - wall
    atexit.register(lambda: print(time_line("command", own_cpu(),
                                            time.monotonic() - started), flush=True))


def run(command):
    """Run command, print its time line and return its exit status.

    The child's own rusage holds every process under it that was waited for.
    """
    started = time.monotonic()
    process = subprocess.Popen(command)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    print(time_line("command", usage.ru_utime + usage.ru_stime, time.monotonic() - started),
          flush=True)
    return process.returncode if process.returncode >= 0 else 128 - process.returncode


# -----------------------------------------------------------------------------
# collection from a sign-off run's folders
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    name: str
    cpu: float | None
    wall: float | None
    problem: str = ""


def read_log(path):
    """(cpu s, wall s) from the single time line of a bench job's log."""
    if not path.is_file():
        raise ValueError(f"no {path.name}")
    found = TIME_LINE.findall(path.read_text(errors="replace"))
    if len(found) != 1:
        raise ValueError(f"{len(found)} time lines in {path.name}")
    _, cpu, wall = found[0]
    try:
        cpu, wall = float(cpu), float(wall)
    except ValueError:
        raise ValueError(f"unreadable time line in {path.name}") from None
    if not (cpu > 0 and wall > 0):
        raise ValueError(f"time line in {path.name} gives no positive time")
    return cpu, wall


def bench_jobs(root):
    """Every bench job under a sign-off folder, named by its run folder.

    signoff writes NAME.cmd beside each log that it keeps for a job, and
    the bench jobs sit under a spec folder.
    """
    jobs = []
    for command in sorted(Path(root).rglob("*.log.cmd")):
        log = command.with_suffix("")
        if log.name not in COMMAND_LOGS or "spec" not in log.relative_to(root).parts:
            continue
        name = str(log.parent.relative_to(root))
        try:
            jobs.append(Job(name, *read_log(log)))
        except ValueError as error:
            jobs.append(Job(name, None, None, str(error)))
    return jobs


def report(jobs):
    """The table's lines; a job with no figure is printed as missing.

    A job whose wall time is more than twice its core-minutes waited for
    a core, so it is marked. A short job spends most of its wall time
    starting up, so none under a minute is marked.
    """
    width = max([len(job.name) for job in jobs] + [24])
    lines = [f"  {'job':<{width}}  {'wall min':>8}  {'core-min':>8}"]
    for job in jobs:
        if job.cpu is None:
            lines.append(f"  {job.name:<{width}}  missing ({job.problem})")
            continue
        line = f"  {job.name:<{width}}  {job.wall / 60:8.3f}  {job.cpu / 60:8.3f}"
        waited = job.wall > 2 * job.cpu and job.wall > WAIT_FLOOR
        lines.append(line + ("  wall over twice its core-minutes" if waited else ""))
    timed = [job for job in jobs if job.cpu is not None]
    total = sum(job.cpu for job in timed) / 60
    lines.append(f"  {len(timed)} of {len(jobs)} jobs timed, {total:.1f} core-minutes")
    return lines


# -----------------------------------------------------------------------------
# command
# -----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Bench job times.")
    modes = parser.add_subparsers(dest="mode", required=True)
    modes.add_parser("ngspice", help="print the calling ngspice session's time line")
    command = modes.add_parser("run", help="run a command and print its time line")
    command.add_argument("command", nargs=argparse.REMAINDER)
    collect = modes.add_parser("collect", help="every bench job's times under a folder")
    collect.add_argument("root", type=Path)
    options = parser.parse_args(arguments)

    if options.mode == "ngspice":
        print(ngspice_line(), flush=True)
        return 0
    if options.mode == "run":
        words = options.command[1:] if options.command[:1] == ["--"] else options.command
        if not words:
            parser.error("run needs a command")
        return run(words)

    if not options.root.is_dir():
        print(f"bench_time: no folder {options.root}", file=sys.stderr)
        return 1
    jobs = bench_jobs(options.root)
    if not jobs:
        print(f"bench_time: no bench job under {options.root}", file=sys.stderr)
        return 1
    print("\n".join(report(jobs)))
    return 1 if any(job.cpu is None for job in jobs) else 0


if __name__ == "__main__":
    sys.exit(main())
