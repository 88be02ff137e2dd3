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


def nearest_transition(inputs, codes, level, side=0):
    """Signed distance in LSB from `level` to the nearest code transition of a sweep.

    `inputs` rise strictly and `codes` holds the code converted at each. A
    transition sits midway between two neighbouring inputs whose codes differ,
    and the distance is positive where it lies above the level. A `side` of +1
    or -1 looks only above or only below the level.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    if inputs.ndim != 1 or inputs.shape != codes.shape or len(inputs) < 2:
        raise LevelError("a sweep needs as many codes as inputs, two at least")
    if np.any(np.diff(inputs) <= 0):
        raise LevelError("the inputs of a sweep must rise")
    if not inputs[0] <= level <= inputs[-1]:
        raise LevelError(f"level {level:+.6f} V lies outside its sweep")
    changes = np.nonzero(np.diff(codes) != 0)[0]
    if len(changes) == 0:
        raise LevelError(f"no transition in the sweep around {level:+.6f} V")
    edges = (inputs[changes] + inputs[changes + 1]) / 2
    distances = (edges - level) / LSB
    if side:
        distances = distances[distances * side > 0]
        if len(distances) == 0:
            raise LevelError(f"no transition on that side of {level:+.6f} V in its sweep")
    return float(distances[np.argmin(np.abs(distances))])
