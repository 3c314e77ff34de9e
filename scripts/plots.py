#!/usr/bin/env python3
"""Datasheet plots from a sign-off run folder: tuning curves, tuning gain, start-up envelopes and tail noise."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from altank import envelope, frequency, read_wrdata  # noqa: E402
from altank.model import tuning_gains  # noqa: E402

CORNERS = ("slow_hot", "tt", "fast_hot")
STYLES = {"slow_hot": ":", "tt": "-", "fast_hot": "--"}
COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red")
BAND = (2.400, 2.4835)


def core_points(folder, code):
    """The extracted core's own frequency at each tune level that the model bench ran."""
    points = []
    for path in folder.glob(f"run_{code}_*"):
        level = float(path.name.split("_", 2)[2])
        core = read_wrdata(path, ["vdiff"])
        # read over the later part of the kicked run, where the swing has settled
        start = core["time"][-1] * 0.4
        points.append((level, frequency(core["time"], core["vdiff"], start, core["time"][-1]) / 1e9))
    if not points:
        raise SystemExit(f"no core runs of code {code} in {folder}")
    return sorted(points)


def model_curves(run):
    """The model's tuning curve of every code at each plotted corner: (corner, code, colour, vtune, GHz)."""
    for corner in CORNERS:
        folder = run / "spec" / "model" / corner
        for code, colour in enumerate(COLOURS):
            model = read_wrdata(folder / f"model_{code}", ["v(freq)"])
            yield corner, code, colour, model["v-sweep"], model["v(freq)"]


def finish(figure, axes, path, legend="upper left"):
    axes.legend(fontsize=8, loc=legend)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def tuning(run, out):
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=110)
    for corner, code, colour, level, freq in model_curves(run):
        axes.plot(level, freq, STYLES[corner], color=colour,
                  label=f"code {code}" if corner == "tt" else None)
        levels, freqs = zip(*core_points(run / "spec" / "model" / corner, code))
        axes.plot(levels, freqs, "o", color=colour, markersize=3.5)
    axes.axhspan(*BAND, color="0.85", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Model (lines: slow_hot dotted, tt solid, fast_hot dashed),\n"
                   "extracted core transients (dots)", fontsize=9)
    finish(figure, axes, out / "tuning.png")


def tuning_gain(run, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=110)
    for corner, code, colour, level, freq in model_curves(run):
        middle, gain = tuning_gains(level, freq * 1e3)
        axes.plot(middle, gain, STYLES[corner], color=colour,
                  label=f"code {code}" if corner == "tt" else None)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("tuning gain (MHz/V)")
    axes.set_title("Model's tuning gain (slow_hot dotted, tt solid, fast_hot dashed)", fontsize=9)
    finish(figure, axes, out / "tuning_gain.png")


def startup(run, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=110)
    for corner in ("slow_hot", "tt", "fast_cold"):
        data = read_wrdata(run / "spec" / "startup" / corner / "startup.dat", ["vdiff"])
        t_env, env = envelope(data["time"], data["vdiff"])
        axes.plot(t_env * 1e9, env * 1e3, label=corner)
    axes.axvline(200, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("time (ns), enable at 1.05 ns")
    axes.set_ylabel("peak differential swing (mV)")
    axes.set_title("Start-up envelope, code 3, vtune 0.2 V, extracted core", fontsize=9)
    finish(figure, axes, out / "startup.png", legend="best")


def tail_noise(run, unfiltered, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=110)
    spectra = [(run / "spec" / "tail_noise" / "tt", "-", "behind 500 kohm and 32 pF")]
    if unfiltered:
        spectra.append((unfiltered, "--", "behind 600 ohm and 0.3 pF (release bias)"))
    for folder, style, label in spectra:
        data = read_wrdata(folder / "tail_noise_spectrum.dat", ["onoise_spectrum"])
        axes.loglog(data["frequency"], data["onoise_spectrum"] * 1e12, style, label=label)
    axes.axvline(1e6, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("tail current noise (pA/√Hz)")
    axes.set_title("Tail current noise at tt, bias and bench reference as built", fontsize=9)
    finish(figure, axes, out / "tail_noise.png", legend="upper right")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a signoff run folder, such as build/signoff/altank")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--unfiltered", type=Path,
                        help="a tail_noise run folder of the bias without the tail filter")
    args = parser.parse_args(argv)
    tuning(args.run, args.out)
    tuning_gain(args.run, args.out)
    startup(args.run, args.out)
    tail_noise(args.run, args.unfiltered, args.out)


if __name__ == "__main__":
    main()
