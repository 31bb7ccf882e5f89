import os
import subprocess
import sys
from pathlib import Path

import pytest

from autonul.noiseparts import (NoiseDataError, contributors, opamp_devices, opamp_group,
                                read_raw)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
RAW = CASES / "noise_parts_small.raw"
CELLS = CASES / "noise_cells_small.spice"

# noise_parts_small.raw at 10 kHz, output densities with a gain of 20: pair 300 nV,
# load 400, degeneration 100, string 200 (150 of it thermal), ladder 600, plate 100.
# The 1 kHz point holds twice every value.
EXPECTED_NV = {"pair": 15.0, "load": 20.0, "degeneration": 5.0, "network": 10.0,
               "trim_path": 30.0, "plate": 5.0, "network_thermal": 7.5,
               "stage2": 0.0, "bias": 0.0, "switches": 0.0, "other": 0.0}


def nanovolts(result):
    return {group: value * 1e9 for group, value in result.items()}


# KNOWN ANSWER

def test_small_case_gives_its_groups():
    result = nanovolts(contributors(read_raw(RAW), opamp_devices(CELLS)))
    assert result == pytest.approx(EXPECTED_NV, abs=1e-6)


def test_other_frequency_reads_the_other_point():
    result = nanovolts(contributors(read_raw(RAW), opamp_devices(CELLS), frequency=1e3))
    # every density doubles at 1 kHz while the gain stays 20
    assert result == pytest.approx({group: 2 * value for group, value in EXPECTED_NV.items()},
                                   abs=1e-6)
    with pytest.raises(NoiseDataError, match="no point at"):
        contributors(read_raw(RAW), opamp_devices(CELLS), frequency=5e3)


def test_variable_order_does_not_matter(tmp_path):
    lines = RAW.read_text().splitlines()
    start = lines.index("Variables:") + 1
    names = [line.split("\t")[2] for line in lines[start:start + 12]]
    values = [float(line.split()[-1]) for line in lines[start + 13:] if line.strip()]
    order = list(range(12))[::-1]
    out = lines[:start]
    out += [f"\t{new}\t{names[old]}\tvoltage-density" for new, old in enumerate(order)]
    out.append("Values:")
    for point in range(2):
        row = values[point * 12:(point + 1) * 12]
        out += [f" {point}\t{row[order[0]]:.15e}"] + [f"\t{row[k]:.15e}" for k in order[1:]]
    reversed_file = tmp_path / "reversed.raw"
    reversed_file.write_text("\n".join(out) + "\n")
    assert nanovolts(contributors(read_raw(reversed_file), opamp_devices(CELLS))) == \
        pytest.approx(EXPECTED_NV, abs=1e-6)


# OP-AMP DEVICES

@pytest.mark.parametrize("model, nets, group", [
    ("sky130_fd_pr__pfet_01v8_lvt", ["d1", "inm", "tail", "tail"], "pair"),
    ("sky130_fd_pr__pfet_01v8_lvt", ["tail", "inp", "d2", "tail"], "pair"),
    ("sky130_fd_pr__nfet_01v8", ["d2", "d1", "s2", "vss"], "load"),
    ("sky130_fd_pr__nfet_01v8", ["vss", "d2", "out", "vss"], "stage2"),
    ("sky130_fd_pr__pfet_01v8", ["vdd", "vbp", "out", "vdd"], "stage2"),
    ("sky130_fd_pr__pfet_01v8", ["tail", "vbp", "vdd", "vdd"], "bias"),
    ("sky130_fd_pr__pfet_01v8", ["ibias", "ibias", "vdd", "vdd"], "bias"),
    ("sky130_fd_pr__res_high_po_2p85", ["vss", "s1", "vss"], "degeneration"),
    ("sky130_fd_pr__res_high_po_1p41", ["cz", "d2", "vss"], "stage2"),
    ("sky130_fd_pr__res_high_po_0p69", ["vbp", "ibias", "vss"], "bias"),
    ("sky130_fd_pr__pfet_01v8_lvt", ["tail", "tail", "tail", "tail"], "other"),
])
def test_opamp_devices_fall_in_their_groups(model, nets, group):
    assert opamp_group("x1", model, nets) == group


def test_unknown_opamp_device_fails():
    with pytest.raises(NoiseDataError, match="fits no group"):
        opamp_group("x1", "sky130_fd_pr__nfet_01v8", ["d1", "vbp", "vss", "vss"])


# BAD INPUTS

def test_truncated_file_fails(tmp_path):
    path = tmp_path / "short.raw"
    path.write_text("\n".join(RAW.read_text().splitlines()[:-3]) + "\n")
    with pytest.raises(NoiseDataError, match="values, expected 24"):
        read_raw(path)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_text(RAW.read_text().replace("6.000000000000000e-07", "6.0e-07x", 1))
    with pytest.raises(NoiseDataError, match="not a number"):
        read_raw(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(NoiseDataError, match="cannot read"):
        read_raw(tmp_path / "none.raw")


def test_parts_that_miss_the_total_fail():
    vectors = read_raw(RAW)
    del vectors["onoise.m.xlad.x3.msky130_fd_pr__pfet_01v8"]
    with pytest.raises(NoiseDataError, match="device noise adds to"):
        contributors(vectors, opamp_devices(CELLS))


def test_unknown_vector_fails():
    vectors = read_raw(RAW)
    vectors["onoise.q.xamp.q1"] = [0.0, 0.0]
    with pytest.raises(NoiseDataError, match="unknown noise vector"):
        contributors(vectors, opamp_devices(CELLS))


def test_opamp_device_missing_from_netlist_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS.read_text().replace("X19 ", "X20 "))
    with pytest.raises(NoiseDataError, match="x19 is not in the netlist"):
        contributors(read_raw(RAW), opamp_devices(cells))


# POST SCRIPT

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "autonul.noiseparts"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_post_prints_the_groups(tmp_path):
    (tmp_path / "noise_parts.raw").write_text(RAW.read_text())
    (tmp_path / "cells.spice").write_text(CELLS.read_text())
    (tmp_path / "run.log").write_text((CASES / "ngspice_run_tail.log").read_text())
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed.pop("run_s")) == pytest.approx(41.73)
    groups = {name[:-3]: float(value) for name, value in printed.items()}
    assert groups == pytest.approx(EXPECTED_NV, abs=1e-3)


def test_post_fails_without_the_run_time(tmp_path):
    (tmp_path / "noise_parts.raw").write_text(RAW.read_text())
    (tmp_path / "cells.spice").write_text(CELLS.read_text())
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "run.log" in done.stderr


def test_post_fails_without_its_netlist(tmp_path):
    (tmp_path / "noise_parts.raw").write_text(RAW.read_text())
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "noiseparts:" in done.stderr
