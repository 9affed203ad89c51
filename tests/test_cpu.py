"""column.cpu: the cpu_seconds line of a command or post script."""

import subprocess
import sys

import pytest

from column import cpu, results

# a child that spends 0.6 s of its own CPU time
BUSY = "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.6:\n    pass\n"


def test_seconds_counts_a_finished_child():
    before = cpu.seconds()
    subprocess.run([sys.executable, "-c", BUSY], check=True)
    spent = cpu.seconds() - before
    assert 0.55 < spent < 0.9


def test_report_prints_a_line_that_results_reads(tmp_path, capsys):
    cpu.report()
    out = capsys.readouterr().out
    assert out.startswith("cpu_seconds = ") and out.count("\n") == 1
    log = tmp_path / "command.log"
    log.write_text(out)
    _, _, seconds = results.log_cost(log)
    assert seconds == pytest.approx(float(out.split("=")[1]))


def test_wrapper_counts_the_command_and_keeps_its_status(tmp_path):
    done = subprocess.run([sys.executable, "-m", "column.cpu", sys.executable, "-c",
                           BUSY + "print('frames = 3')\nraise SystemExit(3)"],
                          capture_output=True, text=True)
    assert done.returncode == 3
    lines = done.stdout.splitlines()
    assert lines[0] == "frames = 3"
    assert lines[-1].startswith("cpu_seconds = ")
    assert 0.55 < float(lines[-1].split("=")[1]) < 1.5


def test_wrapper_without_a_command_or_with_a_missing_one_fails(capsys):
    assert cpu.main(["cpu"]) == 2
    assert "usage" in capsys.readouterr().err
    assert cpu.main(["cpu", "/nonexistent/command"]) == 127
    assert "cannot run /nonexistent/command" in capsys.readouterr().err
