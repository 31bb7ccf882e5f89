"""Tests of the run time that the decks' post scripts read from ngspice's log."""

import subprocess
import sys
from pathlib import Path

import pytest

from autonul import runtime

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


def test_known_elapsed_time():
    assert runtime.run_seconds((CASES / "ngspice_run_tail.log").read_text()) == pytest.approx(41.734)


@pytest.mark.parametrize("first, last", [("3.5", "120.25"), ("120.25", "3.5")])
def test_the_last_report_counts(first, last):
    text = (f"Total elapsed time (seconds) = {first} \nop\n"
            f"Total elapsed time (seconds) = {last} \n")
    assert runtime.run_seconds(text) == pytest.approx(float(last))


@pytest.mark.parametrize("text, message", [
    ("No. of Data Rows : 1\n", "no elapsed time"),
    ("Total elapsed time (seconds) = 4.2.1 \n", "unreadable"),
    ("Total elapsed time (seconds) = nan \n", "not a duration"),
])
def test_missing_or_garbled_time_fails(text, message):
    with pytest.raises(runtime.ElapsedError, match=message):
        runtime.run_seconds(text)


def test_post_prints_the_run_time(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "ngspice_run_tail.log").read_text())
    done = subprocess.run([sys.executable, "-m", "autonul.runtime"], cwd=ROOT, capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert done.stdout == "run_s = 41.73\n"


def test_post_without_a_log_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "autonul.runtime"], cwd=ROOT, capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert done.stdout == ""
    assert "cannot read" in done.stderr


# FALLBACK FROM GMIN STEPPING

GMIN_FAILED = ("Note: Starting dynamic gmin stepping\n"
               "Warning: Dynamic gmin stepping failed\n"
               "Note: Starting true gmin stepping\n"
               "Warning: True gmin stepping failed\n")


def test_gmin_stepping_alone_passes():
    runtime.check_operating_points("Note: Starting dynamic gmin stepping\n"
                                   "Note: Dynamic gmin stepping completed\n")


@pytest.mark.parametrize("tail", ["Note: Starting source stepping\nNote: Source stepping completed\n",
                                  "Note: Starting source stepping\nWarning: source stepping failed\n"
                                  "Note: Transient op started\n"])
def test_fallback_fails(tail):
    with pytest.raises(runtime.SteppingError, match="left gmin stepping"):
        runtime.check_operating_points(GMIN_FAILED + tail)


def post(folder, *arguments):
    return subprocess.run([sys.executable, "-m", "autonul.runtime", *arguments], cwd=ROOT,
                          capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def test_operating_point_post_fails_on_a_fallback(tmp_path):
    (tmp_path / "run.log").write_text(GMIN_FAILED + "Note: Starting source stepping\n"
                                      + (CASES / "ngspice_run_tail.log").read_text())
    assert post(tmp_path).returncode == 0
    done = post(tmp_path, "--operating-points")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "Starting source stepping" in done.stderr


def test_operating_point_post_passes_a_clean_log(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "ngspice_run_tail.log").read_text())
    done = post(tmp_path, "--operating-points")
    assert done.returncode == 0, done.stderr
    assert done.stdout == "run_s = 41.73\n"


def test_post_refuses_an_unknown_argument(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "ngspice_run_tail.log").read_text())
    done = post(tmp_path, "--operating-point")
    assert done.returncode != 0
    assert done.stdout == ""
