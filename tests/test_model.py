"""Tests of the model bench's parameters, model equations, block deck and the agree bench's shift."""

import re
from pathlib import Path

import pytest

from autonul import agree, model

CASES = Path(__file__).resolve().parent / "cases"


def expected_residual(params, code):
    """The model's residual at a code, from its equations."""
    bits = [bit for bit in range(12) if code >> bit & 1]
    if 11 in bits:
        return params["v0"] + params["w11"] + sum(params[f"u{bit}"] for bit in bits if bit < 11)
    if 10 in bits:
        return params["v0"] + params["w10"] + sum(params[f"t{bit}"] for bit in bits if bit < 10)
    total, above = params["v0"], 0.0
    for bit in reversed(bits):
        weight = params[f"w{bit}"]
        total += weight + (params[f"t{bit}"] - weight) * above / params["w10"]
        above += weight
    return total


# PARAMETER FILE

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


# PARAMETERS FROM THE BLOCK RUNS

def synthetic_points(offset):
    """Block points with the follower offset given by a function of the code."""
    points = {f"follower_{code}": offset(code) for code in model.FOLLOWER_CODES}
    points.update({"a0": 2000.0, "p1": 3.3e4, "rail_0": -0.68, "rail_4095": 1.04,
                   "amplifier_2048": offset(2048) + 1e-6, "gain_2048": 31.5,
                   "amplifier_3072": offset(3072) + 2e-6, "gain_3072": 31.5, "comparator": 1e-3})
    return points


def test_parameters_take_the_steps_on_top_of_bits_11_and_10():
    points = synthetic_points(lambda code: -15e-3 + 7e-6 * code + 1e-9 * code * code)
    params = model.parameters(points)
    offset = lambda code: points[f"follower_{code}"]
    assert params["v0"] == offset(0)
    for bit in range(12):
        assert params[f"w{bit}"] == pytest.approx(offset(1 << bit) - offset(0), abs=1e-15)
    for bit in range(11):
        assert params[f"u{bit}"] == pytest.approx(offset(2048 + (1 << bit)) - offset(2048), abs=1e-15)
    for bit in range(10):
        assert params[f"t{bit}"] == pytest.approx(offset(1024 + (1 << bit)) - offset(1024), abs=1e-15)
    assert set(params) == set(model.PARAMETERS)


def test_check_codes_are_not_fitted_and_cover_both_halves():
    fitted = set(model.SINGLE_CODES + model.UPPER_CODES + model.LOWER_CODES + model.SHIFT_CODES)
    assert not fitted & set(model.CHECK_CODES)
    assert len([code for code in model.CHECK_CODES if code < 2048]) >= 2
    assert any(code < 1024 for code in model.CHECK_CODES)
    assert any(1024 < code < 2048 for code in model.CHECK_CODES)
    assert len(set(model.FOLLOWER_CODES)) == len(model.FOLLOWER_CODES)


# BLOCK DECK

def test_block_deck_table_and_sweep_match_the_follower_codes():
    text = (model.ROOT / "benches/model_blocks.inc").read_text()
    table = re.search(r"pwl\(v\(trimindex\),(.*?)\)\s*$", text, re.DOTALL | re.MULTILINE).group(1)
    pairs = [(int(index), int(code)) for index, code in re.findall(r"(\d+),(\d+)", table)]
    assert [index for index, _ in pairs] == list(range(len(pairs)))
    codes = tuple(code for _, code in pairs)
    assert codes == model.FOLLOWER_CODES + (4095,)
    last = len(model.FOLLOWER_CODES) - 1
    assert f"dc vindex 0 {last} 1" in text
    assert f"let index = {last + 1} * $code / 4095" in text
    foreach = re.search(r"^foreach code ((?:\d+ ?)+)$", text, re.MULTILINE).group(1)
    assert tuple(int(code) for code in foreach.split()) == model.FOLLOWER_CODES
    low, high = (model.FOLLOWER_CODES.index(code) for code in model.SHIFT_CODES)
    assert f"foreach index {low} {high}" in text


def test_block_deck_runs_given_commands_before_the_block_runs():
    deck = model.block_deck("header.spice", "cells.spice", ["alter r1 resistance = 2k"]).splitlines()
    assert deck.index("alter r1 resistance = 2k") < deck.index(f".include {model.BLOCKS}")
    assert deck[deck.index("alter r1 resistance = 2k") - 1] == ".control"
    assert ".control" not in model.block_deck("header.spice", "cells.spice")


def test_block_points_of_a_sample_are_read():
    points = model.read_points(CASES / "block_points_tt_sample1.txt")
    assert set(points) == {f"follower_{code}" for code in model.FOLLOWER_CODES} | set(model.OTHER_POINTS)


def test_comparator_offset_inside_the_bisection_range_is_taken():
    points = model.read_points(CASES / "block_points_tt_sample1.txt")
    assert model.parameters(points)["vc"] == points["comparator"]


@pytest.mark.parametrize("offset", [47.8125e-3, -47.8125e-3])
def test_comparator_offset_at_the_edge_of_the_bisection_fails(offset):
    # block runs of tt sample 1, written by the model's block deck, with the
    # comparator's figure replaced by the one that an offset beyond 48 mV gives
    points = model.read_points(CASES / "block_points_tt_sample1.txt")
    points["comparator"] = offset
    with pytest.raises(model.ModelError, match="edge"):
        model.parameters(points)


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


@pytest.mark.parametrize("code", [2048 + 32 + 1, 2048 + 1024 + 256, 2211, 2688])
def test_codes_with_bit_11_sum_the_steps_on_top_of_bit_11(compiled, code):
    params = write_case(compiled)
    residual, _ = model.at_code(compiled, code)
    assert residual == pytest.approx(expected_residual(params, code), abs=1e-10)
    lower = params["v0"] + sum(params[f"w{bit}"] for bit in range(11) if code >> bit & 1)
    assert abs(residual - lower - params["w11"]) > 1e-6


@pytest.mark.parametrize("code", [1024 + 64 + 8 + 2, 1640, 2047])
def test_codes_with_bit_10_alone_sum_the_steps_on_top_of_bit_10(compiled, code):
    params = write_case(compiled)
    residual, _ = model.at_code(compiled, code)
    expected = params["v0"] + params["w10"] + sum(params[f"t{bit}"] for bit in range(10) if code >> bit & 1)
    assert residual == pytest.approx(expected, abs=1e-10)
    assert residual == pytest.approx(expected_residual(params, code), abs=1e-10)


@pytest.mark.parametrize("bit", range(12))
def test_a_bit_alone_gives_its_weight(compiled, bit):
    params = write_case(compiled)
    residual, _ = model.at_code(compiled, 1 << bit)
    assert residual == pytest.approx(params["v0"] + params[f"w{bit}"], abs=1e-10)


@pytest.mark.parametrize("code", [3, 708, 1023])
def test_codes_below_1024_move_each_step_toward_its_step_on_top_of_bit_10(compiled, code):
    params = write_case(compiled)
    residual, _ = model.at_code(compiled, code)
    assert residual == pytest.approx(expected_residual(params, code), abs=1e-10)
    plain = params["v0"] + sum(params[f"w{bit}"] for bit in range(10) if code >> bit & 1)
    assert residual != pytest.approx(plain, abs=1e-9)


def test_codes_below_1024_add_up_when_the_steps_do_not_move(compiled):
    weights = model.read_parameters(CASES / "model_parameters_tt.txt")
    params = write_case(compiled, **{f"t{bit}": weights[f"w{bit}"] for bit in range(10)})
    residual, _ = model.at_code(compiled, 1023)
    assert residual == pytest.approx(params["v0"] + sum(params[f"w{bit}"] for bit in range(10)), abs=1e-10)


def test_codes_below_1024_follow_a_chain_whose_gain_moves_with_its_current(compiled):
    # Ladder currents of radix 1.77 into a chain with offset h(s) = s + k s^2, whose
    # steps on top of bit 10 are 2% smaller than from code 0. The plain sum of
    # the weights misses such a chain by several w0 at 1023.
    currents = [1.77 ** bit * 13e-3 / 1.77 ** 11 for bit in range(12)]
    k = -0.01 / currents[10]
    chain = lambda current: current + k * current * current
    v0 = -15e-3
    params = write_case(compiled, v0=v0,
                        **{f"w{bit}": chain(currents[bit]) for bit in range(12)},
                        **{f"t{bit}": chain(currents[10] + currents[bit]) - chain(currents[10])
                           for bit in range(10)})
    for code in (300, 511, 708, 1023):
        exact = v0 + chain(sum(currents[bit] for bit in range(10) if code >> bit & 1))
        plain = v0 + sum(params[f"w{bit}"] for bit in range(10) if code >> bit & 1)
        residual, _ = model.at_code(compiled, code)
        assert abs(residual - exact) < 0.05 * params["w0"]
        assert abs(residual - exact) < 0.1 * abs(plain - exact)


def test_check_error_is_the_worst_check_code(compiled):
    write_case(compiled)
    points = {f"follower_{code}": model.at_code(compiled, code)[0] for code in model.CHECK_CODES}
    errors = [7e-6, -3e-6, 2e-6, -1e-6]
    for code, error in zip(model.CHECK_CODES, errors):
        points[f"follower_{code}"] += error
    assert model.check_error(compiled, points) == pytest.approx(7e-6, abs=1e-9)
    points[f"follower_{model.CHECK_CODES[0]}"] -= 7e-6
    points[f"follower_{model.CHECK_CODES[-1]}"] -= 11e-6
    assert model.check_error(compiled, points) == pytest.approx(12e-6, abs=1e-9)


def test_code_outside_the_range_fails(compiled):
    write_case(compiled)
    with pytest.raises(model.ModelError, match="outside 0 to 4095"):
        model.at_code(compiled, 4096)


# THRESHOLD SHIFT OF THE AGREE BENCH

def test_shifted_devices_are_the_op_amp_inputs_on_inm():
    # units drawn with either terminal as drain, a dummy, the INP side, a
    # continuation line and a comparator whose own INM input must stay untouched
    assert agree.input_devices(CASES / "opamp_inputs_extracted.spice") == ["x19", "x37", "x42", "x51"]


def test_netlist_without_the_op_amp_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt comparator VDD VSS INP INM CLK Q\n.ends\n")
    with pytest.raises(agree.AgreeError, match="no opamp"):
        agree.input_devices(netlist)


def test_op_amp_without_inm_inputs_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt opamp VDD VSS INP INM OUT IBIAS VBP D1 D2\n"
                       "X1 D2 INP tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=2\n.ends\n")
    with pytest.raises(agree.AgreeError, match="gate on INM"):
        agree.input_devices(netlist)


def test_shift_adds_to_the_delvto_of_each_device():
    commands = agree.shift_commands(["x19", "x37"], "xdut.xamp", 0.004)
    assert commands == [
        "let delvto_shifted = @m.xdut.xamp.x19.msky130_fd_pr__pfet_01v8_lvt[delvto] + 0.004",
        "alter m.xdut.xamp.x19.msky130_fd_pr__pfet_01v8_lvt delvto = $&delvto_shifted",
        "let delvto_shifted = @m.xdut.xamp.x37.msky130_fd_pr__pfet_01v8_lvt[delvto] + 0.004",
        "alter m.xdut.xamp.x37.msky130_fd_pr__pfet_01v8_lvt delvto = $&delvto_shifted",
    ]


def test_whole_deck_alters_the_devices_before_the_transient():
    commands = agree.shift_commands(["x19"], agree.WHOLE_OPAMP, 0.004)
    deck = agree.whole_deck("header.spice", "cells.spice", commands).splitlines()
    control = deck.index(".control")
    assert deck[control + 1:control + 3] == commands
    assert control + 2 < next(index for index, line in enumerate(deck) if line.startswith("tran "))
    assert not any("delvto" in line for line in agree.whole_deck("header.spice", "cells.spice").splitlines())
