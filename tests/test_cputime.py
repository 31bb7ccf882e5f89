"""Tests of the wrapper that prints a command's CPU time."""

import resource
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

from autonul import cputime

ROOT = Path(__file__).resolve().parent.parent

# The child burns CPU until its own clock reads this much, then prints what it used,
# so the test holds on a machine of any speed.
CHILD = ("import sys, time\n"
         "while time.process_time() < 0.05:\n"
         "    sum(range(10_000))\n"
         "print(f'{time.process_time():.6f}', file=sys.stderr)\n")


def run(*command):
    return subprocess.run([sys.executable, "-m", "autonul.cputime", *command], cwd=ROOT,
                          capture_output=True, text=True)


def test_sum_of_own_and_children_times(monkeypatch):
    usage = {resource.RUSAGE_SELF: SimpleNamespace(ru_utime=1.25, ru_stime=0.5),
             resource.RUSAGE_CHILDREN: SimpleNamespace(ru_utime=4.0, ru_stime=0.125)}
    monkeypatch.setattr(cputime.resource, "getrusage", lambda who: usage[who])
    assert cputime.cpu_seconds() == 5.875


def test_child_time_is_counted():
    done = run(sys.executable, "-c", CHILD)
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "cpu_s"
    assert float(value) >= float(done.stderr.strip())


def test_exit_code_is_passed_on():
    done = run(sys.executable, "-c", "raise SystemExit(3)")
    assert done.returncode == 3
    assert done.stdout.startswith("cpu_s = ")


def test_missing_command_fails():
    done = run("no-such-command-here")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "cannot run" in done.stderr
