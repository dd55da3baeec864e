import math
import os
import sys
import tempfile

import numpy

from check import Suite, run_script

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(os.path.dirname(HERE), "scripts", "sndr.py")
CASES = os.path.join(HERE, "cases", "sndr")
POINTS = 65536
FS = 1.024e6


def write_bits(path, bits, per_line=True):
    with open(path, "w") as handle:
        text = "".join("1" if bit else "0" for bit in bits)
        handle.write("\n".join(text) + "\n" if per_line else text + "\n")


def tone(bin_number, amplitude, points=POINTS):
    return amplitude * numpy.sin(2 * numpy.pi * bin_number * (numpy.arange(points) + 0.5) / points)


def dithered(signal, seed=7):
    """sign(s + d), d uniform in -1 to 1: a +-1 stream whose mean is s, with white error of variance 1 - s^2."""
    dither = numpy.random.default_rng(seed).uniform(-1.0, 1.0, signal.size)
    return signal + dither > 0


def dithered_sndr(amplitude, noise_bins):
    """SNDR of a dithered tone of POINTS samples over noise_bins bins of white error."""
    variance = 1.0 - amplitude ** 2 / 2
    return 10 * math.log10(POINTS * amplitude ** 2 / (4 * noise_bins * variance))


def second_order_loop(signal):
    """Ideal Boser-Wooley loop, gain 0.5 per integrator, in units of vref."""
    x1 = x2 = 0.0
    bits = numpy.empty(signal.size, dtype=bool)
    for n, u in enumerate(signal):
        y = 1.0 if x2 > 0 else -1.0
        bits[n] = y > 0
        x1, x2 = x1 + 0.5 * (u - y), x2 + 0.5 * (x1 - y)
    return bits


def run(*arguments):
    return run_script(SCRIPT, *arguments)


def main():
    suite = Suite("sndr")
    check = suite.check

    with tempfile.TemporaryDirectory() as scratch:
        stream = os.path.join(scratch, "bits.txt")

        # SQUARE WAVE: ITS THIRD HARMONIC IS THE ONLY ERROR IN THE BAND
        # A +-1 square wave of P samples a period has harmonics k of amplitude
        # 4 / (P sin(pi k / P)); the fifth lies above 4 kHz.
        write_bits(stream, tone(64, 1.0) > 0)
        period = POINTS / 64
        expected = 20 * math.log10(math.sin(3 * math.pi / period) / math.sin(math.pi / period))
        level = 20 * math.log10(4 / (period * math.sin(math.pi / period)))
        status, figures, text = run(stream)
        check("square_wave_sndr", status == 0 and abs(figures.get("sndr_db", 0) - expected) < 0.01,
              f"expected {expected:.3f}: {text}")
        check("square_wave_level", status == 0 and abs(figures.get("signal_dbfs", 0) - level) < 0.01,
              f"expected {level:.3f}: {text}")
        write_bits(stream, tone(64, 1.0) > 0, per_line=False)
        status, figures, text = run(stream)
        check("plain_string", status == 0 and abs(figures.get("sndr_db", 0) - expected) < 0.01, text)

        # WHITE ERROR OF KNOWN LEVEL
        # Bins 2 to kb without the three signal bins hold the error.
        write_bits(stream, dithered(tone(64, 0.5)))
        status, figures, text = run(stream, "--band", "256e3")
        expected = dithered_sndr(0.5, 16384 - 1 - 3)
        check("white_wide_band", status == 0 and abs(figures.get("sndr_db", 0) - expected) < 0.15,
              f"expected {expected:.3f}: {text}")
        status, figures, text = run(stream)
        expected = dithered_sndr(0.5, 256 - 1 - 3)
        check("white_4khz_band", status == 0 and abs(figures.get("sndr_db", 0) - expected) < 1.0,
              f"expected {expected:.3f}: {text}")
        # The error in the three signal bins moves the level by about 0.1 dB rms.
        check("white_level", status == 0 and abs(figures.get("signal_dbfs", 0) + 6.021) < 0.4, text)

        # HALF AND DOUBLE AMPLITUDE
        # One dither for all three, so most of the error in the signal bins is common.
        results = {}
        for amplitude in (0.1, 0.2, 0.4):
            write_bits(stream, dithered(tone(64, amplitude)))
            status, figures, text = run(stream, "--band", "256e3")
            results[amplitude] = figures if status == 0 else {}
        for low, high in ((0.1, 0.2), (0.2, 0.4)):
            if not (results[low] and results[high]):
                check(f"step_{low}_to_{high}", False, "a run failed")
                continue
            expected = dithered_sndr(high, 16380) - dithered_sndr(low, 16380)
            step = results[high]["sndr_db"] - results[low]["sndr_db"]
            check(f"sndr_step_{low}_to_{high}", abs(step - expected) < 0.5, f"{step:.3f} against {expected:.3f}")
            step = results[high]["signal_dbfs"] - results[low]["signal_dbfs"]
            check(f"level_step_{low}_to_{high}", abs(step - 20 * math.log10(2)) < 0.3, f"{step:.3f}")

        # IDEAL SECOND-ORDER LOOP, -6 DBFS, 1 KHZ
        settle = 256
        signal = 0.5 * numpy.sin(2 * numpy.pi * 1000 * numpy.arange(settle + POINTS) / FS)
        write_bits(stream, second_order_loop(signal))
        status, figures, text = run(stream, "--skip", str(settle))
        check("ideal_loop_sqnr", status == 0 and 85.0 < figures.get("sndr_db", 0) < 86.0, text)
        status, _, text = run(stream, "--skip", str(settle - 1))
        check("fails_on_wrong_skip", status != 0, text)

        # TONE OFF ITS BIN
        for name, bin_number in (("bin_65", 65), ("half_bin", 64.5), ("bin_128", 128)):
            write_bits(stream, dithered(tone(bin_number, 0.5)))
            status, _, text = run(stream)
            check(f"fails_on_tone_at_{name}", status != 0, text)
        write_bits(stream, tone(64.25, 1.0) > 0)
        status, figures, text = run(stream)
        check("quarter_bin_off_shows_as_noise", status != 0 or figures.get("sndr_db", 99) < 30, text)
        write_bits(stream, tone(64, 1.0) > 0)
        status, _, text = run(stream, "--frequency", "1001")
        check("fails_on_incoherent_frequency", status != 0, text)
        status, _, text = run(stream, "--frequency", "4000")
        check("fails_on_tone_outside_band", status != 0, text)

        # DENSITY
        bits = numpy.zeros(300, dtype=bool)
        bits[:32] = True
        bits[32:288] = numpy.arange(256) % 5 < 3
        bits[288:] = False
        write_bits(stream, bits[:288])
        status, figures, text = run(stream, "--density")
        ones = int(bits[32:288].sum())
        check("density_count", status == 0 and figures.get("ones") == ones, f"{ones}: {text}")
        check("density", status == 0 and abs(figures.get("ones_density", 0) - ones / 256) < 1e-6, text)
        write_bits(stream, bits[1:288])
        status, figures, text = run(stream, "--density", "--skip", "31")
        check("density_window_start", status == 0 and figures.get("ones") == int(bits[32:288].sum()), text)
        check("pattern_tells_windows_apart", int(bits[33:289].sum()) != ones)
        write_bits(stream, ~bits[:288])
        status, figures, text = run(stream, "--density")
        check("density_inverted", status == 0 and figures.get("ones") == 256 - ones, text)

        # BAD INPUT MUST FAIL
        write_bits(stream, tone(64, 1.0)[:POINTS - 1] > 0)
        status, _, text = run(stream)
        check("fails_on_short_stream", status != 0, text)
        write_bits(stream, numpy.concatenate([tone(64, 1.0) > 0, [True]]))
        status, _, text = run(stream)
        check("fails_on_long_stream", status != 0, text)
        write_bits(stream, bits[:287])
        status, _, text = run(stream, "--density")
        check("fails_on_short_count", status != 0, text)
        status, _, text = run(os.path.join(scratch, "missing.txt"))
        check("fails_on_missing_file", status != 0, text)
        for case in ("empty.txt", "garbled.txt", "numbers.txt"):
            for mode in ([], ["--density", "--skip", "0", "--count", "8"]):
                status, _, text = run(os.path.join(CASES, case), *mode)
                check(f"fails_on_{case}{'_density' if mode else ''}", status != 0, text)

    return suite.finish()


if __name__ == "__main__":
    sys.exit(main())
