"""Agree bench: the whole-circuit calibration and the model at the same corner or sample.

Run by signoff as a command bench from the project's root. The whole-circuit deck
is the calib bench's, written out with the run's header and netlist first, the top
level after them with the project root in place of $ROOT, and no leaf includes, so
that the leaves come from the run's netlist alone.
"""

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


class AgreeError(RuntimeError):
    """The whole-circuit run failed or its output could not be read."""


def whole_deck(header, netlist):
    """The calib deck with the run's cells first and the leaf includes left out."""
    calib = CALIB.read_text().splitlines()
    if not any(line.strip() == ".include whole.inc" for line in calib):
        raise AgreeError(f"{CALIB} no longer includes whole.inc")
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
        elif line.strip() == ".endc":
            lines += [START_MEASURE, line]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def run_whole(run_dir, header, netlist):
    if not COSIM.is_file():
        raise AgreeError(f"{COSIM} is missing; run make first")
    deck = run_dir / "whole.sp"
    deck.write_text(whole_deck(header, netlist))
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


def main():
    try:
        run_dir, header, netlist = model.environment()
        circuit = run_whole(run_dir, header, netlist)
        model_dir = run_dir / "model"
        model_dir.mkdir(exist_ok=True)
        predicted, params = model.calibrate(model_dir, header, netlist)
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
