import numpy as np
import pytest

from naiad import spectrum

COUNT = 128
TONE = 63


def record(harmonics=()):
    n = np.arange(COUNT)
    signal = np.sin(2 * np.pi * TONE * n / COUNT)
    for order, amplitude in harmonics:
        signal = signal + amplitude * np.sin(2 * np.pi * order * TONE * n / COUNT + 0.3)
    return signal


def test_known_harmonic():
    figures = spectrum.analyse(record([(3, 10 ** (-72 / 20))]), TONE)
    assert figures["sfdr_db"] == pytest.approx(72.0, abs=0.05)
    assert figures["thd_db"] == pytest.approx(-72.0, abs=0.05)
    assert figures["worst_bin"] == spectrum.alias_bin(3 * TONE, COUNT)


def test_half_amplitude_harmonic_moves_six_db():
    low = spectrum.analyse(record([(2, 1e-3)]), TONE)["sfdr_db"]
    high = spectrum.analyse(record([(2, 2e-3)]), TONE)["sfdr_db"]
    assert low - high == pytest.approx(6.02, abs=0.05)


@pytest.mark.parametrize("first, second", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_worst_spur_in_either_order(first, second):
    figures = spectrum.analyse(record([(2, first), (3, second)]), TONE)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.05)
    assert figures["thd_db"] == pytest.approx(10 * np.log10(first**2 + second**2), abs=0.05)
    expected = 2 if first > second else 3
    assert figures["worst_bin"] == spectrum.alias_bin(expected * TONE, COUNT)


def test_sndr_of_white_noise_level():
    rng = np.random.default_rng(7)
    noise = rng.normal(0, 1e-3, COUNT)
    figures = spectrum.analyse(record() + noise, TONE)
    expected = 10 * np.log10(0.5 / np.var(noise))
    assert figures["sndr_db"] == pytest.approx(expected, abs=1.0)


def test_wrong_tone_bin_raises():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(record(), TONE - 1)


def test_truncated_record_raises(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("\n".join(f"{x:.9f}" for x in record()[:-1]))
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_samples(path, COUNT)


def test_garbled_record_raises(tmp_path):
    lines = [f"{x:.9f}" for x in record()]
    lines[40] = "0.12x5"
    path = tmp_path / "samples.txt"
    path.write_text("\n".join(lines))
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_samples(path, COUNT)


def test_nan_raises():
    samples = record()
    samples[5] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.check_record(samples, COUNT)
