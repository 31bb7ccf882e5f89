"""Group the per-device output noise of the noise bench into the amplifier's contributors."""

import math
import os
import re
import sys
from pathlib import Path

from autonul.runtime import ElapsedError, folder_seconds

DATA_FILE = "noise_parts.raw"
NETLIST_FILE = "cells.spice"
FREQUENCY = 10e3

# total of one device: a MOS ends at its model, a resistor before _thermal or _1overf
MOS_TOTAL = re.compile(r"^onoise\.m\.(?P<path>.+)\.msky130_fd_pr__\w+$")
RESISTOR_TOTAL = re.compile(r"^onoise_(?P<path>r.+|r\w*)$")
PART = re.compile(r"(\.msky130_fd_pr__\w+\.\w+|_thermal|_1overf)$")

TRIM_PATH = {"xgm", "xlad", "xcol", "xmir", "xdrv"}
PLATE = {"rplate1", "rplate2", "rplate3", "rplate4", "rref", "rload"}
GROUPS = ("pair", "load", "degeneration", "stage2", "bias", "switches", "network",
          "plate", "trim_path", "other")


class NoiseDataError(ValueError):
    """The noise bench's data file or netlist is missing, short or unreadable."""


def read_raw(path):
    """Vectors of an ngspice ASCII rawfile of real data, as a name-to-list map."""
    try:
        lines = Path(path).read_text(encoding="ascii").splitlines()
    except OSError as error:
        raise NoiseDataError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise NoiseDataError(f"{path} is not an ASCII rawfile") from None

    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseDataError(f"{path}: no variable or point count in the header") from None
    if "complex" in header.get("Flags", ""):
        raise NoiseDataError(f"{path}: complex data, expected the real noise densities")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise NoiseDataError(f"{path}: bad variable line {line!r}")
        names.append(fields[1])
    if len(names) != count or lines[index + 1 + count:index + 2 + count] != ["Values:"]:
        raise NoiseDataError(f"{path}: {len(names)} of {count} variables before the values")

    numbers = []
    for line in lines[index + 2 + count:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise NoiseDataError(f"{path}: not a number in {line!r}") from None
    if len(numbers) != count * points:
        raise NoiseDataError(f"{path}: {len(numbers)} values, expected {count * points}")
    return {name: numbers[offset::count] for offset, name in enumerate(names)}


def opamp_devices(path):
    """Terminals and model of every device in the op-amp subcircuit, by lower-case name."""
    try:
        text = Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError):
        raise NoiseDataError(f"cannot read the netlist {path}") from None
    devices = {}
    inside = False
    for line in text.splitlines():
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == "opamp":
            inside = True
        elif fields[0] == ".ends":
            inside = False
        elif inside and fields[0].startswith("x"):
            model = next((field for field in fields[1:] if field.startswith("sky130_fd_pr__")), None)
            if model:
                nets = fields[1:fields.index(model)]
                devices[fields[0]] = (model, nets)
    if not devices:
        raise NoiseDataError(f"{path} holds no op-amp devices")
    return devices


def opamp_group(name, model, nets):
    """Contributor group of one op-amp device from its model and terminals."""
    if "res_high_po" in model:
        ends = set(nets[:2])
        if ends in ({"s1", "vss"}, {"s2", "vss"}):
            return "degeneration"
        if ends == {"cz", "d2"}:
            return "stage2"
        if ends == {"ibias", "vbp"}:
            return "bias"
    elif "fet" in model and len(nets) >= 4:
        drain, gate, source = nets[:3]
        channel = {drain, source}
        if drain == gate == source:
            return "other"
        if "pfet_01v8_lvt" in model and gate in ("inp", "inm"):
            return "pair"
        if "nfet" in model and gate == "d1":
            return "load"
        if "nfet" in model and gate == "d2":
            return "stage2"
        if "pfet" in model and gate == "vbp" and "out" in channel:
            return "stage2"
        if "pfet" in model and gate == "vbp" and "tail" in channel:
            return "bias"
        if "pfet" in model and gate == "ibias":
            return "bias"
    raise NoiseDataError(f"op-amp device {name} ({model} on {' '.join(nets)}) fits no group")


def device_group(path, devices):
    """Contributor group of a device from its flattened path."""
    fields = path.split(".")
    if fields[0] == "r" and len(fields) > 1:
        fields = fields[1:]
    if len(fields) == 1:
        return "plate" if fields[0] in PLATE else "other"
    instance, device = fields[0], fields[1]
    if instance == "xamp":
        if device not in devices:
            raise NoiseDataError(f"op-amp device {device} is not in the netlist")
        return opamp_group(device, *devices[device])
    if instance == "xsw":
        return "switches"
    if instance == "xfb":
        return "network"
    if instance in TRIM_PATH:
        return "trim_path"
    return "other"


def contributors(vectors, devices, frequency=FREQUENCY):
    """Input-referred density of each group and of the strings' thermal noise, in V/rtHz."""
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise NoiseDataError(f"no vector {name}")
    point = min(range(len(vectors["frequency"])),
                key=lambda k: abs(vectors["frequency"][k] - frequency))
    if abs(vectors["frequency"][point] / frequency - 1) > 1e-6:
        raise NoiseDataError(f"no point at {frequency:g} Hz")
    gain = vectors["onoise_spectrum"][point] / vectors["inoise_spectrum"][point]

    power = dict.fromkeys(GROUPS, 0.0)
    network_thermal = 0.0
    for name, values in vectors.items():
        if name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
            continue
        if PART.search(name):
            if name.startswith("onoise_r.xfb.") and name.endswith("_thermal"):
                network_thermal += values[point] ** 2
            continue
        match = MOS_TOTAL.match(name) or RESISTOR_TOTAL.match(name)
        if not match:
            raise NoiseDataError(f"unknown noise vector {name}")
        power[device_group(match["path"], devices)] += values[point] ** 2

    total = vectors["onoise_spectrum"][point] ** 2
    if not math.isclose(sum(power.values()), total, rel_tol=0.01):
        raise NoiseDataError(f"device noise adds to {math.sqrt(sum(power.values())):.4g} V/rtHz, "
                             f"the total is {math.sqrt(total):.4g}")
    result = {group: math.sqrt(value) / gain for group, value in power.items()}
    result["network_thermal"] = math.sqrt(network_thermal) / gain
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("noiseparts: SIGNOFF_DIR is not set")
    try:
        result = contributors(read_raw(Path(folder) / DATA_FILE),
                              opamp_devices(Path(folder) / NETLIST_FILE))
        seconds = folder_seconds(folder)
    except (NoiseDataError, ElapsedError) as error:
        sys.exit(f"noiseparts: {error}")
    for group, value in result.items():
        print(f"{group}_nv = {value * 1e9:.3f}")
    print(f"run_s = {seconds:.2f}")


if __name__ == "__main__":
    main()
