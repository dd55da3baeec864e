"""SNDR or ones density of a modulator's bit stream.

The file holds the stream as the characters 0 and 1, with any whitespace
between them (the model writes one bit a line). Bits map to -1 and +1, so a
full-scale sine has an amplitude of 1 (vref) and a power of 0.5.

Spectrum: the record is the --points bits after --skip, and the file must hold
exactly skip + points bits. The tone must sit on a whole bin k0 = f N / fs
(1 kHz in 65536 points at 1.024 MHz is bin 64). A periodic Hann window puts a
coherent tone into exactly bins k0 - 1 to k0 + 1, and DC into bins 0 and 1.
The signal is the power of bins k0 - 1 to k0 + 1; noise and distortion are the
power of bins 2 to kb, kb = floor(band N / fs) (256 for 4 kHz), without the
signal bins. Both are sums of |X|^2 over bins, so the window's noise bandwidth
cancels in their ratio. The strongest bin from 2 to kb must be k0, and each of
its neighbours must hold at most half of its power (a coherent tone gives them
a quarter), or the tone is off its bin by about a quarter bin or more and the
measurement fails.

Density: the ones among the --count bits after --skip, and the file must hold
exactly skip + count bits.
"""

import argparse
import sys

import numpy


class MeasureError(Exception):
    pass


def read_bits(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}")
    for number, line in enumerate(text.splitlines(), start=1):
        for character in line.strip():
            if character not in "01" and not character.isspace():
                raise MeasureError(f"{path} line {number}: '{character}' is no bit")
    bits = numpy.frombuffer("".join(text.split()).encode(), dtype=numpy.uint8) - ord("0")
    if bits.size == 0:
        raise MeasureError(f"{path} holds no bits")
    return bits.astype(int)


def record(bits, skip, length, path):
    if skip < 0 or length < 1:
        raise MeasureError("skip must be 0 or more and the record at least 1 bit")
    if bits.size != skip + length:
        raise MeasureError(f"{path} holds {bits.size} bits, the record needs exactly {skip + length}")
    return bits[skip:]


def spectrum(stream, frequency, fs, band):
    """SNDR in dB and signal level in dBFS of a +-1 stream."""
    points = stream.size
    exact = frequency * points / fs
    tone = int(round(exact))
    if abs(exact - tone) > 1e-9:
        raise MeasureError(f"{frequency} Hz is bin {exact:.4f} of {points} points, not a whole bin")
    edge = int(numpy.floor(band * points / fs + 1e-9))
    if edge >= points // 2:
        raise MeasureError(f"a band of {band} Hz reaches half the sample rate")
    if not 3 <= tone <= edge - 1:
        raise MeasureError(f"tone bin {tone} lies outside bins 3 to {edge - 1} of the band")

    window = 0.5 - 0.5 * numpy.cos(2 * numpy.pi * numpy.arange(points) / points)
    power = numpy.abs(numpy.fft.rfft(stream * window)) ** 2
    signal_bins = numpy.arange(tone - 1, tone + 2)
    band_bins = numpy.arange(2, edge + 1)
    strongest = band_bins[numpy.argmax(power[band_bins])]
    if strongest != tone:
        raise MeasureError(f"the strongest in-band bin is {strongest}, the tone is expected at bin {tone}")
    if max(power[tone - 1], power[tone + 1]) > 0.5 * power[tone]:
        raise MeasureError(f"bins {tone - 1} and {tone + 1} do not hold a tone centred on bin {tone}")

    signal = power[signal_bins].sum()
    noise = power[band_bins].sum() - signal
    if noise <= 0:
        raise MeasureError("no noise in the band")
    level = 2 * signal / (points * numpy.sum(window ** 2))
    return 10 * numpy.log10(signal / noise), 10 * numpy.log10(level / 0.5)


def main():
    parser = argparse.ArgumentParser(description="SNDR or ones density of a bit stream")
    parser.add_argument("file")
    parser.add_argument("--density", action="store_true", help="count ones instead of the spectrum")
    parser.add_argument("--skip", type=int, help="settling bits left out (0, or 32 for --density)")
    parser.add_argument("--points", type=int, default=65536, help="bits of the spectrum")
    parser.add_argument("--count", type=int, default=256, help="bits counted for --density")
    parser.add_argument("--frequency", type=float, default=1000.0, help="tone, Hz")
    parser.add_argument("--fs", type=float, default=1.024e6, help="clock, Hz")
    parser.add_argument("--band", type=float, default=4000.0, help="signal band, Hz")
    arguments = parser.parse_args()

    try:
        bits = read_bits(arguments.file)
        if arguments.density:
            skip = 32 if arguments.skip is None else arguments.skip
            window = record(bits, skip, arguments.count, arguments.file)
            ones = int(window.sum())
            print(f"ones = {ones}")
            print(f"ones_density = {ones / window.size:.6f}")
        else:
            skip = 0 if arguments.skip is None else arguments.skip
            window = record(bits, skip, arguments.points, arguments.file)
            sndr, level = spectrum(2.0 * window - 1.0, arguments.frequency, arguments.fs, arguments.band)
            print(f"sndr_db = {sndr:.3f}")
            print(f"signal_dbfs = {level:.3f}")
    except MeasureError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
