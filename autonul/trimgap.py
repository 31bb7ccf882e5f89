"""Trim DAC weights and the largest gap between its correction values."""

import math

BITS = 12
CODES = 1 << BITS
FULL = CODES - 1

# codes of the trim bench's operating points, in the order they are written
SINGLE_CODES = (0,) + tuple(1 << bit for bit in range(BITS)) + (FULL,)

# multi-bit codes that test the weights' superposition near mid-scale, where the
# search ends for small offsets
MULTI_CODES = (1023, 2047, 3071, 3072)

POINT_CODES = SINGLE_CODES + MULTI_CODES


class TrimDataError(ValueError):
    """The trim bench's data file is missing, short or unreadable."""


def weights(offsets):
    """Per-bit weights V(bit i alone) - V(0), LSB first, from a code-to-offset map."""
    base = offsets[0]
    return [offsets[1 << bit] - base for bit in range(BITS)]


def code_sums(base, bit_weights):
    """Correction value of every code, base plus the weights of its set bits."""
    sums = [base]
    for weight in bit_weights:
        sums += [value + weight for value in sums]
    return sums


def largest_gap(base, bit_weights, low, high):
    """Largest step between the sorted code sums that lie inside [low, high]."""
    if low > high:
        low, high = high, low
    inside = sorted(value for value in code_sums(base, bit_weights)
                    if low <= value <= high)
    if len(inside) < 2:
        raise ValueError("fewer than two code sums inside the correction window")
    return max(upper - lower for lower, upper in zip(inside, inside[1:]))


def code_sum(base, bit_weights, code):
    """Correction value of one code from the single-bit weights."""
    return base + sum(weight for bit, weight in enumerate(bit_weights) if code >> bit & 1)


def superposition(offsets):
    """Worst difference between a multi-bit point and the sum of its bits' weights."""
    bit_weights = weights(offsets)
    return max(abs(offsets[code] - code_sum(offsets[0], bit_weights, code))
               for code in MULTI_CODES)


def superposition_at(offsets, code):
    """A multi-bit point less the sum of its bits' weights."""
    return offsets[code] - code_sum(offsets[0], weights(offsets), code)


def figures(offsets):
    """Trim figures in volts from the offsets of the trim points."""
    low, high = offsets[0], offsets[FULL]
    return {
        "range": (high - low) / 2,
        "cover": min(high, -low),
        "untrimmed": (low + high) / 2,
        "gap": largest_gap(low, weights(offsets), low, high),
        "superposition": superposition(offsets),
        "superposition_2047": superposition_at(offsets, 2047),
    }


def read_points(path):
    """Read the trim bench's 'offset_CODE = VALUE' lines into a code-to-offset map."""
    try:
        text = open(path, encoding="ascii").read()
    except OSError as error:
        raise TrimDataError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise TrimDataError(f"{path} is not a text file") from None

    offsets = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name.startswith("offset_"):
            raise TrimDataError(f"{path}:{number}: expected 'offset_CODE = VALUE', got {line!r}")
        try:
            code = int(name[len("offset_"):])
            offset = float(value)
        except ValueError:
            raise TrimDataError(f"{path}:{number}: not a number in {line!r}") from None
        if not math.isfinite(offset):
            raise TrimDataError(f"{path}:{number}: offset is {value.strip()}")
        if code not in POINT_CODES:
            raise TrimDataError(f"{path}:{number}: {code} is not a trim point code")
        if code in offsets:
            raise TrimDataError(f"{path}:{number}: code {code} appears twice")
        offsets[code] = offset

    missing = [code for code in POINT_CODES if code not in offsets]
    if missing:
        raise TrimDataError(f"{path}: {len(offsets)} of {len(POINT_CODES)} trim points, "
                            f"missing codes {', '.join(map(str, missing))}")
    return offsets
