import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

from autonul.trimgap import (BITS, FULL, MULTI_CODES, POINT_CODES, TrimDataError, code_sums,
                             figures, largest_gap, read_points, superposition, weights)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
LSB = 40e-6

# tt, 27 C run of the trim bench (trim_points_tt.txt), typed in from the file
TT_V0 = -2.47783901690e-02
TT_V1 = -2.47278578394e-02
TT_V4095 = 2.369629470085e-02
TT_V2047 = 2.532376240111e-03
TT_SUM_2047 = 3.49256921120e-03


def geometric(radix):
    return [LSB * radix ** bit for bit in range(BITS)]


def offsets_from(base, bit_weights):
    """The trim points of an ideal, additive DAC."""
    offsets = {0: base, FULL: base + sum(bit_weights)}
    for bit, weight in enumerate(bit_weights):
        offsets[1 << bit] = base + weight
    for code in MULTI_CODES:
        offsets[code] = base + sum(weight for bit, weight in enumerate(bit_weights)
                                   if code >> bit & 1)
    return offsets


def brute_gap(base, bit_weights):
    """Largest gap from every code's bits, independent of code_sums."""
    sums = sorted(base + sum(weight for bit, weight in enumerate(bit_weights) if code >> bit & 1)
                  for code in range(1 << len(bit_weights)))
    return max(upper - lower for lower, upper in zip(sums, sums[1:]))


# SYNTHETIC WEIGHTS

def test_sub_binary_gap_is_the_lsb():
    bit_weights = geometric(1.77)
    # every weight is below the sum of the lower ones plus the LSB, so no step exceeds w0
    for bit in range(1, BITS):
        assert bit_weights[bit] <= sum(bit_weights[:bit]) + bit_weights[0]
    result = figures(offsets_from(-21e-3, bit_weights))
    assert result["gap"] == pytest.approx(LSB, rel=1e-9)
    assert result["gap"] == pytest.approx(brute_gap(-21e-3, bit_weights), rel=1e-9)


def test_super_binary_gap_is_the_missing_code_step():
    bit_weights = geometric(2.1)
    msb_step = bit_weights[-1] - sum(bit_weights[:-1])
    closed_form = LSB * (2.1 ** 11 - (2.1 ** 11 - 1) / 1.1)
    assert msb_step == pytest.approx(closed_form, rel=1e-12)
    result = figures(offsets_from(-21e-3, bit_weights))
    assert result["gap"] == pytest.approx(closed_form, rel=1e-9)
    assert result["gap"] - LSB == pytest.approx(closed_form - LSB, rel=1e-9)
    assert result["gap"] > 300 * LSB
    assert result["gap"] == pytest.approx(brute_gap(-21e-3, bit_weights), rel=1e-9)


def test_small_window_by_hand():
    # sums 0, 1, 3, 4
    assert code_sums(0.0, [1.0, 3.0]) == [0.0, 1.0, 3.0, 4.0]
    assert largest_gap(0.0, [1.0, 3.0], 0.0, 4.0) == 2.0
    assert largest_gap(0.0, [1.0, 3.0], 0.0, 3.5) == 2.0
    assert largest_gap(0.0, [1.0, 3.0], 0.0, 2.0) == 1.0
    assert largest_gap(0.0, [1.0, 3.0], 4.0, 0.0) == 2.0
    with pytest.raises(ValueError):
        largest_gap(0.0, [1.0, 3.0], 1.5, 2.5)


# ORDER

@pytest.mark.parametrize("radix", [1.77, 2.1])
def test_weight_order_does_not_matter(radix):
    bit_weights = geometric(radix)
    permuted = bit_weights[:]
    random.Random(7).shuffle(permuted)
    assert permuted not in (bit_weights, bit_weights[::-1])
    low, high = -21e-3, -21e-3 + sum(bit_weights)
    expected = largest_gap(low, bit_weights, low, high)
    assert largest_gap(low, bit_weights[::-1], low, high) == pytest.approx(expected, rel=1e-12)
    assert largest_gap(low, permuted, low, high) == pytest.approx(expected, rel=1e-12)


def test_single_large_step_is_found_in_any_position():
    # one unequal weight makes exactly one step of 5 uV, the rest are 1 uV or less
    bit_weights = [1e-6 * 2 ** bit for bit in range(BITS)]
    bit_weights[6] += 4e-6
    expected = 5e-6
    for order in (bit_weights, bit_weights[::-1]):
        assert largest_gap(0.0, order, 0.0, sum(order)) == pytest.approx(expected, rel=1e-9)


def test_file_order_does_not_matter(tmp_path):
    lines = (CASES / "trim_points_tt.txt").read_text().splitlines()
    reverse = tmp_path / "reverse.txt"
    reverse.write_text("\n".join(reversed(lines)) + "\n")
    assert figures(read_points(reverse)) == figures(read_points(CASES / "trim_points_tt.txt"))


# RANGE AND COVER

@pytest.mark.parametrize("low, high, cover", [
    (-20e-3, 15e-3, 15e-3),
    (-15e-3, 20e-3, 15e-3),
    (2e-3, 30e-3, -2e-3),
    (-30e-3, -1e-3, -1e-3),
])
def test_cover_takes_the_nearer_end(low, high, cover):
    bit_weights = [w * (high - low) / sum(geometric(1.77)) for w in geometric(1.77)]
    result = figures(offsets_from(low, bit_weights))
    assert result["cover"] == pytest.approx(cover, rel=1e-9)
    assert result["range"] == pytest.approx((high - low) / 2, rel=1e-9)


def test_weights_are_differences_from_code_zero():
    offsets = offsets_from(-10e-3, geometric(1.77))
    assert weights(offsets) == pytest.approx(geometric(1.77), rel=1e-9)


# SUPERPOSITION

def test_additive_dac_has_no_superposition_error():
    assert superposition(offsets_from(-21e-3, geometric(1.77))) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("low_code, high_code", [(2047, 3072), (3072, 2047)])
def test_superposition_takes_the_worst_point_of_either_sign(low_code, high_code):
    # 0.96 mV below the weights' sum at one code, 0.39 mV above at the other
    offsets = offsets_from(-21e-3, geometric(1.77))
    offsets[low_code] -= 0.96e-3
    offsets[high_code] += 0.39e-3
    assert superposition(offsets) == pytest.approx(0.96e-3, rel=1e-9)
    offsets[low_code] += 2 * 0.96e-3
    assert superposition(offsets) == pytest.approx(0.96e-3, rel=1e-9)


def test_superposition_leaves_the_gap_alone():
    offsets = offsets_from(-21e-3, geometric(1.77))
    clean = figures(offsets)
    offsets[2047] -= 0.5e-3
    bowed = figures(offsets)
    assert bowed["gap"] == clean["gap"]
    assert bowed["superposition"] == pytest.approx(0.5e-3, rel=1e-9)


def test_bowed_file_gives_its_known_error():
    # radix-1.77 weights, 40 uV LSB, V0 = -21 mV, additive but for code 2047
    # (500 uV below its sum) and code 3072 (200 uV above)
    offsets = read_points(CASES / "trim_points_bowed.txt")
    result = figures(offsets)
    assert result["superposition"] == pytest.approx(500e-6, rel=1e-6)
    assert result["superposition_2047"] == pytest.approx(-500e-6, rel=1e-6)
    assert result["gap"] == pytest.approx(LSB, rel=1e-6)
    assert result["untrimmed"] == pytest.approx(-21e-3 + sum(geometric(1.77)) / 2, rel=1e-9)


# BENCH FILES

def test_tt_file_gives_its_known_figures():
    offsets = read_points(CASES / "trim_points_tt.txt")
    assert sorted(offsets) == sorted(POINT_CODES)
    result = figures(offsets)
    assert result["range"] == pytest.approx((TT_V4095 - TT_V0) / 2, rel=1e-9)
    assert result["cover"] == pytest.approx(TT_V4095, rel=1e-9)
    assert result["gap"] == pytest.approx(TT_V1 - TT_V0, rel=1e-6)
    assert result["gap"] == pytest.approx(brute_gap(TT_V0, weights(offsets)), rel=1e-9)
    assert result["untrimmed"] == pytest.approx((TT_V0 + TT_V4095) / 2, rel=1e-9)
    assert result["superposition"] == pytest.approx(abs(TT_V2047 - TT_SUM_2047), rel=1e-6)
    assert result["superposition_2047"] == pytest.approx(TT_V2047 - TT_SUM_2047, rel=1e-6)


@pytest.mark.parametrize("name, message", [
    ("trim_points_truncated.txt", "missing codes 512, 1024, 2048, 4095, 1023, 2047, 3071, 3072"),
    ("trim_points_garbled.txt", "not a number"),
    ("trim_points_nan.txt", "offset is nan"),
    ("trim_points_duplicate.txt", "appears twice"),
    ("no_such_file.txt", "cannot read"),
])
def test_bad_files_fail_clearly(name, message):
    with pytest.raises(TrimDataError, match=message):
        read_points(CASES / name)


def test_wrong_code_fails(tmp_path):
    text = (CASES / "trim_points_tt.txt").read_text().replace("offset_4095", "offset_4096")
    path = tmp_path / "wrong.txt"
    path.write_text(text)
    with pytest.raises(TrimDataError, match="4096 is not a trim point code"):
        read_points(path)


# POST SCRIPT

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "autonul.trimpost"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_post_prints_the_figures(tmp_path):
    (tmp_path / "trim_points.txt").write_text((CASES / "trim_points_tt.txt").read_text())
    (tmp_path / "run.log").write_text((CASES / "ngspice_run_tail.log").read_text())
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(printed) == {"range_mv", "cover_mv", "untrimmed_mv", "gap_uv", "superposition_uv",
                            "superposition_2047_uv", "run_s"}
    assert float(printed["run_s"]) == pytest.approx(41.73)
    assert float(printed["range_mv"]) == pytest.approx((TT_V4095 - TT_V0) / 2 * 1e3, abs=1e-4)
    assert float(printed["cover_mv"]) == pytest.approx(TT_V4095 * 1e3, abs=1e-4)
    assert float(printed["untrimmed_mv"]) == pytest.approx((TT_V0 + TT_V4095) / 2 * 1e3, abs=1e-4)
    assert float(printed["gap_uv"]) == pytest.approx((TT_V1 - TT_V0) * 1e6, abs=1e-3)


def test_post_prints_a_known_superposition_error(tmp_path):
    (tmp_path / "trim_points.txt").write_text((CASES / "trim_points_bowed.txt").read_text())
    (tmp_path / "run.log").write_text((CASES / "ngspice_run_tail.log").read_text())
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["superposition_uv"]) == pytest.approx(500.0, abs=0.01)
    assert float(printed["superposition_2047_uv"]) == pytest.approx(-500.0, abs=0.01)


@pytest.mark.parametrize("case", [None, "trim_points_truncated.txt", "trim_points_garbled.txt"])
def test_post_fails_on_a_bad_or_missing_file(tmp_path, case):
    (tmp_path / "run.log").write_text((CASES / "ngspice_run_tail.log").read_text())
    if case:
        (tmp_path / "trim_points.txt").write_text((CASES / case).read_text())
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "trimpost:" in done.stderr


def test_post_fails_when_an_operating_point_left_gmin_stepping(tmp_path):
    (tmp_path / "trim_points.txt").write_text((CASES / "trim_points_tt.txt").read_text())
    # head and tail of a trim run at ss_cold with gmin stepping switched off
    (tmp_path / "run.log").write_text((CASES / "ngspice_source_stepping.log").read_text())
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "left gmin stepping" in done.stderr
