"""The 1000-offset record of the model, written to doc/record.rst.

It reads the last whole run: the model bench's mismatch samples at the typical corner,
and the nominal typical run of the model that the agree bench made. It draws 1000
offsets at code 0 from a normal distribution with the samples' mean and spread and a
fixed seed, and calibrates each one in the model with the nominal run's other
parameters.
"""

import argparse
import datetime
import random
import re
import statistics
import sys
from pathlib import Path

from autonul import model

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/autonul/spec"
OUT = ROOT / "build/record"
DOC = ROOT / "doc/record.rst"

COUNT = 1000
SEED = 20261224
LIMIT_UV = 200.0
COMMAND = "signoff run signoff/autonul.toml"

RUN_LINE = re.compile(r"^run (\d+) v0_mv (\S+) code (\d+) offset_signed_uv (\S+)$")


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


def read_runs(output, count):
    runs = []
    for line in output.splitlines():
        match = RUN_LINE.match(line.strip())
        if match:
            index, v0_mv, code, offset_uv = match.groups()
            runs.append((int(index), float(v0_mv), int(code), float(offset_uv)))
    if len(runs) != count or [run[0] for run in runs] != list(range(count)):
        raise model.ModelError(f"the model printed {len(runs)} runs of {count}")
    return runs


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def write_doc(path, nominal, samples, runs, date):
    mean = statistics.fmean(samples)
    spread = statistics.stdev(samples)
    within = [run for run in runs if abs(run[3]) <= LIMIT_UV]
    misses = [run for run in runs if abs(run[3]) > LIMIT_UV]
    worst = max(runs, key=lambda run: abs(run[3]))
    lines = [
        "Offset record of the model",
        "==========================",
        "",
        f"The real-number model calibrated {len(runs)} offsets. Each run draws the offset at "
        f"code 0 (v0) from a normal distribution with the mean and standard deviation of the "
        f"{len(samples)} mismatch samples of the model bench at the typical corner, with the "
        f"seed {SEED}. Every other parameter (the weights, the bow, the op-amp's gain and pole, "
        f"the comparator offset and the mode shift) is the nominal typical run's, from the agree "
        f"bench. The figures are from the model, fed by block runs on the extracted core.",
        "",
        "The record was made on " + date + " by::",
        "",
        f"    {COMMAND}",
        "    make record",
        "",
        *rst_table(["Figure", "Value"], [
            ["Samples behind the spread", str(len(samples))],
            ["Mean of v0 over the samples", f"{mean * 1e3:.3f} mV"],
            ["Standard deviation of v0", f"{spread * 1e3:.3f} mV"],
            ["Nominal v0", f"{nominal['v0'] * 1e3:.3f} mV"],
            ["Offsets calibrated", str(len(runs))],
            [f"Within {LIMIT_UV:.0f} uV after calibration", f"{len(within)} ({len(within) / len(runs):.1%})"],
            ["Worst offset after calibration", f"{worst[3]:.1f} uV (run {worst[0]}, v0 {worst[1]:.3f} mV)"],
        ]),
        "",
    ]
    if misses:
        lines += ["Runs outside the limit:", ""]
        lines += rst_table(["Run", "v0 (mV)", "Code", "Offset after calibration (uV)"],
                           [[str(i), f"{v:.4f}", str(c), f"{o:.2f}"] for i, v, c, o in misses])
    else:
        lines.append(f"No run ended outside {LIMIT_UV:.0f} uV.")
    lines.append("")
    path.write_text("\n".join(lines))
    return len(within), misses


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--doc", type=Path, default=DOC)
    args = parser.parse_args()
    try:
        nominal_path = RUNS / "agree/tt/model/model_parameters.txt"
        if not nominal_path.is_file():
            raise model.ModelError(f"{nominal_path} is missing; run {COMMAND} first")
        nominal = model.read_parameters(nominal_path)
        samples = sample_offsets(RUNS)
        mean, spread = statistics.fmean(samples), statistics.stdev(samples)
        draw = random.Random(SEED)
        offsets = [draw.gauss(mean, spread) for _ in range(COUNT)]

        OUT.mkdir(parents=True, exist_ok=True)
        (OUT / "offsets.txt").write_text("".join(f"{value:.9e}\n" for value in offsets))
        model.write_parameters(OUT / "model_parameters.txt", nominal)
        output = model.run_model(model.compile_model(OUT), OUT / "model_parameters.txt",
                                 OUT / "offsets.txt")
        (OUT / "runs.txt").write_text(output)
        runs = read_runs(output, COUNT)
    except model.ModelError as error:
        sys.exit(f"record: {error}")

    within, misses = write_doc(args.doc, nominal, samples, runs, datetime.date.today().isoformat())
    print(f"within_{LIMIT_UV:.0f}uv = {within} of {COUNT} ({within / COUNT:.1%})")
    for index, v0_mv, code, offset_uv in misses:
        print(f"miss run {index}: v0 {v0_mv:.4f} mV, code {code}, {offset_uv:.2f} uV")
    print(f"wrote {args.doc}")


if __name__ == "__main__":
    main()
