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


# RESIDUAL IN THE MODEL

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    model.compile_model(folder)
    return folder


def write_case(folder, **changes):
    params = model.read_parameters(CASES / "model_parameters_tt.txt")
    params.update(changes)
    model.write_parameters(folder / "model_parameters.txt", params)
    return params


@pytest.mark.parametrize("code", [2048 + 32 + 1, 2048 + 1024 + 256])
def test_codes_with_bit_11_sum_the_upper_weights(compiled, code):
    params = write_case(compiled, bow_a=0.0, bow_b=0.0)
    expected = params["v0"] + params["w11"] + sum(params[f"u{bit}"] for bit in range(11) if code >> bit & 1)
    residual, _ = model.at_code(compiled, code)
    assert residual == pytest.approx(expected, abs=1e-10)
    lower = params["v0"] + sum(params[f"w{bit}"] for bit in range(11) if code >> bit & 1)
    assert abs(residual - lower - params["w11"]) > 1e-6


@pytest.mark.parametrize("code", [1023, 1536])
def test_codes_below_2048_sum_the_single_bit_weights_and_the_bow(compiled, code):
    params = write_case(compiled)
    weights = [params[f"w{bit}"] for bit in range(12)]
    first, second, total = model.bow_basis(weights, code)
    expected = params["v0"] + total + params["bow_a"] * first + params["bow_b"] * second
    residual, _ = model.at_code(compiled, code)
    assert residual == pytest.approx(expected, abs=1e-10)


def test_check_error_is_the_worst_check_code(compiled):
    params = write_case(compiled)
    points = {f"follower_{code}": model.at_code(compiled, code)[0] for code in model.CHECK_CODES}
    first, second = model.CHECK_CODES
    points[f"follower_{first}"] += 7e-6
    points[f"follower_{second}"] -= 3e-6
    assert model.check_error(compiled, points) == pytest.approx(7e-6, abs=1e-9)
    points[f"follower_{first}"] -= 7e-6
    points[f"follower_{second}"] -= 9e-6
    assert model.check_error(compiled, points) == pytest.approx(12e-6, abs=1e-9)


def test_code_outside_the_range_fails(compiled):
    write_case(compiled)
    with pytest.raises(model.ModelError, match="outside 0 to 4095"):
        model.at_code(compiled, 4096)


def test_comparator_offset_inside_the_bisection_range_is_taken():
    points = model.read_points(CASES / "block_points_tt_sample1.txt")
    params, _ = model.parameters(points)
    assert params["vc"] == points["comparator"]


@pytest.mark.parametrize("offset", [47.8125e-3, -47.8125e-3])
def test_comparator_offset_at_the_edge_of_the_bisection_fails(offset):
    # block runs of tt sample 1, written by the model's block deck, with the
    # comparator's figure replaced by the one that an offset beyond 48 mV gives
    points = model.read_points(CASES / "block_points_tt_sample1.txt")
    points["comparator"] = offset
    with pytest.raises(model.ModelError, match="edge"):
        model.parameters(points)
