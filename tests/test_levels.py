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
