#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from autonul.cputime import cpu_seconds  # noqa: E402

FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
WORK = ROOT / "build" / "flow"
STAGE = "sky130hd/sar_cal/base"
RESULTS = WORK / "results" / STAGE
REPORTS = WORK / "reports" / STAGE
LOGS = WORK / "logs" / STAGE


def fail(message, log=None):
    print(f"flow: {message}", file=sys.stderr)
    if log is not None and log.exists():
        print("".join(log.read_text(errors="replace").splitlines(True)[-30:]), file=sys.stderr)
    sys.exit(1)


def read(path):
    if not path.is_file():
        fail(f"missing {path.relative_to(ROOT)}")
    return path.read_text(errors="replace")


def single(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        fail(f"expected one line for {what}, found {len(found)}")
    return found[0]


def slack(pattern, text, what):
    value = single(pattern, text, what)
    try:
        number = float(value)
    except ValueError:
        number = math.nan
    if not math.isfinite(number):
        fail(f"{what} reads {value}")
    return number


def run(command, log, env):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}, see {log.relative_to(ROOT)}", log)


def make(*targets):
    return ["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "NUM_CORES=1", *targets]


# ENVIRONMENT
# Yosys's abc hangs unless TMPDIR is /tmp.
env = dict(os.environ, TMPDIR="/tmp", NUM_CORES="1", SAR_CAL_SDC=str(FLOW / "constraint.sdc"))
env.setdefault("FLOW_HOME", "/opt/orfs/flow")

shutil.rmtree(WORK, ignore_errors=True)
WORK.mkdir(parents=True)

# CORNERS OF THE DESIGN CONFIG
run(make("-s", "--no-print-directory", "print-CORNERS",
         *(f"print-{name.upper()}_LIB_FILES" for name in ("slow", "fast"))), WORK / "corners.log", env)
settings = dict(re.findall(r"^(\w+): (.*)$", read(WORK / "corners.log"), re.MULTILINE))
corners = settings.get("CORNERS", "").split()
if corners != ["slow", "fast"]:
    fail(f"the design config gives corners {corners}, not slow and fast")
liberty = {corner: settings.get(f"{corner.upper()}_LIB_FILES", "").split() for corner in corners}
for corner, files in liberty.items():
    if len(files) != 1 or not Path(files[0]).is_file():
        fail(f"no single Liberty file for the {corner} corner: {files}")

# STOCK FLOW
run(make("finish"), WORK / "make.log", env)

# ROUTING VIOLATIONS
drc_report = read(REPORTS / "5_route_drc.rpt")
drc = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
counts = re.findall(r"Number of violations = (\d+)", read(LOGS / "5_2_route.log"))
if not counts:
    fail("no violation count in the detailed route log")
if int(counts[-1]) != drc:
    fail(f"the detailed route log ends at {counts[-1]} violations and its report lists {drc}")

# TIMING, ONE CORNER AT A TIME
setup = []
hold = []
antennas = None
for corner in corners:
    log = WORK / f"timing_{corner}.log"
    session = dict(env, CORNER_LIB=liberty[corner][0], RESULTS_DIR=str(RESULTS),
                   PATH_REPORT=str(WORK / f"timing_{corner}.rpt"),
                   ANTENNA_REPORT=str(WORK / "antennas.rpt"),
                   CHECK_ANTENNAS="1" if antennas is None else "0")
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "timing.tcl")], log, session)
    text = read(log)
    setup.append(slack(r"^worst slack max (\S+)$", text, f"setup slack at {corner}"))
    hold.append(slack(r"^worst slack min (\S+)$", text, f"hold slack at {corner}"))
    if antennas is None:
        antennas = int(single(r"Found (\d+) net violations", text, "antenna violations"))

# FIGURES
print(f"violations = {drc + antennas}")
print(f"setup_slack_ns = {min(setup):.4f}")
print(f"hold_slack_ns = {min(hold):.4f}")
print(f"cpu_s = {cpu_seconds():.3f}")
