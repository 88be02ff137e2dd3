"""SFDR, SNDR and THD of coherently sampled sine records."""

import numpy as np


class SpectrumError(ValueError):
    pass


def read_samples(path, count):
    """One number a line; the record must hold exactly `count` samples."""
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text:
                continue
            try:
                values.append(float(text.split()[-1]))
            except ValueError:
                raise SpectrumError(f"{path}:{number}: not a sample: {text!r}") from None
    return check_record(values, count)


def check_record(samples, count):
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or len(record) != count:
        raise SpectrumError(f"expected {count} samples, got {record.size}")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("record holds a value that is not finite")
    if np.ptp(record) == 0:
        raise SpectrumError("record is constant")
    return record


def alias_bin(harmonic_bin, count):
    folded = harmonic_bin % count
    return min(folded, count - folded)


def analyse(samples, signal_bin, harmonics=5):
    """Figures in dB of one coherent record whose tone sits in `signal_bin`.

    DC is left out. THD sums harmonics 2 to `harmonics`, folded into the first
    Nyquist zone. SFDR is taken against the largest bin that is not the tone.
    """
    record = np.asarray(samples, dtype=float)
    count = len(record)
    if count < 16 or not 0 < signal_bin < count // 2:
        raise SpectrumError("record too short or tone bin outside the first Nyquist zone")
    if np.gcd(signal_bin, count) != 1:
        raise SpectrumError("tone bin and record length are not coprime, so the record is not coherent")
    spectrum = np.abs(np.fft.rfft(record - record.mean())) ** 2
    spectrum[0] = 0.0

    peak = int(np.argmax(spectrum))
    if peak != signal_bin:
        raise SpectrumError(f"largest bin is {peak}, not the tone bin {signal_bin}")

    signal = spectrum[signal_bin]
    rest = spectrum.copy()
    rest[signal_bin] = 0.0
    spur = rest.max()
    worst_bin = int(np.argmax(rest))
    distortion = sum(spectrum[alias_bin(h * signal_bin, count)] for h in range(2, harmonics + 1))
    floor = np.finfo(float).tiny
    return {
        "sfdr_db": 10 * np.log10(signal / max(spur, floor)),
        "sndr_db": 10 * np.log10(signal / max(rest.sum(), floor)),
        "thd_db": 10 * np.log10(max(distortion, floor) / signal),
        "worst_bin": worst_bin,
    }
