"""Code error, offset and gain error of the eight DC levels."""

import numpy as np

VREF = 1.2
BITS = 10
LSB = 2 * VREF / 2**BITS
LEVELS = (-1.051172, -0.751172, -0.451172, -0.151172, 0.151172, 0.451172, 0.751172, 1.051172)


class LevelError(ValueError):
    pass


def ideal_code(level):
    """Offset-binary code whose centre the level sits on (+0.151172 V gives 576)."""
    return level / LSB + 2 ** (BITS - 1) - 0.5


def figures(codes):
    """`codes` maps each level in volts to the code it converted to.

    The endpoint line runs through the two outer levels. Level error is the
    largest distance of a code from that line, offset is the line at mid-scale
    against the ideal, and gain error is its slope against one.
    """
    measured = {}
    for level in LEVELS:
        matches = [code for key, code in codes.items() if abs(key - level) < 1e-6]
        if len(matches) != 1:
            raise LevelError(f"level {level:+.6f} V has {len(matches)} codes")
        code = matches[0]
        if not (0 <= code < 2**BITS) or code != int(code):
            raise LevelError(f"level {level:+.6f} V: {code!r} is not a {BITS}-bit code")
        measured[level] = float(code)
    if len(codes) != len(LEVELS):
        raise LevelError("codes hold levels outside the eight")

    ideal = np.array([ideal_code(level) for level in LEVELS])
    actual = np.array([measured[level] for level in LEVELS])
    slope = (actual[-1] - actual[0]) / (ideal[-1] - ideal[0])
    line = actual[0] + slope * (ideal - ideal[0])
    errors = actual - line
    middle = 2 ** (BITS - 1) - 0.5
    offset = actual[0] + slope * (middle - ideal[0]) - middle
    return {
        "level_error_lsb": float(np.max(np.abs(errors))),
        "offset_lsb": float(offset),
        "gain_error_pct": float((slope - 1) * 100),
        "errors_lsb": errors,
    }
