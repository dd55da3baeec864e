"""Datasheet plots from the model bench of a signoff run.

Reads each corner's run folder under RUN/spec/model (the parameter file and the
model's bit stream) and writes the output spectrum at -6 dBFS and integrator
1's OTA gain against output, both from the model bench's own block simulations.
"""

import argparse
import os
import re
import sys

import numpy

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

FS = 1.024e6
SETTLE = 256
POINTS = 65536
LEVELS = [100, 200, 300, 400, 450, 500, 550, 600, 650, 700, 750]


class PlotError(Exception):
    pass


def corners(folder):
    names = sorted(name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name)))
    if not names:
        raise PlotError(f"no corner folders in {folder}")
    return names


def parameters(folder):
    path = os.path.join(folder, "parameters.txt")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def bits(folder):
    path = os.path.join(folder, "model", "bits.txt")
    try:
        with open(path) as handle:
            stream = numpy.array([int(bit) for bit in "".join(handle.read().split())])
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}")
    if stream.size != SETTLE + POINTS:
        raise PlotError(f"{path} holds {stream.size} bits, not {SETTLE + POINTS}")
    return 2.0 * stream[SETTLE:] - 1.0


def label(name):
    corner, _, temperature = name.partition("_temp_")
    return f"{corner}, {float(temperature):g} C"


def spectrum_plot(folder, names, path):
    window = 0.5 - 0.5 * numpy.cos(2 * numpy.pi * numpy.arange(POINTS) / POINTS)
    frequency = numpy.arange(POINTS // 2) * FS / POINTS
    figure, axes = pyplot.subplots(figsize=(7, 4))
    for name in names:
        stream = bits(os.path.join(folder, name))
        power = numpy.abs(numpy.fft.rfft(stream * window)[: POINTS // 2]) ** 2
        # the peak bin of a full-scale sine reads 0 dBFS
        power *= 16.0 / POINTS**2
        axes.semilogx(frequency[1:], 10 * numpy.log10(power[1:] + 1e-30), linewidth=0.6, label=label(name))
    axes.axvline(4e3, color="black", linestyle=":", linewidth=0.8)
    axes.set_xlim(100, FS / 2)
    axes.set_ylim(-160, 0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.set_title("Model output at -6 dBFS, 1 kHz, 65536 points, Hann window")
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def gain_plot(folder, names, path):
    volts = [-level / 1000 for level in reversed(LEVELS)] + [0.0] + [level / 1000 for level in LEVELS]
    keys = [f"int1_a_db_m{level}" for level in reversed(LEVELS)] + ["int1_a_db_0"]
    keys += [f"int1_a_db_p{level}" for level in LEVELS]
    figure, axes = pyplot.subplots(figsize=(7, 4))
    for name in names:
        values = parameters(os.path.join(folder, name))
        missing = [key for key in keys if key not in values]
        if missing:
            raise PlotError(f"{name} has no {missing[0]}")
        axes.plot(volts, [values[key] for key in keys], marker=".", linewidth=0.8, label=label(name))
    axes.set_xlabel("differential output (V)")
    axes.set_ylabel("OTA DC gain (dB)")
    axes.set_title("Integrator 1's OTA in its phase-2 network, extracted core")
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/emmsd", help="the signoff run's folder")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    folder = os.path.join(arguments.run, "spec", "model")
    if not os.path.isdir(folder):
        raise PlotError(f"no model runs in {folder}")
    names = corners(folder)
    spectrum_plot(folder, [name for name in names if name in ("tt_temp_-40", "ss_cold_temp_125")] or names,
                  os.path.join(arguments.out, "model_spectrum.png"))
    gain_plot(folder, names, os.path.join(arguments.out, "ota1_gain.png"))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
