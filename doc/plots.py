#!/usr/bin/env python3
import argparse
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
from autonul import model, record, trimgap  # noqa: E402

RUNS = ROOT / "build/signoff/autonul/spec"
RECORD = ROOT / "build/record/runs.txt"
OUT = ROOT / "doc"

WIDTH = 8.0  # inches at 100 dpi
DPI = 100
BITS = 12
GAINS = (4, 8, 16, 32)
WINDOW = 0.5e-3  # half width of the correction plot around zero

# The wave file does not carry rst_n, so its release is the one that benches/whole.inc
# drives.
RESET_RELEASE = 60e-6

CALIB_RUN = ("calib", "tt", "calib_wave.txt")
TRIM_RUN = ("trim", "tt_temp_27", "trim_points.txt")
CLOSED_RUN = "tt_temp_27"
CALIB_COLUMNS = (["time", "v(out)", "v(ref)", "v(done)", "v(xdut.strobe)", "v(vdd)", "v(xdut.vbt)"]
                 + [f"v(t{bit})" for bit in range(BITS)])
STARTUP_END = 100e-6
DRIFT_LIMIT = 100
CLOSED_COLUMNS = ["frequency", "response"]
VDD_PARAM = re.compile(r"^\.param\s+vdd\s*=\s*([0-9.]+)\s*$", re.MULTILINE)


class PlotError(Exception):
    pass


# INPUTS
def locate(folders, bench, run, name):
    """A bench's file in the first of the run folders that holds that bench."""
    for folder in folders:
        if (folder / bench).is_dir():
            path = folder / bench / run / name
            if not path.is_file():
                raise PlotError(f"{path} is missing")
            return path
    raise PlotError(f"no {bench} runs in {', '.join(map(str, folders))}")


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path, encoding="ascii") as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    if header != names:
        raise PlotError(f"{path}: columns {' '.join(header)}, expected {' '.join(names)}")
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise PlotError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: values that are not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def deck_vdd(run_folder):
    match = VDD_PARAM.search((run_folder / "run.sp").read_text()) if (run_folder / "run.sp").is_file() else None
    if not match:
        raise PlotError(f"{run_folder}/run.sp has no '.param vdd' line")
    return float(match.group(1))


def origin(path):
    """Which run made a file in SPEC/BENCH/RUN/, for the caption."""
    date = datasheet.run_date(path)
    spec = path.parents[2]
    owner = spec.resolve().parent.name
    if owner == "autonul":
        return f"the whole run ``signoff run signoff/autonul.toml`` of {date}"
    if owner.startswith("autonul.sim."):
        return f"the run ``signoff sim signoff/autonul.toml {owner.removeprefix('autonul.sim.')}`` of {date}"
    return f"the runs in {spec} of {date}"


# PLOTS
def figure(rows=1, heights=None):
    return plt.subplots(rows, 1, figsize=(WIDTH, 5.0), sharex=True, squeeze=False,
                        gridspec_kw={"height_ratios": heights} if heights else None)


def finish(fig, axis, xlabel, ylabel, path, legend="upper left"):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc=legend, fontsize=9)
    save(fig, path)


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def plot_calibration(path, out):
    wave = read_columns(path, CALIB_COLUMNS)
    vdd = deck_vdd(path.parent)
    time_ms = wave["time"] * 1e3
    code = sum((wave[f"v(t{bit})"] > vdd / 2).astype(int) << bit for bit in range(BITS))
    done_at = np.flatnonzero(wave["v(done)"] > vdd / 2)
    if done_at.size == 0:
        raise PlotError(f"{path}: DONE never rises")
    done_ms = time_ms[done_at[0]]
    after_release = done_ms - RESET_RELEASE * 1e3

    fig, axes = figure(3, [3, 1, 2])
    residual, done, trim = axes[:, 0]
    residual.plot(time_ms, (wave["v(out)"] - wave["v(ref)"]) * 1e3, linewidth=0.6)
    residual.set_yscale("symlog", linthresh=1.0)
    ticks = [-1000, -100, -10, -1, 0, 1, 10, 100, 1000]
    residual.set_yticks(ticks, [str(tick) for tick in ticks])
    residual.set_ylabel("OUT - REF (mV)")
    done.plot(time_ms, wave["v(done)"], linewidth=0.8)
    done.set_ylabel("DONE (V)")
    trim.step(time_ms, code, where="post", linewidth=0.8)
    trim.set_ylabel("TRIM code")
    trim.set_ylim(0, 1 << BITS)
    trim.set_xlabel("time (ms)")
    for axis in axes[:, 0]:
        axis.axvline(RESET_RELEASE * 1e3, color="tab:green", linestyle="--", linewidth=0.8)
        axis.axvline(done_ms, color="tab:red", linestyle=":", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
    residual.legend(["OUT - REF", "reset release", f"DONE, {after_release:.3f} ms after release"],
                    loc="lower left", bbox_to_anchor=(0, 1), ncol=3, frameon=False, fontsize=9)
    save(fig, out)


def plot_startup(path, out):
    wave = read_columns(path, CALIB_COLUMNS)
    early = wave["time"] <= STARTUP_END
    if np.count_nonzero(early) < 2:
        raise PlotError(f"{path}: no points in the first {STARTUP_END * 1e6:g} us")
    time_us = wave["time"][early] * 1e6

    fig, axes = figure()
    axis = axes[0, 0]
    axis.plot(time_us, wave["v(vdd)"][early], linewidth=0.8, label="VDD")
    axis.plot(time_us, wave["v(xdut.vbt)"][early], linewidth=0.8, label="VBT (gmref)")
    axis.axvline(RESET_RELEASE * 1e6, color="tab:green", linestyle="--", linewidth=0.8, label="reset release")
    finish(fig, axis, "time (us)", "voltage (V)", out, legend="lower right")


def plot_drift(drift, out):
    """Offset change at -40 and 125 C against the untrimmed offset, one point a mismatch sample."""
    fig, axes = figure()
    axis = axes[0, 0]
    for key, label in (("drift_cold_uv", "-40 C"), ("drift_hot_uv", "125 C")):
        axis.plot([point["untrimmed_mv"] for point in drift], [point[key] for point in drift],
                  "o", markersize=4, label=label)
    for side in (-1, 1):
        axis.axhline(side * DRIFT_LIMIT, color="tab:red", linestyle="--", linewidth=0.8,
                     label=f"row limit +/-{DRIFT_LIMIT:.0f} uV" if side > 0 else None)
    finish(fig, axis, "untrimmed offset at 27 C (mV)", "offset change after a 27 C calibration (uV)", out,
           legend="best")


def drift_points(folders):
    """Drift and untrimmed offset of every mismatch sample at tt, from the drift and trim runs."""
    for folder in folders:
        if (folder / "drift").is_dir() and (folder / "trim").is_dir():
            drift = datasheet.bench_runs(folder, "drift", ["drift_cold_uv", "drift_hot_uv"])
            trim = datasheet.bench_runs(folder, "trim", ["untrimmed_mv"])
            untrimmed = {settings["sample"]: figures["untrimmed_mv"]
                         for corner, settings, figures in trim if corner == "tt" and "sample" in settings}
            points = []
            for corner, settings, figures in drift:
                if corner != "tt" or "sample" not in settings:
                    continue
                if settings["sample"] not in untrimmed:
                    raise PlotError(f"{folder}: no trim run for tt sample {settings['sample']}")
                points.append({"untrimmed_mv": float(untrimmed[settings["sample"]]),
                               "drift_cold_uv": float(figures["drift_cold_uv"]),
                               "drift_hot_uv": float(figures["drift_hot_uv"])})
            if not points:
                raise PlotError(f"{folder}: no drift run of a tt sample")
            return folder / "drift", points
    raise PlotError(f"no drift and trim runs in {', '.join(map(str, folders))}")


def plot_correction(path, out):
    try:
        offsets = trimgap.read_points(path)
    except trimgap.TrimDataError as error:
        raise PlotError(str(error)) from None
    base, high = offsets[0], offsets[trimgap.FULL]
    bit_weights = trimgap.weights(offsets)
    gap = trimgap.largest_gap(base, bit_weights, base, high)
    sums = np.sort(np.array(trimgap.code_sums(base, bit_weights)))
    near = sums[np.abs(sums) <= WINDOW]
    if near.size < 2:
        raise PlotError(f"{path}: fewer than two code sums within {WINDOW * 1e3:g} mV of zero")

    fig, axes = figure()
    axis = axes[0, 0]
    axis.step(np.arange(near.size), near * 1e6, where="mid", marker=".", markersize=3, linewidth=0.8,
              label=f"code sums, largest gap in the window {gap * 1e6:.1f} uV")
    axis.axhline(0, color="black", linewidth=0.5)
    finish(fig, axis, f"rank among the code sums within +/-{WINDOW * 1e3:g} mV", "input-referred correction (uV)", out)


def plot_closed_loop(folder, out):
    fig, axes = figure()
    axis = axes[0, 0]
    for gain in GAINS:
        curve = read_columns(folder / f"closed_gain{gain}.txt", CLOSED_COLUMNS)
        if np.any(curve["response"] <= 0):
            raise PlotError(f"{folder / f'closed_gain{gain}.txt'}: response at or below zero")
        axis.semilogx(curve["frequency"], 20 * np.log10(curve["response"]), label=f"gain {gain}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("closed-loop gain (dB)")
    axis.set_ylim(-20, 40)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower left", fontsize=9)
    save(fig, out)


def plot_record(path, out):
    try:
        runs = record.read_runs(path.read_text(), record.COUNT)
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    except model.ModelError as error:
        raise PlotError(f"{path}: {error}") from None
    offsets = np.array([run[3] for run in runs])

    fig, axes = figure()
    axis = axes[0, 0]
    span = max(record.LIMIT_UV * 1.2, np.max(np.abs(offsets)))
    axis.hist(offsets, bins=np.linspace(-span, span, 61), label=f"{len(runs)} runs")
    for side in (-1, 1):
        axis.axvline(side * record.LIMIT_UV, color="tab:red", linestyle="--", linewidth=0.8,
                     label=f"limit +/-{record.LIMIT_UV:.0f} uV" if side > 0 else None)
    axis.set_xlabel("offset after calibration (uV)")
    axis.set_ylabel("runs")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper left", fontsize=9)
    save(fig, out)


# CAPTIONS
def caption_block(entries, missing_record):
    lines = []
    for name, text in entries:
        lines += [f".. figure:: {name}", "   :width: 100%", ""]
        lines += textwrap.wrap(text, 76, initial_indent="   ", subsequent_indent="   ") + [""]
    if missing_record:
        lines += textwrap.wrap("The histogram of the model's offset record is not drawn, because "
                               "doc/plots.py ran with --no-record. ``make record`` writes the record "
                               "that it needs.", 76)
    while lines and not lines[-1]:
        lines.pop()
    return lines


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from signoff runs.")
    parser.add_argument("runs", nargs="*", type=Path, default=[RUNS],
                        help="spec folders of the runs, searched in order for each bench "
                             "(default build/signoff/autonul/spec)")
    parser.add_argument("--record", type=Path, default=RECORD, help="runs.txt of make record")
    parser.add_argument("--no-record", action="store_true", help="leave the record histogram out")
    parser.add_argument("--out", type=Path, default=OUT, help="folder for the PNGs")
    parser.add_argument("--doc", type=Path, default=datasheet.DOC)
    args = parser.parse_args()

    try:
        calib = locate(args.runs, *CALIB_RUN)
        trim = locate(args.runs, *TRIM_RUN)
        closed = locate(args.runs, "closed", CLOSED_RUN, "closed_gain32.txt")
        if not args.no_record and not args.record.is_file():
            raise PlotError(f"{args.record} is missing; run make record or pass --no-record")

        args.out.mkdir(parents=True, exist_ok=True)
        plot_calibration(calib, args.out / "plot_calibration.png")
        plot_correction(trim, args.out / "plot_correction.png")
        plot_closed_loop(closed.parent, args.out / "plot_closed_loop.png")
        plot_startup(calib, args.out / "plot_startup.png")
        drift_folder, drift = drift_points(args.runs)
        plot_drift(drift, args.out / "plot_drift.png")
        entries = [
            ("plot_calibration.png",
             "Calibration transient at tt, gain 32, inputs at REF through the Hall plate model. "
             "OUT - REF is drawn on a scale that is linear within 1 mV and logarithmic beyond, and the "
             "code is read from TRIM[11:0] at VDD/2. The 1 mV input step at 1.5 ms measures the gain. "
             "Whole circuit with every leaf extracted, from "
             f"{origin(calib)}."),
            ("plot_correction.png",
             "Correction values near zero at tt, 27 C, as sums of the single-bit weights of the trim "
             "bench, sorted. The legend gives the largest gap inside the whole correction window. "
             f"Every leaf extracted, from {origin(trim)}."),
            ("plot_closed_loop.png",
             "Closed-loop response at each gain setting at tt, 27 C, into 10 pF parallel 20 kOhm, "
             "from a differential signal at the Hall plate's sense contacts. Every leaf extracted, from "
             f"{origin(closed)}."),
            ("plot_startup.png",
             "Supply ramp and gmref's output VBT in the calibration transient at tt. VBT is up well "
             "before the reset release, and later trim edges kick it for a few microseconds. Whole "
             f"circuit with every leaf extracted, from {origin(calib)}."),
            ("plot_drift.png",
             "Offset change at -40 and 125 C with the code held from a 27 C calibration, against the "
             f"untrimmed offset of the same mismatch sample at tt ({len(drift)} samples). Every leaf extracted, "
             f"from {origin(next(path for path in drift_folder.iterdir() if path.is_dir()) / 'run.log')}."),
        ]
        if not args.no_record:
            plot_record(args.record, args.out / "plot_record.png")
            entries.append(("plot_record.png",
                            f"Offsets after calibration of the normal draw of the model's {record.COUNT}-offset record, "
                            f"with the specification's limit. Model, from ``make record`` of "
                            f"{datasheet.run_date(args.record)}."))

        text = datasheet.replace_block(args.doc.read_text(), "plots", caption_block(entries, args.no_record))
    except (PlotError, datasheet.DatasheetError, OSError) as error:
        sys.exit(f"plots: {error}")
    args.doc.write_text(text)
    for name, _ in entries:
        print(f"wrote {args.out / name}")


if __name__ == "__main__":
    main()
