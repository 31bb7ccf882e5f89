import datetime
from pathlib import Path

import pytest

from autonul import model, record

CASES = Path(__file__).resolve().parent / "cases"
NOMINAL = model.read_parameters(CASES / "model_parameters_tt.txt")
SAMPLE_SHIFTS = (-1.2e-3, -0.4e-3, 0.0, 0.3e-3, 0.9e-3, 1.5e-3)   # V, added to v0


def run_line(index, v0_mv, code, offset_uv):
    return f"run {index} v0_mv {v0_mv:.6f} code {code} offset_signed_uv {offset_uv:.4f}\n"


def fake_spec(folder, shifts=SAMPLE_SHIFTS):
    """A spec folder of a whole run with the typical parameters and samples that differ in v0."""
    nominal = folder / "agree/tt/model"
    nominal.mkdir(parents=True)
    model.write_parameters(nominal / "model_parameters.txt", NOMINAL)
    for index, shift in enumerate(shifts):
        sample = folder / f"model/tt_sample_{index}"
        sample.mkdir(parents=True)
        model.write_parameters(sample / "model_parameters.txt", dict(NOMINAL, v0=NOMINAL["v0"] + shift))
    return folder


# FIGURES OF A DRAW

RUNS = [
    (0, -24.0, 2048, 25.0),
    (1, -30.0, 2049, -250.5),
    (2, -20.0, 2050, 201.0),
    (3, -25.0, 2048, -200.0),
]


@pytest.mark.parametrize("order", [1, -1])
def test_summary_gives_the_known_answer_in_either_order(order):
    figures = record.summary(RUNS[::order])
    assert figures["count"] == 4
    assert figures["within"] == 2
    assert figures["misses"] == [RUNS[1], RUNS[2]]
    assert figures["worst"] == RUNS[1]
    assert (figures["least_code"], figures["greatest_code"]) == (2048, 2050)
    assert figures["changing_bits"] == [1, 0]


@pytest.mark.parametrize("order", [1, -1])
def test_equal_worst_offsets_pick_the_lower_run(order):
    runs = [(0, -24.0, 2048, 10.0), (1, -23.0, 2047, 300.0), (2, -26.0, 2049, -300.0)]
    assert record.summary(runs[::order])["worst"] == runs[1]


def test_bits_text_names_the_fixed_bits():
    assert record.bits_text(list(range(11, -1, -1))) == "12 of 12"
    assert record.bits_text([9, 0]) == "2 of 12 (fixed: 11, 10, 8, 7, 6, 5, 4, 3, 2, 1)"


# MODEL OUTPUT

def test_read_runs_reads_every_run():
    output = "".join(run_line(*run) for run in RUNS) + "runs = 4\n"
    assert record.read_runs(output, 4) == RUNS


@pytest.mark.parametrize("output, count", [
    ("".join(run_line(*run) for run in RUNS[:3]), 4),
    ("".join(run_line(*run) for run in RUNS), 3),
    ("".join(run_line(*run) for run in (RUNS[1], RUNS[0], RUNS[2], RUNS[3])), 4),
])
def test_read_runs_with_a_wrong_count_or_order_fails(output, count):
    with pytest.raises(model.ModelError, match="runs of"):
        record.read_runs(output, count)


@pytest.mark.parametrize("line", [
    "run 1 v0_mv -30.0 code 2049 offset_signed_uv x\n",
    "run 1 v0_mv nan code 2049 offset_signed_uv -250.5\n",
    "run 1 v0_mv -30.0 code 2049\n",
])
def test_read_runs_with_a_garbled_line_fails(line):
    output = run_line(*RUNS[0]) + line + run_line(*RUNS[2]) + run_line(*RUNS[3])
    with pytest.raises(model.ModelError, match="unreadable run line"):
        record.read_runs(output, 4)


# DRAWS

def test_uniform_draw_is_seeded_and_spans_the_range():
    centre = NOMINAL["v0"]
    offsets = record.uniform_offsets(centre)
    assert offsets == record.uniform_offsets(centre)
    assert len(offsets) == record.COUNT
    assert all(abs(value - centre) <= record.UNIFORM_HALF_SPAN for value in offsets)
    assert min(offsets) < centre - 0.95 * record.UNIFORM_HALF_SPAN
    assert max(offsets) > centre + 0.95 * record.UNIFORM_HALF_SPAN
    assert record.UNIFORM_SEED != record.SEED


# WHOLE RECORD IN THE MODEL

def run_main(arguments):
    try:
        record.main([str(argument) for argument in arguments])
    except SystemExit as stop:
        return stop.code
    return 0


def test_record_from_a_fake_run(tmp_path, capsys):
    spec = fake_spec(tmp_path / "spec")
    doc = tmp_path / "record.rst"
    code = run_main(["--runs", spec, "--out", tmp_path / "out", "--doc", doc])
    printed = capsys.readouterr().out
    assert code == 0, printed

    text = doc.read_text()
    assert f"    {record.COMMAND}\n    make record\n" in text
    assert datetime.date.today().isoformat() in text
    assert "The figures are from the model" in text
    assert "Normal draw" in text and "Uniform draw" in text
    assert text.count("Least final code") == 2

    uniform = record.read_runs((tmp_path / "out/uniform_runs.txt").read_text(), record.COUNT)
    assert all(abs(run[1] * 1e-3 - NOMINAL["v0"]) <= record.UNIFORM_HALF_SPAN for run in uniform)
    assert record.summary(uniform)["changing_bits"] == list(range(11, -1, -1))
    record.read_runs((tmp_path / "out/runs.txt").read_text(), record.COUNT)

    lines = printed.splitlines()
    assert lines[0].startswith("normal within_200uv = ")
    assert any(line.startswith("uniform codes = ") for line in lines)
    assert lines[-1] == f"wrote {doc}"


@pytest.mark.parametrize("damage, message", [
    (lambda spec: (spec / "agree/tt/model/model_parameters.txt").unlink(), "is missing"),
    (lambda spec: (spec / "model/tt_sample_2/model_parameters.txt").unlink(), "is missing"),
    (lambda spec: (spec / "model/tt_sample_2/model_parameters.txt").write_text("v0 -0.02x\n"),
     "unreadable line"),
])
def test_record_with_a_missing_or_garbled_input_fails(tmp_path, damage, message):
    spec = fake_spec(tmp_path / "spec")
    damage(spec)
    doc = tmp_path / "record.rst"
    code = run_main(["--runs", spec, "--out", tmp_path / "out", "--doc", doc])
    assert code not in (0, None)
    assert message in str(code)
    assert not doc.exists()


def test_record_with_one_sample_fails(tmp_path):
    spec = fake_spec(tmp_path / "spec", shifts=(0.0,))
    code = run_main(["--runs", spec, "--out", tmp_path / "out", "--doc", tmp_path / "record.rst"])
    assert "fewer than two mismatch samples" in str(code)
