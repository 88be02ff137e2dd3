"""Code-density DNL and INL of ramp and sine records."""

import numpy as np

BITS = 10
MIN_HITS_PER_CODE = 16


class LinearityError(ValueError):
    pass


def histogram(codes, bits=BITS):
    """Hits per code of a record that overdrives both ends of the range."""
    if bits != int(bits) or bits < 2:
        raise LinearityError(f"{bits!r} is not a number of bits")
    top = 2 ** int(bits) - 1
    record = np.asarray(codes)
    if record.ndim != 1 or record.size == 0:
        raise LinearityError("record is empty or not a sequence of codes")

    # codes must be whole numbers in range
    if record.dtype.kind == "f":
        if not np.all(np.isfinite(record)):
            raise LinearityError("record holds a value that is not finite")
        if np.any(record != np.round(record)):
            raise LinearityError("record holds a value that is not an integer")
    elif record.dtype.kind not in "iu":
        raise LinearityError(f"record of {record.dtype} values is not a record of codes")
    if record.min() < 0 or record.max() > top:
        raise LinearityError(f"record holds codes outside 0 to {top}")
    counts = np.bincount(record.astype(np.int64), minlength=top + 1)

    # enough input to measure
    if counts[0] == 0 or counts[top] == 0:
        raise LinearityError("an end code is never hit, so the input did not overdrive the converter")
    inner = counts[1:top].sum()
    if inner < MIN_HITS_PER_CODE * (top - 1):
        raise LinearityError(
            f"{inner} hits on {top - 1} inner codes, fewer than {MIN_HITS_PER_CODE} a code")
    return counts


def worst(values):
    """Signed value of the largest magnitude and its inner code (the first on a tie)."""
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index + 1


def figures(transitions):
    """DNL and INL of the inner codes from the transition levels T[1] to T[2**bits - 1].

    Code k lies between T[k] and T[k + 1]. DNL is taken against the mean inner
    width, so it sums to zero. The INL of code k is the distance of T[k] from
    the line through T[1] and T[2**bits - 2], in the slope of that line, so it
    is zero at both ends and a missing code steps it by exactly -1.
    """
    levels = np.asarray(transitions, dtype=float)
    count = len(levels) - 1
    span = levels[-2] - levels[0]
    if span <= 0:
        raise LinearityError("every inner hit is on the top inner code")

    dnl = np.diff(levels) * count / (levels[-1] - levels[0]) - 1
    inl = (levels[:-1] - levels[0]) * (count - 1) / span - np.arange(count)
    dnl_worst, dnl_code = worst(dnl)
    inl_worst, inl_code = worst(inl)
    return {
        "codes": np.arange(1, count + 1),
        "dnl": dnl,
        "inl": inl,
        "dnl_lsb": abs(dnl_worst),
        "inl_lsb": abs(inl_worst),
        "dnl_worst": dnl_worst,
        "inl_worst": inl_worst,
        "dnl_code": dnl_code,
        "inl_code": inl_code,
    }


def ramp(codes, bits=BITS):
    """Figures of a slow linear ramp, whose hits on a code follow its width."""
    counts = histogram(codes, bits)
    return figures(np.cumsum(counts)[:-1])


def sine(codes, bits=BITS):
    """Figures of a sine record, with its offset and amplitude in LSB.

    We place the transitions with the cumulative arcsine law of IEEE 1241,
    T[k] = C - A cos(pi CH[k - 1] / S). C and A come from the hits on the two
    end codes, scaled so that transition k would sit at k LSB. The offset is
    C against the mid-scale transition.
    """
    counts = histogram(codes, bits)
    total = counts.sum()
    top = 2 ** int(bits) - 1

    # offset and amplitude from the end codes
    low = -np.cos(np.pi * counts[0] / total)
    high = np.cos(np.pi * counts[top] / total)
    amplitude = (top - 1) / (high - low)
    centre = 1 - amplitude * low

    transitions = centre - amplitude * np.cos(np.pi * np.cumsum(counts)[:-1] / total)
    result = figures(transitions)
    result["offset_lsb"] = float(centre - 2 ** (int(bits) - 1))
    result["amplitude_lsb"] = float(amplitude)
    return result
