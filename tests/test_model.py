"""Tests of the model bench's parameter file, figure parsing and bow fit."""

from pathlib import Path

import pytest

from autonul import model

CASES = Path(__file__).resolve().parent / "cases"


def test_parameter_file_round_trip(tmp_path):
    params = model.read_parameters(CASES / "model_parameters_tt.txt")
    path = tmp_path / "params.txt"
    model.write_parameters(path, params)
    assert model.read_parameters(path) == pytest.approx(params)


def test_parameter_file_with_a_missing_parameter_fails(tmp_path):
    lines = (CASES / "model_parameters_tt.txt").read_text().splitlines(True)
    path = tmp_path / "short.txt"
    path.write_text("".join(lines[:-1]))
    with pytest.raises(model.ModelError, match="does not hold"):
        model.read_parameters(path)


def test_parameter_file_with_a_garbled_line_fails(tmp_path):
    text = (CASES / "model_parameters_tt.txt").read_text().replace("a0 ", "a0 x", 1)
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError, match="unreadable line"):
        model.read_parameters(path)


def test_figures_in_reads_numbers_and_rejects_garbage():
    assert model.figures_in("code = 2248\nnoise\noffset_uv = 25.1\n", "test") == {
        "code": 2248.0, "offset_uv": 25.1}
    with pytest.raises(model.ModelError, match="unreadable figure"):
        model.figures_in("offset_uv = nan?\n", "test")


def test_bow_fit_recovers_a_known_bow():
    params = model.read_parameters(CASES / "model_parameters_tt.txt")
    weights = [params[f"w{bit}"] for bit in range(12)]
    bow_a, bow_b = -1.1, 2.9
    offsets = {}
    for code in model.BOW_CODES:
        first, second, total = model.bow_basis(weights, code)
        offsets[code] = params["v0"] + total + bow_a * first + bow_b * second
    fitted_a, fitted_b, worst = model.fit_bow(params["v0"], weights, offsets)
    assert fitted_a == pytest.approx(bow_a, rel=1e-6)
    assert fitted_b == pytest.approx(bow_b, rel=1e-6)
    assert worst < 1e-12
