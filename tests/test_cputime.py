"""Tests of the wrapper that prints a command's CPU time."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run(*command):
    return subprocess.run([sys.executable, "-m", "autonul.cputime", *command], cwd=ROOT,
                          capture_output=True, text=True)


def test_busy_child_is_counted():
    done = run(sys.executable, "-c", "sum(range(3_000_000))")
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "cpu_s"
    assert float(value) > 0


def test_exit_code_is_passed_on():
    done = run(sys.executable, "-c", "raise SystemExit(3)")
    assert done.returncode == 3
    assert done.stdout.startswith("cpu_s = ")


def test_missing_command_fails():
    done = run("no-such-command-here")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "cannot run" in done.stderr
