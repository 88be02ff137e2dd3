"""Datasheet curves from the run folders of `signoff run signoff/naiad.toml`."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from naiad import linearity, sampler_post  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = (6.4, 3.6)


def sampler_spectrum(spec, target):
    samples = sampler_post.held_samples(spec / "sampler" / "tt" / "samples_raw.txt")
    count = len(samples)
    window = np.abs(np.fft.rfft(samples - samples.mean())) / (count / 2)
    full_scale = 1.2
    power = 20 * np.log10(np.maximum(window, 1e-12) / full_scale)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(np.arange(len(power)) / count * 500, power, marker="o", markersize=3, linewidth=0.8)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("held sample (dBFS)")
    axes.set_ylim(-140, 5)
    axes.set_title("Sampler, 64 held samples of a -1 dBFS tone at 242.2 kHz, tt")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def worst_sample(spec):
    worst, worst_figures, worst_name = None, None, None
    for folder in sorted((spec / "model").glob("tt_sample_*")):
        codes = [int(line) for line in (folder / "ramp" / "codes.txt").read_text().split()]
        figures = linearity.ramp(codes)
        if worst is None or figures["dnl_lsb"] > worst:
            worst, worst_figures, worst_name = figures["dnl_lsb"], figures, folder.name
    if worst_figures is None:
        raise FileNotFoundError(f"no mismatch samples under {spec / 'model'}")
    return worst_figures, worst_name


def model_linearity(spec, target):
    codes = [int(line) for line in (spec / "model" / "tt" / "ramp" / "codes.txt").read_text().split()]
    nominal = linearity.ramp(codes)
    sample, name = worst_sample(spec)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for figures, label in ((sample, f"mismatch {name.replace('tt_', '').replace('_', ' ')}"), (nominal, "no mismatch")):
        upper.plot(figures["codes"], figures["dnl"], linewidth=0.6, label=label)
        lower.plot(figures["codes"], figures["inl"], linewidth=0.8, label=label)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.set_title("Model, code density of a noiseless ramp, tt")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
        axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def rail_loop(spec, target):
    figure, axes = plt.subplots(2, 2, figsize=(9.6, 5.0), sharex=True)
    for column, (prefix, title) in enumerate((("", "Core LDO"), ("logic_", "Logic LDO"))):
        upper, lower = axes[0, column], axes[1, column]
        for corner in CORNERS:
            for load, style in (("idle", "--"), ("peak", "-")):
                data = np.loadtxt(spec / "rail" / corner / f"{prefix}loop_{load}.txt")
                frequency, gain, phase = data[:, 0], data[:, 1], data[:, 3]
                upper.semilogx(frequency, 20 * np.log10(gain), style, linewidth=0.9, label=f"{corner}, {load} load")
                lower.semilogx(frequency, phase, style, linewidth=0.9)
        upper.axhline(0, color="black", linewidth=0.5)
        upper.set_ylabel("loop gain (dB)")
        lower.set_ylabel("phase (deg)")
        lower.set_xlabel("frequency (Hz)")
        upper.set_title(f"{title}, loop broken at the divider tap")
        upper.legend(fontsize=7, ncol=2)
        for panel in (upper, lower):
            panel.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def main(argv):
    spec = Path(argv[0]) if argv else ROOT / "build" / "signoff" / "naiad" / "spec"
    target = ROOT / "doc"
    sampler_spectrum(spec, target / "sampler_spectrum.png")
    model_linearity(spec, target / "model_linearity.png")
    rail_loop(spec, target / "rail_loop.png")
    print(f"plots written from {spec}")


if __name__ == "__main__":
    main(sys.argv[1:])
