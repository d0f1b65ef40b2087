# Datasheet plots

import argparse
import sys

import numpy as np

from .measure import hann_power


def spectrum(samples_path, image_path, title):
    """Hann-windowed output spectrum of one NCF record."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = np.loadtxt(samples_path)
    power = hann_power(out)
    reference = power.max()
    bins = np.arange(power.size)
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(bins[1:], 10 * np.log10(power[1:] / reference), lw=0.9)
    axis.axvspan(0, out.size / 20, color="0.9", label="signal band")
    axis.set_xlabel("FFT bin (256-point record)")
    axis.set_ylabel("dB relative to the tone")
    axis.set_title(title, fontsize=10)
    axis.set_ylim(-110, 5)
    axis.grid(True, lw=0.3)
    axis.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(image_path)
    print(f"wrote {image_path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="coarsemash datasheet plots")
    parser.add_argument("samples")
    parser.add_argument("image")
    parser.add_argument("--title", default="Output spectrum")
    arguments = parser.parse_args(argv)
    spectrum(arguments.samples, arguments.image, arguments.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
