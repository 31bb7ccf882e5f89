"""Post script of the decks: the run time that ngspice reports at the end of its run.

This ngspice build answers 'rusage totalcputime' with its elapsed time, not its
CPU time. Each deck runs on one thread, so the elapsed time bounds the CPU time
from above.
"""

import os
import re
import sys
from pathlib import Path

LOG = "run.log"
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = (\S+)\s*$", re.MULTILINE)


class ElapsedError(Exception):
    """The run log holds no readable elapsed time."""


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


def folder_seconds(folder):
    try:
        text = (Path(folder) / LOG).read_text(errors="replace")
    except OSError as error:
        raise ElapsedError(f"cannot read {Path(folder) / LOG}: {error.strerror}") from None
    return run_seconds(text)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("runtime: SIGNOFF_DIR is not set")
    try:
        seconds = folder_seconds(folder)
    except ElapsedError as error:
        sys.exit(f"runtime: {error}")
    print(f"run_s = {seconds:.2f}")


if __name__ == "__main__":
    main()
