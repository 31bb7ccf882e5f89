"""Print the trim figures from the data file that the trim bench leaves in SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

from autonul.runtime import ElapsedError, SteppingError, folder_seconds
from autonul.trimgap import TrimDataError, figures, read_points

DATA_FILE = "trim_points.txt"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("trimpost: SIGNOFF_DIR is not set")
    try:
        result = figures(read_points(Path(folder) / DATA_FILE))
        seconds = folder_seconds(folder, operating_points=True)
    except (TrimDataError, ElapsedError, SteppingError, ValueError) as error:
        sys.exit(f"trimpost: {error}")

    print(f"range_mv = {result['range'] * 1e3:.4f}")
    print(f"cover_mv = {result['cover'] * 1e3:.4f}")
    print(f"untrimmed_mv = {result['untrimmed'] * 1e3:.4f}")
    print(f"gap_uv = {result['gap'] * 1e6:.3f}")
    print(f"superposition_uv = {result['superposition'] * 1e6:.2f}")
    print(f"superposition_2047_uv = {result['superposition_2047'] * 1e6:.2f}")
    print(f"run_s = {seconds:.2f}")


if __name__ == "__main__":
    main()
