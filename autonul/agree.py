"""Agree bench: the whole-circuit calibration and the model at the same corner or sample.

Run by signoff as a command bench from the project's root. The whole-circuit deck
is the calib bench's, written out with the run's header and netlist first, the top
level after them with the project root in place of $ROOT, and no leaf includes, so
that the leaves come from the run's netlist alone.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from autonul import model
from autonul.cputime import cpu_seconds

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits/autonul.spice"
WHOLE = ROOT / "benches/whole.inc"
CALIB = ROOT / "benches/calib.sp"
COSIM = ROOT / "build/sar_cosim.so"

# Reset is released at 60 us and the first trial bit is set at the clock edge at
# 175 us, so at 170 us the follower holds code 0.
START_READ = "170u"
START_MEASURE = f"""
* FOLLOWER AT CODE 0, IN THE RESET CLOCK BEFORE THE FIRST TRIAL
meas tran out_start find v(out) at={START_READ}
meas tran ref_start find v(ref) at={START_READ}
let start_offset_uv = (out_start - ref_start) * 1e6
echo "start_offset_uv = $&start_offset_uv"
"""

INCLUDE = re.compile(r"^\s*\.include\s", re.IGNORECASE)

# THRESHOLD SHIFT
# The shift is added to the delvto of every unit of the op-amp's input pair whose
# gate is INM, in the whole circuit and in the block runs alike. A positive shift
# lowers their threshold magnitude and raises the follower offset.
OPAMP = "opamp"
SHIFTED_GATE = "inm"
INPUT_DEVICE = "sky130_fd_pr__pfet_01v8_lvt"
WHOLE_OPAMP = "xdut.xamp"
BLOCK_OPAMP = "xamp"


class AgreeError(RuntimeError):
    """The whole-circuit run failed or its output could not be read."""


def joined_lines(text):
    """The lines of SPICE text with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def netlist_lines(path):
    """The lines of a netlist file with continuation lines joined."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise AgreeError(f"cannot read {path}: {error.strerror}") from None
    return joined_lines(text)


def input_devices(netlist):
    """Instances of the op-amp's input pair that have INM as gate, in netlist order."""
    devices = []
    inside = found = False
    for line in netlist_lines(netlist):
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            inside = fields[1] == OPAMP
            found = found or inside
        elif fields[0] == ".ends":
            inside = False
        elif inside and fields[0].startswith("x") and len(fields) > 5:
            if fields[5] == INPUT_DEVICE and fields[2] == SHIFTED_GATE:
                devices.append(fields[0])
    if not found:
        raise AgreeError(f"{netlist} has no {OPAMP} subcircuit")
    if not devices:
        raise AgreeError(f"{netlist}: no {INPUT_DEVICE} in {OPAMP} has its gate on {SHIFTED_GATE.upper()}")
    return devices


def shift_commands(devices, instance, shift):
    """Control lines that add the shift, in volts, to the delvto of each device."""
    commands = []
    for device in devices:
        path = f"m.{instance}.{device}.m{INPUT_DEVICE}"
        commands += [f"let delvto_shifted = @{path}[delvto] + {shift:.9g}",
                     f"alter {path} delvto = $&delvto_shifted"]
    return commands


def whole_deck(header, netlist, commands=()):
    """The calib deck with the run's cells first and the leaf includes left out."""
    calib = CALIB.read_text().splitlines()
    if not any(line.strip() == ".include whole.inc" for line in calib):
        raise AgreeError(f"{CALIB} no longer includes whole.inc")
    if [line.strip() for line in calib].count(".control") != 1:
        raise AgreeError(f"{CALIB} does not have exactly one .control")
    if ".endc" not in (line.strip() for line in calib):
        raise AgreeError(f"{CALIB} has no .endc")
    top = TOP.read_text().replace("$ROOT", str(ROOT))
    if "$ROOT" in top or str(COSIM) not in top:
        raise AgreeError(f"{TOP} does not load the logic from {COSIM}")
    whole = [line for line in WHOLE.read_text().splitlines() if not INCLUDE.match(line)]

    lines = [f"* Autonul whole circuit for the agree bench, from {CALIB.name}",
             f".include {header}", f".include {netlist}", top]
    for line in calib[1:]:
        if line.strip() == ".include whole.inc":
            lines += whole
        elif line.strip() == ".control":
            lines += [line, *commands]
        elif line.strip() == ".endc":
            lines += [START_MEASURE, line]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def run_whole(run_dir, header, netlist, commands=()):
    if not COSIM.is_file():
        raise AgreeError(f"{COSIM} is missing; run make first")
    deck = run_dir / "whole.sp"
    deck.write_text(whole_deck(header, netlist, commands))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / "whole.log").write_text(log)
    if result.returncode != 0:
        raise AgreeError(f"ngspice failed on the whole circuit (exit {result.returncode}), see {run_dir}/whole.log")
    if re.search(r"^Error|error on line", log, re.IGNORECASE | re.MULTILINE):
        raise AgreeError(f"ngspice reported an error on the whole circuit, see {run_dir}/whole.log")
    try:
        found = model.figures_in(log, "the whole circuit")
    except model.ModelError as error:
        raise AgreeError(str(error)) from None
    missing = [name for name in ("offset_signed_uv", "code", "start_offset_uv", "done_ms")
               if name not in found]
    if missing:
        raise AgreeError(f"the whole circuit printed no {', '.join(missing)}, see {run_dir}/whole.log")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--shift", type=float, default=0.0,
                        help="threshold shift of the INM side of the input pair, in volts")
    args = parser.parse_args(argv)
    try:
        run_dir, header, netlist = model.environment()
        whole_commands = block_commands = ()
        if args.shift:
            devices = input_devices(netlist)
            whole_commands = shift_commands(devices, WHOLE_OPAMP, args.shift)
            block_commands = shift_commands(devices, BLOCK_OPAMP, args.shift)
        circuit = run_whole(run_dir, header, netlist, whole_commands)
        model_dir = run_dir / "model"
        model_dir.mkdir(exist_ok=True)
        predicted, params = model.calibrate(model_dir, header, netlist, block_commands)
        circuit_code = round(circuit["code"])
        _, same_code = model.at_code(model_dir, circuit_code)
    except (AgreeError, model.ModelError) as error:
        sys.exit(f"agree: {error}")
    error_uv = abs(predicted["offset_signed_uv"] - circuit["offset_signed_uv"])
    print(f"error_uv = {error_uv:.6g}")
    print(f"same_code_uv = {same_code * 1e6 - circuit['offset_signed_uv']:.6g}")
    print(f"v0_difference_uv = {circuit['start_offset_uv'] - params['v0'] * 1e6:.6g}")
    print(f"code_difference = {predicted['code'] - circuit_code:.0f}")
    print(f"circuit_offset_signed_uv = {circuit['offset_signed_uv']:.6g}")
    print(f"model_offset_signed_uv = {predicted['offset_signed_uv']:.6g}")
    print(f"circuit_code = {circuit_code}")
    print(f"model_code = {predicted['code']:.0f}")
    print(f"circuit_done_ms = {circuit['done_ms']:.6g}")
    print(f"cpu_s = {cpu_seconds():.3f}")


if __name__ == "__main__":
    main()
