"""Post script of the decks: the run time that ngspice reports at the end of its run.

This ngspice build answers 'rusage totalcputime' with its elapsed time, not its
CPU time. Each deck runs on one thread, so the elapsed time bounds the CPU time
from above.

With --operating-points it also fails a run whose log shows that ngspice left
gmin stepping for source stepping or a transient operating point. ngspice takes
those routes without stopping, and their follower points can lie tens of uV off.
"""

import os
import re
import sys
from pathlib import Path

LOG = "run.log"
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = (\S+)\s*$", re.MULTILINE)
FALLBACK = re.compile(r"^.*(source stepping|Transient op started).*$", re.MULTILINE | re.IGNORECASE)


class ElapsedError(Exception):
    """The run log holds no readable elapsed time."""


class SteppingError(Exception):
    """An operating point of the run was not reached by gmin stepping."""


def run_seconds(text):
    """The last elapsed time that ngspice printed, in seconds."""
    found = ELAPSED.findall(text)
    if not found:
        raise ElapsedError("ngspice printed no elapsed time; the deck must end with 'rusage totalcputime'")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise ElapsedError(f"unreadable elapsed time {found[-1]!r}") from None
    if not seconds >= 0:
        raise ElapsedError(f"elapsed time {found[-1]} is not a duration")
    return seconds


def check_operating_points(text):
    """Fail on the first line where ngspice fell back from gmin stepping."""
    found = FALLBACK.search(text)
    if found:
        raise SteppingError(f"an operating point left gmin stepping ({found.group(0).strip()!r}); "
                            "its figures are not exact")


def read_log(folder):
    try:
        return (Path(folder) / LOG).read_text(errors="replace")
    except OSError as error:
        raise ElapsedError(f"cannot read {Path(folder) / LOG}: {error.strerror}") from None


def folder_seconds(folder, operating_points=False):
    text = read_log(folder)
    if operating_points:
        check_operating_points(text)
    return run_seconds(text)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("runtime: SIGNOFF_DIR is not set")
    operating_points = sys.argv[1:] == ["--operating-points"]
    if sys.argv[1:] and not operating_points:
        sys.exit("usage: python3 -m autonul.runtime [--operating-points]")
    try:
        seconds = folder_seconds(folder, operating_points)
    except (ElapsedError, SteppingError) as error:
        sys.exit(f"runtime: {error}")
    print(f"run_s = {seconds:.2f}")


if __name__ == "__main__":
    main()
