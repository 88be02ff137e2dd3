import numpy as np
import pytest

from naiad import levels


def ideal_codes(offset=0.0, gain=1.0):
    middle = 511.5
    return {
        level: round(middle + gain * (levels.ideal_code(level) - middle) + offset)
        for level in levels.LEVELS
    }


def test_ideal_codes_of_code_centres():
    codes = ideal_codes()
    assert codes[0.151172] == 576
    assert codes[-0.151172] == 447
    assert codes[1.051172] == 960
    assert codes[-1.051172] == 63
    result = levels.figures(codes)
    assert result["level_error_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert result["offset_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-3)


def test_known_offset_and_gain():
    codes = {level: code + 3 for level, code in ideal_codes().items()}
    codes[-1.051172] = 63 + 3 - 9
    codes[1.051172] = 960 + 3 + 9
    result = levels.figures(codes)
    assert result["offset_lsb"] == pytest.approx(3.0, abs=1e-3)
    assert result["gain_error_pct"] == pytest.approx(18 / 897 * 100, abs=1e-3)


@pytest.mark.parametrize("first, second", [(2, -3), (-3, 2)])
def test_worst_level_in_either_order(first, second):
    codes = ideal_codes()
    codes[-0.451172] += first
    codes[0.451172] += second
    assert levels.figures(codes)["level_error_lsb"] == pytest.approx(3.0, abs=1e-3)


def test_sign_of_offset():
    codes = {level: code - 2 for level, code in ideal_codes().items()}
    assert levels.figures(codes)["offset_lsb"] == pytest.approx(-2.0)


def test_missing_level_raises():
    codes = ideal_codes()
    del codes[0.751172]
    with pytest.raises(levels.LevelError):
        levels.figures(codes)


def test_code_out_of_range_raises():
    codes = ideal_codes()
    codes[0.751172] = 1024
    with pytest.raises(levels.LevelError):
        levels.figures(codes)


def staircase(edges_lsb, level, step_lsb=0.05, span_lsb=3):
    """Inputs around `level` and the codes of a converter with transitions at `edges_lsb` from it."""
    offsets = np.arange(-span_lsb, span_lsb + step_lsb / 2, step_lsb)
    inputs = level + offsets * levels.LSB
    codes = 100 + np.searchsorted(np.sort(edges_lsb), offsets)
    return inputs, codes


@pytest.mark.parametrize("edges, expected", [([-0.6, 0.4], 0.4), ([-0.3, 0.8], -0.3), ([0.9, -1.7], 0.9)])
def test_nearest_transition_known_distance(edges, expected):
    inputs, codes = staircase(edges, 0.151172)
    assert levels.nearest_transition(inputs, codes, 0.151172) == pytest.approx(expected, abs=0.03)


def test_nearest_transition_unit_is_lsb():
    inputs, codes = staircase([1.5], -0.451172)
    assert levels.nearest_transition(inputs, codes, -0.451172) == pytest.approx(1.5, abs=0.03)


def test_nearest_transition_without_one_raises():
    inputs, codes = staircase([], 0.0)
    with pytest.raises(levels.LevelError):
        levels.nearest_transition(inputs, codes, 0.0)


def test_nearest_transition_garbled_sweep_raises():
    inputs, codes = staircase([0.2], 0.0)
    with pytest.raises(levels.LevelError):
        levels.nearest_transition(inputs[::-1], codes, 0.0)
    with pytest.raises(levels.LevelError):
        levels.nearest_transition(inputs, codes[:-1], 0.0)
    with pytest.raises(levels.LevelError):
        levels.nearest_transition(inputs, codes, 1.0)


@pytest.mark.parametrize("side, expected", [(1, 0.4), (-1, -0.6)])
def test_nearest_transition_on_one_side(side, expected):
    inputs, codes = staircase([-0.6, 0.4, 1.2], 0.0)
    assert levels.nearest_transition(inputs, codes, 0.0, side) == pytest.approx(expected, abs=0.03)


def test_nearest_transition_none_on_that_side_raises():
    inputs, codes = staircase([0.5], 0.0)
    with pytest.raises(levels.LevelError):
        levels.nearest_transition(inputs, codes, 0.0, -1)
