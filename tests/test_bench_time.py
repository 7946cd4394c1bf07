# -----------------------------------------------------------------------------
# test_bench_time.py   Bench job times from their own processes
# -----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from betsinc import bench_time
from betsinc.bench_time import Job, bench_jobs, read_log, report
from betsinc.record import ROOT

SPIN = "import time\nend = time.process_time() + {0}\nwhile time.process_time() < end: pass\n"


def job_folder(root, path, log, text, command="ngspice -b run.sp"):
    folder = root / path
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text(command + "\n")
    if text is not None:
        (folder / log).write_text(text)
    return folder


# ---------------------------------------------------------------- logs -------

def test_known_line_reads_back():
    line = bench_time.time_line("ngspice", 812.5, 840.0)

    assert line == "ngspice time: cpu 812.50 s, wall 840.00 s"


def test_jobs_and_report_from_a_run_folder(tmp_path):
    chain = "Reference value :  3.1e-06" + bench_time.time_line("ngspice", 840.0, 900.0)
    trim = "rejection_a_db = -55.1\n" + bench_time.time_line("command", 1500.0, 1530.0)
    job_folder(tmp_path, "betsinc/spec/chain/tt", "run.log", chain + "\n")
    job_folder(tmp_path, "betsinc/spec/trim/tt_sample_1", "command.log", trim + "\n")
    job_folder(tmp_path, "betsinc/cells/bank", "extract.log", "no time here\n")

    jobs = bench_jobs(tmp_path)
    lines = report(jobs)

    assert [job.name for job in jobs] == ["betsinc/spec/chain/tt", "betsinc/spec/trim/tt_sample_1"]
    assert (jobs[0].cpu, jobs[0].wall) == (840.0, 900.0)
    assert lines[1].split()[1:] == ["15.000", "14.000"]
    assert lines[2].split()[1:] == ["25.500", "25.000"]
    assert lines[-1].strip() == "2 of 2 jobs timed, 39.0 core-minutes"


@pytest.mark.parametrize("text, problem", [
    (None, "no run.log"),
    ("ngspice -b run.sp stopped\n", "0 time lines"),
    ("ngspice time: cpu 1.00 s, wall 2.00 s\n" * 2, "2 time lines"),
    ("ngspice time: cpu 1.0.0 s, wall 2.00 s\n", "unreadable"),
    ("ngspice time: cpu 0.00 s, wall 2.00 s\n", "no positive time"),
])
def test_missing_or_garbled_log_is_missing(tmp_path, text, problem):
    job_folder(tmp_path, "betsinc/spec/loop/tt", "run.log", text)

    jobs = bench_jobs(tmp_path)
    lines = report(jobs)

    assert jobs[0].cpu is None and problem in jobs[0].problem
    assert "missing" in lines[1] and "0.000" not in lines[1]
    assert lines[-1].strip() == "0 of 1 jobs timed, 0.0 core-minutes"
    assert bench_time.main(["collect", str(tmp_path)]) == 1


def test_read_log_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_log(tmp_path / "run.log")


def test_collect_refuses_a_folder_without_jobs(tmp_path):
    assert bench_time.main(["collect", str(tmp_path / "none")]) == 1
    assert bench_time.main(["collect", str(tmp_path)]) == 1


def test_report_keeps_timed_jobs_in_either_order():
    timed, missing = Job("a", 600.0, 660.0), Job("b", None, None, "no run.log")

    for jobs in ([timed, missing], [missing, timed]):
        assert report(jobs)[-1].strip() == "1 of 2 jobs timed, 10.0 core-minutes"


def test_report_marks_a_job_that_waited_for_its_core():
    lines = report([Job("chain", 840.0, 1681.0), Job("power", 840.0, 1679.0),
                    Job("loop", 0.4, 50.0)])

    assert lines[1].endswith("wall over twice its core-minutes")
    assert lines[2].split()[1:] == ["27.983", "14.000"]
    assert lines[3].split()[1:] == ["0.833", "0.007"]


# ---------------------------------------------------------------- processes --

def test_command_line_counts_its_children(capsys):
    status = bench_time.run([sys.executable, "-c", SPIN.format(0.6)])

    kind, cpu, wall = bench_time.TIME_LINE.findall(capsys.readouterr().out)[0]
    assert status == 0 and kind == "command"
    assert 0.5 <= float(cpu) <= 1.0
    assert float(wall) >= 0.5


def test_command_status_is_passed_on():
    assert bench_time.run([sys.executable, "-c", "raise SystemExit(3)"]) == 3


def test_ngspice_line_from_a_deck(tmp_path):
    script = ROOT / "python" / "betsinc" / "bench_time.py"
    (tmp_path / "run.sp").write_text(
        "* time line\nr1 a 0 1k\nv1 a 0 sin(0 1 1meg)\n.control\ntran 1n 200u\n"
        f"shell python3 {script} ngspice\n.endc\n.end\n")
    with open(tmp_path / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=tmp_path, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = status

    cpu, wall = read_log(tmp_path / "run.log")
    used = usage.ru_utime + usage.ru_stime
    assert status == 0
    assert 0.8 * used <= cpu <= used + 0.05
    assert wall >= cpu * 0.5
