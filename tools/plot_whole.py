#!/usr/bin/env python3
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import spectrum
import whole_post

ORDERS = [1, 2, 3, 4]


def spectra(folder, fin):
    levels = {}
    for label, name in (("mid-scale code (reset)", whole_post.MID_FILE), ("after the search", whole_post.CAL_FILE)):
        time, value = whole_post.read_wrdata(pathlib.Path(folder) / name)
        phasors = spectrum.harmonics(time, value, fin, ORDERS, min_periods=whole_post.MIN_PERIODS)
        levels[label] = [spectrum.power_dbm(abs(phasor)) for phasor in phasors]
    return levels


def main():
    parser = argparse.ArgumentParser(description="Output harmonics of one whole-circuit run, as a PNG")
    parser.add_argument("folder", help="run folder of the whole bench")
    parser.add_argument("--fin", type=float, default=11.5e9)
    parser.add_argument("--title", required=True, help="names the run")
    parser.add_argument("--out", default="doc/whole_harmonics.png")
    options = parser.parse_args()
    try:
        levels = spectra(options.folder, options.fin)
    except (whole_post.PostError, ValueError) as error:
        print(f"plot_whole: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    width = 0.38
    positions = np.arange(len(ORDERS))
    for offset, (label, values) in zip((-width / 2, width / 2), levels.items()):
        axes.bar(positions + offset, np.array(values) + 90, width, bottom=-90, label=label)
    axes.set_xticks(positions, [f"{order} fin" for order in ORDERS])
    axes.set_ylabel("power into 50 ohm (dBm)")
    axes.set_ylim(-90, 0)
    axes.set_title(options.title, fontsize=8)
    axes.legend(fontsize=8)
    axes.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(options.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
