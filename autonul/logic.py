import os
import re
import subprocess
import sys
from pathlib import Path

from autonul.cputime import cpu_seconds

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "tests/cases/model_parameters_tt.txt"
RTL = ROOT / "rtl/sar_cal.sv"

# BENCHES
# Each bench prints its figures as "name = integer", once.
BENCHES = {
    "logic_tb": ((ROOT / "benches/logic_tb.sv", ROOT / "model/autonul_model.sv", RTL),
                 ("failures", "checks", "offsets")),
    "logic_reset_tb": ((ROOT / "benches/logic_reset_tb.sv", RTL),
                       ("unknown_outputs", "reset_points")),
}
ORDER = ("failures", "unknown_outputs", "checks", "offsets", "reset_points")


class LogicError(RuntimeError):
    """A bench did not compile, did not run to its end, or printed no readable figure."""


# OUTPUT

def read_figures(output, names, bench):
    """The named figures from a bench's output, each printed exactly once."""
    if re.search(r"^(FATAL|ERROR)\b", output, re.MULTILINE):
        raise LogicError(f"{bench} stopped on an error:\n{output}")
    figures = {}
    for name in names:
        lines = re.findall(rf"^{name}\b.*$", output, re.MULTILINE)
        if not lines:
            raise LogicError(f"{bench} printed no {name}")
        if len(lines) > 1:
            raise LogicError(f"{bench} printed {name} {len(lines)} times")
        match = re.fullmatch(rf"{name} = (\d+)", lines[0].strip())
        if not match:
            raise LogicError(f"{bench}: unreadable line {lines[0]!r}")
        figures[name] = int(match.group(1))
    return figures


def failed_checks(output):
    return [line for line in output.splitlines() if line.startswith("FAIL ")]


# RUNS

def compile_bench(run_dir, top, sources):
    image = run_dir / f"{top}.vvp"
    image.unlink(missing_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise LogicError(f"iverilog failed on {top} (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    return image


def run_bench(run_dir, top, image):
    result = subprocess.run(["vvp", "-n", str(image), f"+params={PARAMETERS}"],
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (run_dir / f"{top}.log").write_text(output)
    if result.returncode != 0:
        raise LogicError(f"vvp failed on {top} (exit {result.returncode}), see {run_dir}/{top}.log:\n{output[-2000:]}")
    return output


def measure(run_dir):
    figures = {}
    failed = []
    for top, (sources, names) in BENCHES.items():
        output = run_bench(run_dir, top, compile_bench(run_dir, top, sources))
        figures.update(read_figures(output, names, top))
        failed += failed_checks(output)
    return figures, failed


def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        sys.exit("logic: SIGNOFF_DIR is not set; the logic bench runs under signoff")
    try:
        figures, failed = measure(run_dir)
    except LogicError as error:
        sys.exit(f"logic: {error}")
    for line in failed:
        print(line, file=sys.stderr)
    for name in ORDER:
        print(f"{name} = {figures[name]}")
    print(f"cpu_s = {cpu_seconds():.3f}")


if __name__ == "__main__":
    main()
