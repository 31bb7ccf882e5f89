#!/usr/bin/env python3
import argparse
import datetime
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

import results  # noqa: E402
from autonul.noiseparts import GROUPS  # noqa: E402

RUNS = ROOT / "build/signoff/autonul/spec"
DOC = ROOT / "doc/datasheet.rst"
COMMAND = "signoff run signoff/autonul.toml"
TYPICAL = "tt"

# RUN LOGS
# run.log also holds ngspice's own chatter, so only the wanted names are read
# there. post.log and command.log hold nothing but figures.
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
LOGS = (("run.log", False), ("post.log", True), ("command.log", True))

RUN_NAME = re.compile(r"^(?P<corner>[a-z0-9]+(?:_[a-z0-9]+)*?)(?P<settings>(?:_[a-z]+_-?\d+(?:\.\d+)?)*)$")
SETTING = re.compile(r"_([a-z]+)_(-?\d+(?:\.\d+)?)")
SETTING_NAMES = {"sample", "temp", "gain", "vdd"}

NOISE_LABELS = {
    "pair": "Input pair",
    "load": "NMOS load",
    "degeneration": "Load degeneration",
    "stage2": "Second stage",
    "bias": "Bias mirror",
    "switches": "Tap and calibration switches",
    "network": "Feedback network",
    "plate": "Hall plate, REF source and load",
    "trim_path": "Trim path (drivers, ladder, collectors, mirrors)",
    "other": "Other devices",
}


class DatasheetError(Exception):
    pass


def log_figures(path, names, strict):
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            if strict and line.strip():
                raise DatasheetError(f"{path}:{number}: unparsed line {line.strip()!r}")
            continue
        name, value = match.groups()
        if name not in names and not strict:
            continue
        if not NUMBER.match(value):
            raise DatasheetError(f"{path}:{number}: unparsed line {line.strip()!r}")
        if name in names:
            if name in found:
                raise DatasheetError(f"{path}:{number}: {name} printed twice")
            found[name] = value
    return found


def run_figures(folder, names):
    """The named figures of one run folder, as printed."""
    present = [(folder / log, strict) for log, strict in LOGS if (folder / log).is_file()]
    if not any(path.name != "post.log" for path, _ in present):
        raise DatasheetError(f"{folder}: no run.log or command.log")
    found = {}
    for path, strict in present:
        for name, value in log_figures(path, names, strict).items():
            if name in found:
                raise DatasheetError(f"{folder}: {name} printed in two logs")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{folder}: no line for {', '.join(missing)}")
    return found


def parse_run_name(name):
    match = RUN_NAME.match(name)
    if not match:
        raise DatasheetError(f"run folder {name!r} is not CORNER or CORNER_SETTING_VALUE")
    settings = {}
    for key, value in SETTING.findall(match["settings"]):
        if key not in SETTING_NAMES:
            raise DatasheetError(f"run folder {name!r}: unknown setting {key}")
        settings[key] = int(value) if re.fullmatch(r"-?\d+", value) else float(value)
    return match["corner"], settings


def bench_runs(spec, bench, names):
    """Figures of every run of one bench, as (corner, settings, figures)."""
    folder = spec / bench
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing")
    found = []
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        corner, settings = parse_run_name(run.name)
        found.append((corner, settings, run_figures(run, names)))
    if not found:
        raise DatasheetError(f"{folder} holds no runs")
    return found


# WHOLE-RUN TABLE
def characteristics(table, sources):
    """Rows of the specification table with the source of each figure."""
    rows = []
    for line in results.rewrite(table, sources)[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[-1].startswith("not measured"):
            stretch = " (stretch)" if cells[-1].endswith("(stretch)") else ""
            cells[-1] = f"not run, {sources[cells[0]]}{stretch}"
        rows.append(cells)
    return rows


def not_run(rows, sources, source):
    """True when every row of that source is listed as not run."""
    mine = [row for row in rows if sources[row[0]] == source]
    return bool(mine) and all(row[-1].startswith("not run") for row in mine)


def corner_names(config_path):
    config = tomllib.loads(config_path.read_text())
    include = config.get("include", [])
    corners = [corner["name"] for corner in config.get("corner", [])]
    for name in [include] if isinstance(include, str) else include:
        corners += [corner["name"] for corner in tomllib.loads((ROOT / name).read_text()).get("corner", [])]
    return corners


# RST
def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines


def replace_block(text, name, lines):
    begin, end = f".. begin {name}", f".. end {name}"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise DatasheetError(f"the datasheet needs exactly one '{begin}' and one '{end}' line")
    head, rest = text.split(begin, 1)
    body, tail = rest.split(end, 1)
    if "\n.. begin " in body:
        raise DatasheetError(f"block {name} holds another block")
    return head + begin + "\n\n" + "\n".join(lines) + "\n\n" + end + tail


def run_date(path):
    stamp = path.stat().st_mtime
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).date().isoformat()


# TABLES
def sample_order(runs):
    return sorted(runs, key=lambda run: run[1].get("sample", 0))


def spread(values):
    """Least and greatest of printed values, kept as printed."""
    ordered = sorted(values, key=float)
    return ordered[0], ordered[-1]


def before_trim(trim, corners):
    temps = sorted({settings["temp"] for _, settings, _ in trim if "temp" in settings})
    header = ["Corner"] + [f"Nominal, {temp} C" for temp in temps] + ["Samples", "Least of samples",
                                                                       "Greatest of samples"]
    rows = []
    for corner in corners:
        nominal = {settings["temp"]: figures["untrimmed_mv"]
                   for name, settings, figures in trim if name == corner and "temp" in settings}
        samples = [figures["untrimmed_mv"]
                   for name, settings, figures in trim if name == corner and "sample" in settings]
        if not nominal and not samples:
            continue
        row = [corner] + [nominal.get(temp, "not run") for temp in temps] + [str(len(samples) or "none")]
        row += list(spread(samples)) if samples else ["", ""]
        rows.append(row)
    return list_table(header, rows)


def after_trim(calib, model, corners):
    header = ["Corner", "Bench", "Source", "Nominal", "Samples", "Least of samples", "Greatest of samples"]
    rows = []
    for corner in corners:
        for bench, source, runs in (("calib", results.EXTRACTED, calib), ("model", results.SOURCE["model"], model)):
            if runs is None:
                if any(name == corner for name, _, _ in calib):
                    rows.append([corner, bench, source, "not run", "", "", ""])
                continue
            mine = [(settings, figures["offset_signed_uv"]) for name, settings, figures in runs if name == corner]
            if not mine:
                continue
            nominal = [value for settings, value in mine if "sample" not in settings]
            samples = [value for settings, value in mine if "sample" in settings]
            row = [corner, bench, source, nominal[0] if nominal else "none", str(len(samples) or "none")]
            row += list(spread(samples)) if samples else ["", ""]
            rows.append(row)
    return list_table(header, rows)


def samples_at(runs, corner, name):
    return {settings["sample"]: figures[name]
            for found, settings, figures in runs if found == corner and "sample" in settings}


def typical_samples(trim, calib, model, corner):
    before = samples_at(trim, corner, "untrimmed_mv")
    whole = samples_at(calib, corner, "offset_signed_uv")
    modelled = samples_at(model, corner, "offset_signed_uv") if model is not None else {}
    header = ["Sample", "Before trim (mV), trim", "After trim (uV), calib", "After trim (uV), model"]
    rows = []
    for sample in sorted(set(before) | set(whole) | set(modelled)):
        rows.append([str(sample), before.get(sample, "not run"), whole.get(sample, "not run"),
                     modelled.get(sample, "not run")])
    return list_table(header, rows)


def drift_summary(drift):
    rows = []
    for name, label in (("drift_cold_uv", "Change at -40 C"), ("drift_hot_uv", "Change at 125 C"),
                        ("drift_uv", "Worst change")):
        values = [(figures[name], settings.get("sample")) for _, settings, figures in drift]
        least = min(values, key=lambda value: float(value[0]))
        greatest = max(values, key=lambda value: float(value[0]))
        rows.append([label, least[0], str(least[1]), greatest[0], str(greatest[1])])
    return list_table(["Figure (uV)", "Least", "Sample", "Greatest", "Sample"], rows)


def drift_samples(drift, trim):
    """Drift of each run beside the untrimmed offset that the trim bench reads for the same draw."""
    untrimmed = {(corner, settings.get("sample")): figures["untrimmed_mv"]
                 for corner, settings, figures in trim if settings.get("temp", 27) == 27}
    rows = [[corner, str(settings.get("sample", "nominal")),
             untrimmed.get((corner, settings.get("sample")), "not run"), figures["code"],
             figures["cal_offset_uv"], figures["drift_cold_uv"], figures["drift_hot_uv"], figures["drift_uv"]]
            for corner, settings, figures in sample_order(drift)]
    return list_table(["Corner", "Sample", "Untrimmed offset (mV)", "Code", "Offset magnitude at 27 C (uV)",
                       "Change at -40 C (uV)", "Change at 125 C (uV)", "Worst (uV)"], rows)


SPAN_FIGURES = ["range_mv", "ladder_bias_code0_ua", "gmref_idd_ua", "gmref_divider_ua"]


def span_table(trim, corners):
    """Correction half span, ladder bias and gmref's currents of the nominal trim runs by temperature."""
    rows = []
    for corner in corners:
        mine = sorted((settings["temp"], figures) for name, settings, figures in trim
                      if name == corner and "temp" in settings)
        rows += [[corner, str(temp)] + [figures[name] for name in SPAN_FIGURES] for temp, figures in mine]
    if not rows:
        raise DatasheetError("no nominal trim run at any temperature")
    return list_table(["Corner", "Temperature (C)", "Half span (mV)", "Ladder bias (uA)",
                       "gmref supply (uA)", "Divider from REF (uA)"], rows)


CHAIN_CODES = (0, 2048, 4095)
CHAIN_TEMPERATURES = ("m40c", "27c", "125c")


def chain_table(spec, corners):
    """Trim chain gain at codes 0, 2048 and 4095 and three temperatures, from the nominal trim runs."""
    names = [f"chain_gain_code{code}_{temp}" for code in CHAIN_CODES for temp in CHAIN_TEMPERATURES]
    names += [f"chain_gain_drift_code{code}_pct" for code in CHAIN_CODES]
    runs = []
    for run in sorted(path for path in (spec / "trim").iterdir() if path.is_dir()):
        corner, settings = parse_run_name(run.name)
        if "sample" not in settings:
            runs.append((corner, settings.get("temp", ""), run_figures(run, names)))
    rows = []
    for corner in corners:
        for _, temp, figures in sorted((run for run in runs if run[0] == corner), key=lambda run: str(run[1])):
            rows += [[corner, str(temp), str(code)]
                     + [figures[f"chain_gain_code{code}_{name}"] for name in CHAIN_TEMPERATURES]
                     + [figures[f"chain_gain_drift_code{code}_pct"]] for code in CHAIN_CODES]
    if not rows:
        raise DatasheetError("no nominal trim run prints the chain gain")
    return list_table(["Corner", "Run temperature (C)", "Code", "Gain at -40 C", "Gain at 27 C",
                       "Gain at 125 C", "Largest change (%)"], rows)


def startup_table(calib, supply, corners):
    """Time for VBT to settle within 5 mV after the supply ramp, in calib (10 us ramp) and supply (50 us)."""
    rows = []
    for corner in corners:
        for bench, ramp, runs in (("calib", "10", calib), ("supply", "50", supply)):
            values = [figures["gmref_settle_us"] for name, settings, figures in runs
                      if name == corner and "sample" not in settings]
            if values:
                rows.append([corner, bench, ramp] + list(spread(values)))
    if not rows:
        raise DatasheetError("no calib or supply run reports gmref_settle_us")
    return list_table(["Corner", "Bench", "Supply ramp (us)", "Least (us)", "Greatest (us)"], rows)


GAINS = (4, 8, 16, 32)


def gain_table(closed, corners):
    """Closed-loop gain at each setting, nominal runs of the closed bench by corner and temperature."""
    rows = []
    for corner in corners:
        mine = sorted((settings.get("temp", 0), figures) for name, settings, figures in closed
                      if name == corner and "sample" not in settings)
        rows += [[corner, str(temp)] + [figures[f"gain{gain}"] for gain in GAINS] for temp, figures in mine]
    if not rows:
        raise DatasheetError("no closed run at any corner")
    return list_table(["Corner", "Temperature (C)"] + [f"Setting {gain}" for gain in GAINS], rows)


def calib_gain_table(calib, corners):
    """Gain that the calib bench's 1 mV step measures, nominal and over the mismatch samples."""
    rows = []
    for corner in corners:
        mine = [(settings, figures["gain"]) for name, settings, figures in calib if name == corner]
        if not mine:
            continue
        nominal = [value for settings, value in mine if "sample" not in settings]
        samples = [value for settings, value in mine if "sample" in settings]
        row = [corner, nominal[0] if nominal else "none", str(len(samples) or "none")]
        row += list(spread(samples)) if samples else ["", ""]
        rows.append(row)
    return list_table(["Corner", "Nominal", "Samples", "Least of samples", "Greatest of samples"], rows)


def noise_table(noise, corners):
    by_corner = {corner: figures for corner, settings, figures in noise if not settings}
    present = [corner for corner in corners if corner in by_corner]
    if not present:
        raise DatasheetError("no noise run at a corner's own conditions")
    rows = [["Total, input-referred"] + [by_corner[corner]["vn_nv"] for corner in present]]
    rows += [[NOISE_LABELS[group]] + [by_corner[corner][f"{group}_nv"] for corner in present]
             for group in GROUPS]
    return list_table(["Contributor (nV/rtHz)"] + present, rows)


def blocks(spec, config_path=results.CONFIG):
    """Every generated block of the datasheet, from one whole-run folder."""
    table_path = spec / "table.md"
    if not table_path.is_file():
        raise DatasheetError(f"{table_path} is missing; run {COMMAND} first")
    try:
        sources = results.specs(config_path)
        rows = characteristics(table_path.read_text(), sources)
    except ValueError as error:
        raise DatasheetError(f"{table_path}: {error}") from None
    corners = corner_names(config_path)

    trim = bench_runs(spec, "trim", ["untrimmed_mv"] + SPAN_FIGURES)
    calib = bench_runs(spec, "calib", ["offset_signed_uv", "gain", "gmref_settle_us"])
    supply = bench_runs(spec, "supply", ["gmref_settle_us"])
    closed = bench_runs(spec, "closed", [f"gain{gain}" for gain in GAINS])
    if (spec / "model").is_dir() or not not_run(rows, sources, results.SOURCE["model"]):
        model = bench_runs(spec, "model", ["offset_signed_uv"])
    else:
        model = None
    drift = bench_runs(spec, "drift", ["code", "cal_offset_uv", "drift_cold_uv", "drift_hot_uv", "drift_uv"])
    noise = bench_runs(spec, "noise", ["vn_nv"] + [f"{group}_nv" for group in GROUPS])
    for runs in (trim, calib, supply, closed, model or [], drift, noise):
        strays = sorted({corner for corner, _, _ in runs} - set(corners))
        if strays:
            raise DatasheetError(f"runs at corners that the configuration does not have: {', '.join(strays)}")

    date = run_date(table_path)
    return {
        "run": textwrap.wrap(f"The tables come from the whole run ``{COMMAND}`` of {date}. "
                             "Benches that this run did not simulate are listed as not run.", 76),
        "characteristics": list_table(
            ["Characteristic", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"],
            rows, widths=[34, 9, 8, 7, 12, 8, 8, 14]),
        "gains": gain_table(closed, corners),
        "calib_gains": calib_gain_table(calib, corners),
        "before_trim": before_trim(trim, corners),
        "after_trim": after_trim(calib, model, corners),
        "typical_samples": typical_samples(trim, calib, model, TYPICAL),
        "drift_summary": drift_summary(drift),
        "drift_samples": drift_samples(drift, trim),
        "span": span_table(trim, corners),
        "chain": chain_table(spec, corners),
        "gmref_startup": startup_table(calib, supply, corners),
        "noise": noise_table(noise, corners),
    }


def main():
    parser = argparse.ArgumentParser(description="Fill the datasheet's tables from a whole signoff run.")
    parser.add_argument("spec", nargs="?", type=Path, default=RUNS,
                        help="the run's spec folder (default build/signoff/autonul/spec)")
    parser.add_argument("--doc", type=Path, default=DOC)
    args = parser.parse_args()
    try:
        text = args.doc.read_text()
        for name, lines in blocks(args.spec).items():
            text = replace_block(text, name, lines)
    except (DatasheetError, OSError) as error:
        sys.exit(f"datasheet: {error}")
    args.doc.write_text(text)
    print(f"wrote {args.doc}")


if __name__ == "__main__":
    main()
