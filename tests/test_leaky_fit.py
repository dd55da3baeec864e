import os
import sys
import tempfile

import numpy

from check import Suite, run_script

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(os.path.dirname(HERE), "scripts", "leaky_fit.py")
CASES = os.path.join(HERE, "cases")

sys.path.insert(0, os.path.dirname(SCRIPT))
import leaky_fit  # noqa: E402


def write_record(path, pole, gain, offset, cycles=40, swap_decision=False, state_names=("o1p", "o1n"),
                 noise=None):
    """State of a leaky integrator around DCLK edges, with a decision held through each cycle."""
    period = 1e-6
    vdd = 1.2
    bits = [1, 0, 1, 1, 0]
    state = 0.05
    rows = []
    for n in range(cycles):
        y = bits[n % 5]
        vin = 0.1
        vref = 0.5
        decision = vdd if (y ^ swap_decision) else 0.0
        after = pole * state + gain * (vin - vref * (2 * y - 1)) + offset
        if noise is not None:
            after += noise[n]
        # DCLK rises at n + 0.5 and falls at n + 0.85, the state kicks by a third of
        # the step as DCLK rises and moves on after it
        kick = state + (after - state) / 3
        for phase, dclk, level in ((0.2, 0.0, state), (0.45, 0.0, state), (0.49, 0.0, state),
                                   (0.51, vdd, kick), (0.7, vdd, after), (0.84, vdd, after),
                                   (0.86, 0.0, after)):
            time = (n + phase) * period
            rows.append([time, vdd, dclk, decision, 0.6 + level / 2, 0.6 - level / 2,
                         0.6 + vin / 2, 0.6 - vin / 2, 0.85, 0.35])
        state = after
    with open(path, "w") as handle:
        positive, negative = state_names
        handle.write(f"time v(vdd) v(dclk) v(d) v({positive}) v({negative}) v(vinp) v(vinn) v(vrefp) v(vrefn)\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run(*arguments):
    return run_script(SCRIPT, *arguments)


def main():
    suite = Suite("leaky_fit")
    check = suite.check

    with tempfile.TemporaryDirectory() as scratch:
        record = os.path.join(scratch, "record.txt")

        # KNOWN ANSWERS, LEAK AND GAIN IN BOTH ORDERS OF SIZE
        for pole, gain, offset in ((0.9992, 0.4975, 0.001), (0.95, 0.51, -0.002)):
            write_record(record, pole, gain, offset)
            status, figures, text = run("--file", record, "--skip", "2", "--before", "30e-9")
            check(f"gain_{gain}", status == 0 and abs(figures.get("gain", 0) - gain) < 1e-6, text)
            check(f"pole_{pole}", status == 0 and abs(figures.get("pole", 0) - pole) < 1e-6, text)
            check(f"offset_{offset}", status == 0
                  and abs(figures.get("fit_offset_mv", 0) - 1e3 * offset) < 1e-3, text)

        # STANDARD ERROR OF THE GAIN
        # Exact records leave no residual. With an error of 20 uV a cycle the
        # spread of the fitted gain over many records is what each fit states.
        write_record(record, 0.999, 0.5, 0.0)
        status, figures, text = run("--file", record, "--skip", "2", "--before", "30e-9")
        check("standard_error_exact", status == 0 and abs(figures.get("gain_standard_error", 1)) < 1e-9, text)
        generator = numpy.random.default_rng(5)
        gains = []
        errors = []
        for _ in range(400):
            write_record(record, 0.999, 0.5, 0.0, noise=generator.normal(0, 20e-6, 40))
            figures = leaky_fit.fit(leaky_fit.rising_edges(leaky_fit.read_table(record), 30e-9), 2)
            gains.append(figures["gain"])
            errors.append(figures["gain_standard_error"])
        spread = numpy.std(gains)
        stated = numpy.sqrt(numpy.mean(numpy.square(errors)))
        check("standard_error_spread", 0.85 < stated / spread < 1.15, f"{stated:.3g} stated, {spread:.3g} seen")
        noise = generator.normal(0, 20e-6, 40)
        write_record(record, 0.999, 0.5, 0.0, noise=noise)
        status, small, text = run("--file", record, "--skip", "2", "--before", "30e-9")
        write_record(record, 0.999, 0.5, 0.0, noise=4 * noise)
        status_large, large, text_large = run("--file", record, "--skip", "2", "--before", "30e-9")
        ratio = large.get("gain_standard_error", 0) / max(small.get("gain_standard_error", 0), 1e-30)
        check("standard_error_scales", status == 0 and status_large == 0 and 3.5 < ratio < 4.5,
              f"ratio {ratio:.3g} {text} {text_large}")

        # OTHER OUTPUT PAIR, AND THAT PAIR SWAPPED
        write_record(record, 0.998, 0.49, 0.0, state_names=("o2p", "o2n"))
        status, figures, text = run("--file", record, "--skip", "2", "--before", "30e-9", "--state", "o2p,o2n")
        check("state_o2", status == 0 and abs(figures.get("gain", 0) - 0.49) < 1e-6, text)
        status, figures, text = run("--file", record, "--skip", "2", "--before", "30e-9", "--state", "o2n,o2p")
        check("state_swapped_detected", status != 0 or abs(figures.get("gain", 0) - 0.49) > 0.1, text)
        status, _, text = run("--file", record, "--skip", "2", "--before", "30e-9")
        check("fails_on_absent_state", status != 0, text)
        status, _, text = run("--file", record, "--state", "o2p")
        check("fails_on_one_state_node", status != 0, text)
        write_record(record, 0.95, 0.51, -0.002)

        # READ AT THE EDGE ITSELF, THE KICK BIASES THE GAIN
        status, figures, text = run("--file", record, "--skip", "2", "--before", "0")
        check("edge_kick_detected", status != 0 or abs(figures.get("gain", 0) - 0.51) > 1e-3, text)
        status, _, text = run("--file", record, "--before", "-1e-9")
        check("fails_on_negative_before", status != 0, text)

        # DECISION OF THE WRONG SENSE GIVES THE WRONG GAIN
        write_record(record, 0.999, 0.5, 0.0, swap_decision=True)
        status, figures, text = run("--file", record, "--skip", "2", "--before", "30e-9")
        check("swapped_decision_detected", status != 0 or abs(figures.get("gain", 0) - 0.5) > 0.1, text)

        # BAD INPUT MUST FAIL
        write_record(record, 0.999, 0.5, 0.0, cycles=6)
        status, _, text = run("--file", record, "--skip", "4")
        check("fails_on_too_few_edges", status != 0, text)
        status, _, text = run("--file", os.path.join(scratch, "missing.txt"))
        check("fails_on_missing_file", status != 0, text)
        for case in ("garbled.txt", "no_dout.txt", "short_row.txt"):
            status, _, text = run("--file", os.path.join(CASES, case))
            check(f"fails_on_{case}", status != 0, text)

    return suite.finish()


if __name__ == "__main__":
    sys.exit(main())
