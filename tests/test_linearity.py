import numpy as np
import pytest

from naiad import linearity

TOP = 2**10 - 1
PER_LSB = 64
SINE_COUNT = 2**20
SINE_CYCLES = 1031


def ideal_levels():
    return np.arange(1, TOP + 1, dtype=float)


def levels_of(widths):
    return np.concatenate(([1.0], 1 + np.cumsum(widths)))


def quantise(samples, levels):
    return np.searchsorted(levels, samples, side="right")


def ramp_codes(levels):
    # Samples sit halfway between points of a 1/64 LSB grid, so levels on that
    # grid give exact hit counts.
    samples = -4 + (np.arange((TOP + 8) * PER_LSB) + 0.5) / PER_LSB
    return quantise(samples, levels)


def sine_codes(levels, offset=0.3, amplitude=516.0):
    n = np.arange(SINE_COUNT)
    samples = 512 + offset + amplitude * np.sin(2 * np.pi * SINE_CYCLES * n / SINE_COUNT + 0.1)
    return quantise(samples, levels)


def record_of(counts):
    return np.repeat(np.arange(len(counts)), counts)


# ramp

def test_ideal_ramp():
    result = linearity.ramp(ramp_codes(ideal_levels()))
    assert len(result["dnl"]) == len(result["inl"]) == TOP - 1
    assert result["codes"][0] == 1 and result["codes"][-1] == TOP - 1
    assert result["dnl_lsb"] == pytest.approx(0.0, abs=1e-12)
    assert result["inl_lsb"] == pytest.approx(0.0, abs=1e-12)


def test_missing_code():
    levels = ideal_levels()
    levels[300] = levels[299]
    result = linearity.ramp(ramp_codes(levels))
    assert result["dnl"][299] == -1.0
    assert result["dnl"][300] == pytest.approx(1.0, abs=1e-12)
    assert result["inl"][300] - result["inl"][299] == pytest.approx(-1.0, abs=1e-12)
    assert result["inl_worst"] == pytest.approx(-1.0, abs=1e-12)
    assert result["inl_code"] == 301
    assert result["dnl_worst"] == -1.0
    assert result["dnl_code"] == 300


def test_missing_code_without_compensation():
    counts = np.full(TOP + 1, 20)
    counts[500] = 0
    result = linearity.ramp(record_of(counts))
    assert result["dnl"][499] == -1.0
    assert np.delete(result["dnl"], 499) == pytest.approx(np.full(TOP - 2, 1 / (TOP - 2)))
    assert result["inl"][500] - result["inl"][499] == pytest.approx(-1.0, abs=1e-12)


@pytest.mark.parametrize("peak, code", [(2.5, 300), (-1.5, 700)])
def test_quadratic_bow(peak, code):
    # Piecewise quadratic, zero at codes 1 and 1022 with its top at `code`,
    # rounded toward zero on the 1/64 LSB grid so its peak stays on one code.
    k = np.arange(1, TOP + 1)
    reach = np.where(k <= code, code - 1, TOP - 1 - code)
    bow = np.trunc(peak * PER_LSB * (1 - ((k - code) / reach) ** 2)) / PER_LSB
    bow[-1] = 0.0
    result = linearity.ramp(ramp_codes(ideal_levels() + bow))
    assert result["inl_worst"] == pytest.approx(peak, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(abs(peak), abs=1e-9)
    assert result["inl_code"] == code
    assert result["inl"][0] == 0.0 and result["inl"][-1] == pytest.approx(0.0, abs=1e-12)
    assert result["inl"] == pytest.approx(bow[:-1], abs=1e-9)
    assert result["dnl_lsb"] < 0.05


@pytest.mark.parametrize("first, second, inl_worst, inl_code", [
    (-0.75, 0.375, -0.75, 301),
    (0.375, -0.75, 0.375, 301),
])
def test_worst_dnl_in_either_order(first, second, inl_worst, inl_code):
    widths = np.ones(TOP - 1)
    widths[299] += first
    widths[699] += second
    widths[899] += 0.375
    result = linearity.ramp(ramp_codes(levels_of(widths)))
    assert result["dnl_worst"] == pytest.approx(-0.75, abs=1e-12)
    assert result["dnl_lsb"] == pytest.approx(0.75, abs=1e-12)
    assert result["dnl_code"] == (300 if first < 0 else 700)
    assert result["inl_worst"] == pytest.approx(inl_worst, abs=1e-12)
    assert result["inl_code"] == inl_code


def test_random_widths():
    widths = np.random.default_rng(3).uniform(0.6, 1.4, TOP - 1)
    widths = np.round(widths * PER_LSB) / PER_LSB
    levels = levels_of(widths)
    result = linearity.ramp(ramp_codes(levels))
    assert result["dnl"].sum() == pytest.approx(0.0, abs=1e-9)
    assert result["dnl"] == pytest.approx(widths / widths.mean() - 1, abs=1e-12)
    line = 1 + (levels[-2] - 1) * np.arange(TOP - 1) / (TOP - 2)
    assert result["inl"] == pytest.approx((levels[:-1] - line) * (TOP - 2) / (levels[-2] - 1), abs=1e-9)
    assert result["inl"][0] == 0.0 and result["inl"][-1] == pytest.approx(0.0, abs=1e-12)


# sine

def test_ideal_sine():
    result = linearity.sine(sine_codes(ideal_levels()))
    assert result["dnl_lsb"] < 0.01
    assert result["inl_lsb"] < 0.01
    assert result["offset_lsb"] == pytest.approx(0.3, abs=0.01)
    assert result["amplitude_lsb"] == pytest.approx(516.0, abs=0.01)


def test_sine_without_correction_is_not_flat():
    result = linearity.ramp(sine_codes(ideal_levels()))
    assert result["dnl_lsb"] > 1.0


def test_sine_with_wide_code():
    levels = ideal_levels()
    levels[400] += 0.6
    levels[401] += 0.3
    result = linearity.sine(sine_codes(levels))
    assert result["dnl"][399] == pytest.approx(0.6, abs=0.01)
    assert result["dnl"][400:402] == pytest.approx([-0.3, -0.3], abs=0.01)
    assert result["dnl_code"] == 400
    assert result["dnl_worst"] == pytest.approx(0.6, abs=0.01)
    assert result["inl_code"] == 401
    assert result["inl_worst"] == pytest.approx(0.6, abs=0.01)
    assert np.delete(result["dnl"], [399, 400, 401]) == pytest.approx(0.0, abs=0.01)


# garbled and short records

@pytest.mark.parametrize("measure", [linearity.ramp, linearity.sine])
def test_empty_record_raises(measure):
    with pytest.raises(linearity.LinearityError, match="empty"):
        measure([])


def test_truncated_sine_raises():
    codes = sine_codes(ideal_levels())[:4000]
    assert codes.min() == 0 and codes.max() == TOP
    with pytest.raises(linearity.LinearityError, match="fewer than 16"):
        linearity.sine(codes)


@pytest.mark.parametrize("hits, fails", [(15, True), (16, False)])
def test_minimum_hits_per_code(hits, fails):
    codes = record_of(np.full(TOP + 1, hits))
    if fails:
        with pytest.raises(linearity.LinearityError, match="fewer than 16"):
            linearity.ramp(codes)
    else:
        assert linearity.ramp(codes)["dnl_lsb"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("value", [-1, TOP + 1])
def test_code_out_of_range_raises(value):
    codes = ramp_codes(ideal_levels())
    codes[1000] = value
    with pytest.raises(linearity.LinearityError, match="outside"):
        linearity.ramp(codes)


@pytest.mark.parametrize("value, message", [(300.5, "integer"), (np.nan, "finite")])
def test_bad_value_raises(value, message):
    codes = ramp_codes(ideal_levels()).astype(float)
    codes[1000] = value
    with pytest.raises(linearity.LinearityError, match=message):
        linearity.ramp(codes)


def test_text_record_raises():
    with pytest.raises(linearity.LinearityError):
        linearity.ramp(["0", "1", "1023"])


@pytest.mark.parametrize("measure, make", [
    (linearity.ramp, ramp_codes),
    (linearity.sine, sine_codes),
])
@pytest.mark.parametrize("low, high", [(1, TOP), (0, TOP - 1)])
def test_end_code_never_hit_raises(measure, make, low, high):
    codes = np.clip(make(ideal_levels()), low, high)
    with pytest.raises(linearity.LinearityError, match="end code"):
        measure(codes)
