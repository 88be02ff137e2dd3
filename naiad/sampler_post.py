"""Post script of the sampler and pair benches: SFDR of the 64 held samples."""

import os
import sys
from pathlib import Path

import numpy as np

from naiad import spectrum

CLOCK_PERIOD = 1 / 6e6
FRAME = 12 * CLOCK_PERIOD
SETTLING_FRAMES = 2
COUNT = 64
TONE_BIN = 31
# read in cycle 1, after the switch has opened and before the latch would fire
READ_DELAY = 60e-9


def held_samples(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2:
        raise spectrum.SpectrumError(f"{path}: expected time and one vector")
    time_axis, held = data[:, 0], data[:, 1]
    instants = (SETTLING_FRAMES + np.arange(COUNT)) * FRAME + CLOCK_PERIOD + READ_DELAY
    if instants[-1] > time_axis[-1]:
        raise spectrum.SpectrumError(f"{path}: the run ends before sample {COUNT}")
    return spectrum.check_record(np.interp(instants, time_axis, held), COUNT)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    samples = held_samples(folder / "samples_raw.txt")
    figures = spectrum.analyse(samples, TONE_BIN)
    amplitude = (samples.max() - samples.min()) / 2
    print(f"held amplitude {amplitude:.4f} V, worst spur in bin {figures['worst_bin']}")
    print(f"sfdr_db = {figures['sfdr_db']:.2f}")
    print(f"sndr_db = {figures['sndr_db']:.2f}")
    print(f"thd_db = {figures['thd_db']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        print(f"sampler: {error}", file=sys.stderr)
        sys.exit(1)
