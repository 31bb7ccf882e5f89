"""Model bench: block runs of the leaves in ngspice, then the real-number model in Icarus.

Run by signoff as a command bench from the project's root, once for each corner
and mismatch sample. The block deck includes the run's header and netlist, so the
model sees the extracted leaves and the sample's mismatch.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from autonul.cputime import cpu_seconds
from autonul.runtime import SteppingError, check_operating_points
from autonul.trimgap import BITS

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches/model_blocks.inc"
SOURCES = (ROOT / "model/calibrate.sv", ROOT / "model/autonul_model.sv", ROOT / "rtl/sar_cal.sv")

TOP = BITS - 1
TOP_CODE = 1 << TOP
SECOND = TOP - 1
SECOND_CODE = 1 << SECOND
SINGLE_CODES = (0,) + tuple(1 << bit for bit in range(BITS))
UPPER_CODES = tuple(TOP_CODE + (1 << bit) for bit in range(TOP))
LOWER_CODES = tuple(SECOND_CODE + (1 << bit) for bit in range(SECOND))

# The check codes lie beside the calibrated codes in both halves. 708 is the
# least code of the record's uniform draw, and 1640 lies near the highest code
# at which a search can end below 2048.
CHECK_CODES = (708, 1640, 2211, 2688)
SHIFT_CODES = (2048, 3072)
FOLLOWER_CODES = SINGLE_CODES + UPPER_CODES + LOWER_CODES + CHECK_CODES
OTHER_POINTS = ("a0", "p1", "rail_0", "rail_4095", "amplifier_2048", "gain_2048",
                "amplifier_3072", "gain_3072", "comparator")
PARAMETERS = (("v0",) + tuple(f"w{bit}" for bit in range(BITS)) + tuple(f"u{bit}" for bit in range(TOP))
              + tuple(f"t{bit}" for bit in range(SECOND))
              + ("a0", "p1", "swing_low", "swing_high", "vc", "shift", "shift_slope"))

POINT = re.compile(r"^(\w+) = (\S+)$")

# The block deck bisects the comparator's offset over +-48 mV to 0.375 mV. An
# offset beyond the range ends within half a step of its edge, which is not
# a measurement.
COMPARATOR_RANGE = 48e-3
COMPARATOR_STEP = 0.375e-3


class ModelError(RuntimeError):
    """A block run or the model failed, or its output could not be read."""


# BLOCK RUNS

def block_deck(header, netlist, commands=()):
    """The block deck; commands run in a control section of their own before the block runs."""
    lines = ["* Autonul model block runs", f".include {header}", f".include {netlist}"]
    if commands:
        lines += [".control", *commands, ".endc"]
    return "\n".join(lines + [f".include {BLOCKS}", ".end", ""])


def read_points(path):
    """The 'name = value' lines that the block deck prints, as floats."""
    points = {}
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    for line in lines:
        line = line.strip()
        if not line:
            continue
        match = POINT.match(line)
        if not match:
            raise ModelError(f"{path}: unreadable line {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"{path}: {name} is not a number ({text})") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}: {name} is {text}")
        if name in points:
            raise ModelError(f"{path}: {name} appears twice")
        points[name] = value
    wanted = [f"follower_{code}" for code in FOLLOWER_CODES] + list(OTHER_POINTS)
    missing = [name for name in wanted if name not in points]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    return points


def run_blocks(run_dir, header, netlist, commands=()):
    deck = run_dir / "blocks.sp"
    deck.write_text(block_deck(header, netlist, commands))
    points = run_dir / "block_points.txt"
    points.unlink(missing_ok=True)
    with open(run_dir / "blocks.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ModelError(f"ngspice failed on the block runs (exit {result.returncode}), see {run_dir}/blocks.log")
    try:
        check_operating_points((run_dir / "blocks.log").read_text(errors="replace"))
    except SteppingError as error:
        raise ModelError(f"block runs: {error}, see {run_dir}/blocks.log") from None
    return read_points(points)


# PARAMETERS

def parameters(points):
    """Model parameters of one corner or sample from its block runs."""
    offsets = {code: points[f"follower_{code}"] for code in FOLLOWER_CODES}
    v0 = offsets[0]
    if abs(points["comparator"]) > COMPARATOR_RANGE - COMPARATOR_STEP:
        raise ModelError(f"comparator offset {points['comparator'] * 1e3:.4f} mV is at the edge of "
                         f"the block deck's +-{COMPARATOR_RANGE * 1e3:.0f} mV bisection")
    params = {"v0": v0}
    params.update({f"w{bit}": offsets[1 << bit] - v0 for bit in range(BITS)})
    params.update({f"u{bit}": offsets[TOP_CODE + (1 << bit)] - offsets[TOP_CODE] for bit in range(TOP)})
    params.update({f"t{bit}": offsets[SECOND_CODE + (1 << bit)] - offsets[SECOND_CODE]
                   for bit in range(SECOND)})
    params.update({
        "a0": points["a0"],
        "p1": points["p1"],
        "swing_low": min(points["rail_0"], points["rail_4095"]),
        "swing_high": max(points["rail_0"], points["rail_4095"]),
        "vc": points["comparator"],
    })
    params["shift"], params["shift_slope"] = mode_shift(points, offsets)
    return params


def mode_shift(points, offsets):
    """Gain-32 offset less follower offset, as a line in the follower offset, at zero and its slope."""
    (low, high) = SHIFT_CODES
    shift_low = points[f"amplifier_{low}"] - offsets[low]
    shift_high = points[f"amplifier_{high}"] - offsets[high]
    span = offsets[high] - offsets[low]
    if abs(span) < 1e-6:
        raise ModelError(f"codes {low} and {high} give the same follower offset")
    slope = (shift_high - shift_low) / span
    return shift_low - slope * offsets[low], slope


def write_parameters(path, params):
    path.write_text("".join(f"{name} {params[name]:.12e}\n" for name in PARAMETERS))


def read_parameters(path):
    """A parameter file that write_parameters wrote, with every parameter exactly once."""
    params = {}
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    for line in lines:
        fields = line.split()
        try:
            name, value = fields[0], float(fields[1])
        except (IndexError, ValueError):
            raise ModelError(f"{path}: unreadable line {line!r}") from None
        if len(fields) != 2 or name in params:
            raise ModelError(f"{path}: unreadable line {line!r}")
        params[name] = value
    if set(params) != set(PARAMETERS):
        raise ModelError(f"{path} does not hold the model's parameters")
    return params


# MODEL IN ICARUS

def compile_model(run_dir):
    image = run_dir / "calibrate.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def run_model(image, params_path, offsets_path=None, code=None):
    command = ["vvp", "-n", str(image), f"+params={params_path}"]
    if offsets_path is not None:
        command.append(f"+offsets={offsets_path}")
    if code is not None:
        command.append(f"+code={code}")
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise ModelError(f"the model failed:\n{output}")
    return output


def figures_in(output, source):
    """The 'name = number' lines of a simulator's output, as floats."""
    figures = {}
    for line in output.splitlines():
        match = POINT.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{source}: unreadable figure line {line.strip()!r}") from None
    return figures


def model_figures(output):
    figures = figures_in(output, "the model")
    wanted = ("code", "done_ms", "residual_uv", "offset_signed_uv", "offset_uv", "gain_25us")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing)}:\n{output}")
    return figures


def at_code(run_dir, code):
    """The model's follower residual and offset after calibration at a given code, in volts."""
    output = run_model(run_dir / "calibrate.vvp", run_dir / "model_parameters.txt", code=code)
    figures = figures_in(output, "the model")
    missing = [name for name in ("fixed_residual_uv", "fixed_offset_signed_uv") if name not in figures]
    if figures.get("fixed_code") != code or missing:
        raise ModelError(f"the model printed nothing at code {code}:\n{output}")
    return figures["fixed_residual_uv"] * 1e-6, figures["fixed_offset_signed_uv"] * 1e-6


def check_error(run_dir, points):
    """Worst difference between the model and the block runs at the check codes, in volts."""
    return max(abs(at_code(run_dir, code)[0] - points[f"follower_{code}"]) for code in CHECK_CODES)


def calibrate(run_dir, header, netlist, commands=()):
    """Block runs, parameters and one model calibration; all figures of the model bench."""
    points = run_blocks(run_dir, header, netlist, commands)
    params = parameters(points)
    params_path = run_dir / "model_parameters.txt"
    write_parameters(params_path, params)
    figures = model_figures(run_model(compile_model(run_dir), params_path))
    check = check_error(run_dir, points)
    figures.update({
        "v0_mv": params["v0"] * 1e3,
        "check_uv": check * 1e6,
        "check_ratio": check / abs(params["w0"]),
        "comparator_mv": params["vc"] * 1e3,
        "a0": params["a0"],
        "pole_hz": params["p1"] / (2 * math.pi),
        "shift_uv": params["shift"] * 1e6,
        "shift_slope": params["shift_slope"],
        "gain32": points["gain_2048"],
    })
    return figures, params


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise ModelError(f"{missing.args[0]} is not set; the model bench runs under signoff") from None


def main():
    try:
        run_dir, header, netlist = environment()
        figures, _ = calibrate(run_dir, header, netlist)
    except ModelError as error:
        sys.exit(f"model: {error}")
    for name in ("offset_uv", "offset_signed_uv", "code", "residual_uv", "gain_25us", "done_ms",
                 "v0_mv", "check_uv", "check_ratio", "comparator_mv", "a0", "pole_hz", "shift_uv",
                 "shift_slope", "gain32"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"cpu_s = {cpu_seconds():.3f}")


if __name__ == "__main__":
    main()
