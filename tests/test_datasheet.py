import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc/datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

CASES = ROOT / "tests/cases"
RUN = CASES / "datasheet_run"
MODEL_ROW = "Offset after calibration for every mismatch sample"


@pytest.fixture
def whole_run(tmp_path):
    folder = tmp_path / "spec"
    shutil.copytree(RUN, folder)
    return folder


def cells(lines):
    """Rows of a generated list-table, as lists of cells."""
    rows = []
    for line in lines:
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif line.startswith("     -"):
            rows[-1].append(line[len("     - "):])
    return rows


# RUN LOGS

def test_figures_are_read_among_ngspice_lines():
    figures = datasheet.run_figures(RUN / "calib/tt", ["offset_signed_uv", "code"])
    assert figures == {"offset_signed_uv": "-27.112", "code": "2248"}


def test_post_script_figures_join_the_deck_figures():
    figures = datasheet.run_figures(RUN / "trim/tt_temp_27", ["untrimmed_mv", "ladder_vsd_code0_v"])
    assert figures == {"untrimmed_mv": "-0.5246", "ladder_vsd_code0_v": "0.57173"}


def test_command_log_is_read_whole(tmp_path):
    shutil.copy(CASES / "datasheet_model_command.log", tmp_path / "command.log")
    assert datasheet.run_figures(tmp_path, ["offset_signed_uv"]) == {"offset_signed_uv": "-28.1393"}


@pytest.mark.parametrize("case, log, message", [
    ("datasheet_calib_missing.log", "run.log", "no line for offset_signed_uv"),
    ("datasheet_calib_unparsed.log", "run.log", "unparsed line 'offset_signed_uv = -27.1.12'"),
    ("datasheet_model_fatal.log", "command.log", "unparsed line 'model: the model failed:'"),
])
def test_bad_log_fails(tmp_path, case, log, message):
    shutil.copy(CASES / case, tmp_path / log)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.run_figures(tmp_path, ["offset_signed_uv"])


def test_figure_printed_twice_fails(tmp_path):
    text = (RUN / "calib/tt/run.log").read_text()
    (tmp_path / "run.log").write_text(text + "offset_signed_uv = 3.5\n")
    with pytest.raises(datasheet.DatasheetError, match="printed twice"):
        datasheet.run_figures(tmp_path, ["offset_signed_uv"])


def test_folder_without_a_log_fails(tmp_path):
    shutil.copy(RUN / "trim/tt_temp_27/post.log", tmp_path / "post.log")
    with pytest.raises(datasheet.DatasheetError, match="no run.log or command.log"):
        datasheet.run_figures(tmp_path, ["untrimmed_mv"])


@pytest.mark.parametrize("name, corner, settings", [
    ("tt", "tt", {}),
    ("ss_cold", "ss_cold", {}),
    ("ss_cold_temp_-40", "ss_cold", {"temp": -40}),
    ("tt_sample_3", "tt", {"sample": 3}),
    ("ff_hot_gain_16_temp_125", "ff_hot", {"gain": 16, "temp": 125}),
])
def test_run_names(name, corner, settings):
    assert datasheet.parse_run_name(name) == (corner, settings)


@pytest.mark.parametrize("name", ["tt_colour_3", "TT", "tt_sample_"])
def test_unknown_run_name_fails(name):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_run_name(name)


# TABLES

@pytest.mark.parametrize("values", [["-2.1", "1.3", "-0.5"], ["1.3", "-0.5", "-2.1"]])
def test_spread_keeps_the_printed_values_in_both_orders(values):
    assert datasheet.spread(values) == ("-2.1", "1.3")


def test_block_is_replaced_between_its_markers():
    text = "Head\n\n.. begin noise\n\nold\n\n.. end noise\n\nTail\n"
    assert datasheet.replace_block(text, "noise", ["new"]) == "Head\n\n.. begin noise\n\nnew\n\n.. end noise\n\nTail\n"


@pytest.mark.parametrize("text", ["Head\n.. begin noise\n", "A\n.. begin noise\n.. end noise\n.. begin noise\n.. end noise\n"])
def test_missing_or_repeated_marker_fails(text):
    with pytest.raises(datasheet.DatasheetError, match="exactly one"):
        datasheet.replace_block(text, "noise", ["new"])


def test_whole_run_without_the_model_lists_it_as_not_run(whole_run):
    blocks = datasheet.blocks(whole_run)
    rows = {row[0]: row for row in cells(blocks["characteristics"])}
    assert [row[-1] for name, row in rows.items() if name.startswith(MODEL_ROW)] == ["not run, model"]
    assert rows[next(name for name in rows if name.startswith("Input-referred noise"))][-1] == \
        "missed, every leaf extracted (stretch)"
    after = cells(blocks["after_trim"])
    assert after[1] == ["tt", "calib", "every leaf extracted", "-27.112", "2", "-22.5162", "-18.6588"]
    assert after[2][:4] == ["tt", "model", "model", "not run"]
    before = cells(blocks["before_trim"])
    assert before[0][1:3] == ["Nominal, -40 C", "Nominal, 27 C"]
    assert before[1] == ["tt", "-0.5300", "-0.5246", "2", "-0.4351", "0.2277"]
    assert cells(blocks["drift_summary"])[3] == ["Worst change", "57.3578", "1", "106.57", "2"]
    assert "``signoff run signoff/autonul.toml``" in " ".join(blocks["run"])


def test_measured_model_row_without_model_runs_fails(whole_run):
    table = whole_run / "table.md"
    lines = table.read_text().splitlines()
    lines = [line.replace("|  | uV |  |  |  | not measured |", "| 30.1 | uV | tt sample 4 | 2.0 | 30.1 | met |")
             if MODEL_ROW in line else line for line in lines]
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="model is missing"):
        datasheet.blocks(whole_run)


def test_model_runs_fill_their_column(whole_run):
    for sample, text in ((1, "offset_signed_uv = -28.1393\n"), (2, "offset_signed_uv = -31.5\n")):
        folder = whole_run / f"model/tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    blocks = datasheet.blocks(whole_run)
    assert cells(blocks["after_trim"])[2] == ["tt", "model", "model", "none", "2", "-31.5", "-28.1393"]
    assert [row[3] for row in cells(blocks["typical_samples"])[1:]] == ["-28.1393", "-31.5"]


@pytest.mark.parametrize("remove", ["drift/tt_sample_2/run.log", "noise/tt/post.log", "table.md", "calib"])
def test_missing_input_fails(whole_run, remove):
    path = whole_run / remove
    shutil.rmtree(path) if path.is_dir() else path.unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.blocks(whole_run)


def test_run_at_an_unknown_corner_fails(whole_run):
    (whole_run / "calib/tt_sample_2").rename(whole_run / "calib/slow_sample_2")
    with pytest.raises(datasheet.DatasheetError, match="corners that the configuration does not have: slow"):
        datasheet.blocks(whole_run)


def test_gain_tables_give_every_setting_by_temperature(whole_run):
    blocks = datasheet.blocks(whole_run)
    assert cells(blocks["gains"]) == [
        ["Corner", "Temperature (C)", "Setting 4", "Setting 8", "Setting 16", "Setting 32"],
        ["tt", "-40", "3.9836", "7.9439", "15.795", "31.277"],
        ["tt", "27", "3.9917", "7.972", "15.888", "31.566"],
        ["tt", "125", "4.0088", "8.0293", "16.075", "32.147"],
    ]
    assert cells(blocks["calib_gains"])[1] == ["tt", "31.558", "2", "31.558", "31.558"]


@pytest.mark.parametrize("log, line, name", [
    ("closed/tt_temp_27/run.log", "gain16 = 15.888\n", "gain16"),
    ("supply/tt/run.log", "gmref_settle_us = 49.862\n", "gmref_settle_us"),
])
def test_run_without_a_figure_fails(whole_run, log, line, name):
    path = whole_run / log
    path.write_text(path.read_text().replace(line, ""))
    with pytest.raises(datasheet.DatasheetError, match=f"no line for {name}"):
        datasheet.blocks(whole_run)


def test_span_table_gives_the_nominal_trim_runs_by_temperature(whole_run):
    rows = cells(datasheet.blocks(whole_run)["span"])
    assert rows[0][:3] == ["Corner", "Temperature (C)", "Half span (mV)"]
    assert [row[:2] for row in rows[1:]] == [["tt", "-40"], ["tt", "27"]]
    assert rows[2][3:] == ["2.7686", "8.6737", "0.82289"]


def test_chain_table_gives_each_code_of_the_nominal_trim_runs(whole_run):
    rows = cells(datasheet.blocks(whole_run)["chain"])
    assert rows[0][:3] == ["Corner", "Run temperature (C)", "Code"]
    assert [row[:3] for row in rows[1:4]] == [["tt", "-40", "0"], ["tt", "-40", "2048"], ["tt", "-40", "4095"]]
    assert rows[5][3:] == ["0.999981", "1.00024", "1.00031", "0.0258938"]


def test_chain_table_needs_the_gain_of_every_nominal_run(whole_run):
    log = whole_run / "trim/tt_temp_27/run.log"
    log.write_text(log.read_text().replace("chain_gain_code4095_125c = 0.99988\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="no line for chain_gain_code4095_125c"):
        datasheet.blocks(whole_run)


def test_startup_table_gives_calib_and_supply(whole_run):
    rows = cells(datasheet.blocks(whole_run)["gmref_startup"])
    assert rows[1] == ["tt", "calib", "10", "9.974", "9.974"]
    assert rows[2] == ["tt", "supply", "50", "49.862", "49.862"]


def test_drift_rows_carry_the_untrimmed_offset_of_the_same_sample(whole_run):
    rows = cells(datasheet.blocks(whole_run)["drift_samples"])
    assert rows[0][:3] == ["Corner", "Sample", "Untrimmed offset (mV)"]
    assert [row[:3] for row in rows[1:]] == [["tt", "1", "-0.4351"], ["tt", "2", "0.2277"]]
