"""The offset record of the model, written to doc/record.rst.

It reads the last whole run: the model bench's mismatch samples at the typical corner,
and the nominal typical run of the model that the agree bench made. It calibrates two
seeded draws of 1000 offsets at code 0 in the model with the nominal run's other
parameters: a normal draw with the samples' mean and spread, and a uniform draw over
10 mV either side of the nominal offset, wide enough to keep and clear every bit.
"""

import argparse
import datetime
import math
import random
import re
import statistics
import sys
from pathlib import Path

from autonul import model
from autonul.trimgap import BITS

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/autonul/spec"
OUT = ROOT / "build/record"
DOC = ROOT / "doc/record.rst"

COUNT = 1000
SEED = 20261224
UNIFORM_SEED = 7919
UNIFORM_HALF_SPAN = 10.0e-3   # V
LIMIT_UV = 200.0
COMMAND = "signoff run signoff/autonul.toml"

RUN_LINE = re.compile(r"^run (\d+) v0_mv (\S+) code (\d+) offset_signed_uv (\S+)$")


# INPUTS

def sample_offsets(runs):
    """v0 of every mismatch sample at tt, in volts, from the samples' parameter files."""
    values = []
    for folder in sorted((runs / "model").glob("tt_sample_*")):
        params = folder / "model_parameters.txt"
        if not params.is_file():
            raise model.ModelError(f"{params} is missing; run {COMMAND} first")
        values.append(model.read_parameters(params)["v0"])
    if len(values) < 2:
        raise model.ModelError(f"fewer than two mismatch samples in {runs}; run {COMMAND} first")
    return values


def nominal_parameters(runs):
    path = runs / "agree/tt/model/model_parameters.txt"
    if not path.is_file():
        raise model.ModelError(f"{path} is missing; run {COMMAND} first")
    return model.read_parameters(path)


# DRAWS

def normal_offsets(samples, count=COUNT, seed=SEED):
    draw = random.Random(seed)
    mean, spread = statistics.fmean(samples), statistics.stdev(samples)
    return [draw.gauss(mean, spread) for _ in range(count)]


def uniform_offsets(centre, count=COUNT, seed=UNIFORM_SEED):
    draw = random.Random(seed)
    return [centre + draw.uniform(-UNIFORM_HALF_SPAN, UNIFORM_HALF_SPAN) for _ in range(count)]


# RUNS

def read_runs(output, count):
    """The model's 'run' lines, numbered 0 to count - 1 in order, as (run, v0_mv, code, offset_uv)."""
    runs = []
    for line in output.splitlines():
        line = line.strip()
        if not line.startswith("run "):
            continue
        match = RUN_LINE.match(line)
        if not match:
            raise model.ModelError(f"the model printed an unreadable run line {line!r}")
        index, v0_mv, code, offset_uv = match.groups()
        try:
            values = (float(v0_mv), float(offset_uv))
        except ValueError:
            raise model.ModelError(f"the model printed an unreadable run line {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise model.ModelError(f"the model printed an unreadable run line {line!r}")
        runs.append((int(index), values[0], int(code), values[1]))
    if len(runs) != count or [run[0] for run in runs] != list(range(count)):
        raise model.ModelError(f"the model printed {len(runs)} runs of {count}")
    return runs


def calibrate_offsets(image, params_path, offsets, out, name, count):
    """Calibrate each offset in the model; the offsets and the model's output are kept in out."""
    offsets_path = out / f"{name}offsets.txt"
    offsets_path.write_text("".join(f"{value:.9e}\n" for value in offsets))
    output = model.run_model(image, params_path, offsets_path)
    (out / f"{name}runs.txt").write_text(output)
    return read_runs(output, count)


# FIGURES

def summary(runs):
    """Fraction within the limit, misses, worst run, code range and the bits that change."""
    if not runs:
        raise model.ModelError("no runs to summarise")
    codes = [run[2] for run in runs]
    return {
        "count": len(runs),
        "within": sum(1 for run in runs if abs(run[3]) <= LIMIT_UV),
        "misses": sorted(run for run in runs if abs(run[3]) > LIMIT_UV),
        # the lower run number wins a tie, so that the order of the runs does not matter
        "worst": max(runs, key=lambda run: (abs(run[3]), -run[0])),
        "least_code": min(codes),
        "greatest_code": max(codes),
        "changing_bits": [bit for bit in reversed(range(BITS))
                          if any(code >> bit & 1 for code in codes)
                          and not all(code >> bit & 1 for code in codes)],
    }


def bits_text(changing):
    fixed = [bit for bit in reversed(range(BITS)) if bit not in changing]
    text = f"{len(changing)} of {BITS}"
    if fixed:
        text += " (fixed: " + ", ".join(str(bit) for bit in fixed) + ")"
    return text


def draw_lines(figures):
    count = figures["count"]
    worst = figures["worst"]
    return [
        ["Offsets calibrated", str(count)],
        [f"Within {LIMIT_UV:.0f} uV after calibration",
         f"{figures['within']} ({figures['within'] / count:.1%})"],
        ["Worst offset after calibration", f"{worst[3]:.1f} uV (run {worst[0]}, v0 {worst[1]:.3f} mV)"],
        ["Least final code", str(figures["least_code"])],
        ["Greatest final code", str(figures["greatest_code"])],
        ["Bits set in some final codes and clear in others", bits_text(figures["changing_bits"])],
    ]


def miss_lines(figures):
    if not figures["misses"]:
        return [f"No run ended outside {LIMIT_UV:.0f} uV.", ""]
    return ["Runs outside the limit:", "",
            *rst_table(["Run", "v0 (mV)", "Code", "Offset after calibration (uV)"],
                       [[str(i), f"{v:.4f}", str(c), f"{o:.2f}"] for i, v, c, o in figures["misses"]]),
            ""]


# DOCUMENT

def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def write_doc(path, nominal, samples, normal_runs, uniform_runs, date):
    mean = statistics.fmean(samples)
    spread = statistics.stdev(samples)
    normal = summary(normal_runs)
    uniform = summary(uniform_runs)
    low = (nominal["v0"] - UNIFORM_HALF_SPAN) * 1e3
    high = (nominal["v0"] + UNIFORM_HALF_SPAN) * 1e3
    lines = [
        "Offset record of the model",
        "==========================",
        "",
        f"The real-number model calibrated two draws of {COUNT} offsets at code 0 (v0). Every "
        f"other parameter (the weights and steps, the op-amp's gain and pole, the comparator "
        f"offset and the mode shift) is the nominal typical run's, from the agree bench. The "
        f"figures are from the model, fed by block runs with every leaf extracted.",
        "",
        "The record was made on " + date + " by::",
        "",
        f"    {COMMAND}",
        "    make record",
        "",
        "Normal draw",
        "-----------",
        "",
        f"Each v0 is drawn from a normal distribution with the mean and standard deviation of "
        f"the {len(samples)} mismatch samples of the model bench at the typical corner, with "
        f"the seed {SEED}.",
        "",
        *rst_table(["Figure", "Value"], [
            ["Samples behind the spread", str(len(samples))],
            ["Mean of v0 over the samples", f"{mean * 1e3:.3f} mV"],
            ["Standard deviation of v0", f"{spread * 1e3:.3f} mV"],
            ["Nominal v0", f"{nominal['v0'] * 1e3:.3f} mV"],
            *draw_lines(normal),
        ]),
        "",
        *miss_lines(normal),
        "Uniform draw",
        "------------",
        "",
        f"Each v0 is drawn evenly from {low:.3f} mV to {high:.3f} mV, the nominal v0 with "
        f"{UNIFORM_HALF_SPAN * 1e3:.0f} mV either side, with the seed {UNIFORM_SEED}. It is "
        f"there to make the search keep and clear every bit, and the last row of the table "
        f"gives the bits that ended both set and clear.",
        "",
        *rst_table(["Figure", "Value"], draw_lines(uniform)),
        "",
        *miss_lines(uniform),
    ]
    path.write_text("\n".join(lines))
    return normal, uniform


# COMMAND

def make_record(runs, out, count=COUNT):
    """Both draws calibrated in the model; the nominal parameters, samples and runs."""
    nominal = nominal_parameters(runs)
    samples = sample_offsets(runs)
    out.mkdir(parents=True, exist_ok=True)
    params_path = out / "model_parameters.txt"
    model.write_parameters(params_path, nominal)
    image = model.compile_model(out)
    normal_runs = calibrate_offsets(image, params_path, normal_offsets(samples, count), out, "", count)
    uniform_runs = calibrate_offsets(image, params_path, uniform_offsets(nominal["v0"], count), out,
                                     "uniform_", count)
    return nominal, samples, normal_runs, uniform_runs


def print_draw(name, figures):
    count = figures["count"]
    print(f"{name} within_{LIMIT_UV:.0f}uv = {figures['within']} of {count} ({figures['within'] / count:.1%})")
    print(f"{name} codes = {figures['least_code']} to {figures['greatest_code']}")
    for index, v0_mv, code, offset_uv in figures["misses"]:
        print(f"{name} miss run {index}: v0 {v0_mv:.4f} mV, code {code}, {offset_uv:.2f} uV")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--runs", type=Path, default=RUNS, help="spec folder of the whole run")
    parser.add_argument("--out", type=Path, default=OUT, help="folder for the model's runs")
    args = parser.parse_args(argv)
    try:
        nominal, samples, normal_runs, uniform_runs = make_record(args.runs, args.out)
    except model.ModelError as error:
        sys.exit(f"record: {error}")

    normal, uniform = write_doc(args.doc, nominal, samples, normal_runs, uniform_runs,
                                datetime.date.today().isoformat())
    print_draw("normal", normal)
    print_draw("uniform", uniform)
    print(f"wrote {args.doc}")


if __name__ == "__main__":
    main()
