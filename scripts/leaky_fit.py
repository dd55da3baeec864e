"""Fits the leaky-integrator recursion to integrator 1's state sampled at DCLK."""

import argparse
import os
import sys

import numpy


class FitError(Exception):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise FitError(f"{path} holds no waveform")
    names = []
    for name in lines[0]:
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise FitError(f"line {number} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"line {number} holds a field that is no number")
    table = numpy.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise FitError(f"no column '{name}'")
    return table[name]


def rising_edges(table, before):
    """Every column at a fixed time ahead of each upward crossing of DCLK through half the supply.

    The switches start to move as DCLK rises, so the held state is read before the edge.
    """
    time = column(table, "time")
    level = column(table, "dclk") - column(table, "vdd") / 2
    crossings = numpy.nonzero((level[:-1] < 0) & (level[1:] >= 0))[0]
    fraction = -level[crossings] / (level[crossings + 1] - level[crossings])
    instants = time[crossings] + fraction * (time[crossings + 1] - time[crossings]) - before
    instants = instants[instants >= time[0]]
    return {name: numpy.interp(instants, time, values) for name, values in table.items()}


def fit(edges, skip, state_nodes=("o1p", "o1n")):
    """Least squares of x[n+1] = pole x[n] + gain (vin[n] - vref[n] y[n]) + offset."""
    state = column(edges, state_nodes[0]) - column(edges, state_nodes[1])
    vin = column(edges, "vinp") - column(edges, "vinn")
    vref = column(edges, "vrefp") - column(edges, "vrefn")
    decision = numpy.where(column(edges, "d") > column(edges, "vdd") / 2, 1.0, -1.0)
    drive = vin - vref * decision
    if len(state) < skip + 6:
        raise FitError(f"{len(state)} DCLK edges leave too few after skipping {skip}")
    now = slice(skip, len(state) - 1)
    after = slice(skip + 1, len(state))
    design = numpy.column_stack([state[now], drive[now], numpy.ones(len(state) - 1 - skip)])
    solution, _, rank, _ = numpy.linalg.lstsq(design, state[after], rcond=None)
    if rank < 3:
        raise FitError("state and drive do not vary enough to fit three terms")
    residual = state[after] - design @ solution
    pole, gain, offset = solution

    # standard error of the gain from the residual and the design
    variance = residual @ residual / (len(residual) - 3)
    gain_error = numpy.sqrt(variance * numpy.linalg.inv(design.T @ design)[1, 1])

    return {
        "gain": gain,
        "gain_standard_error": gain_error,
        "pole": pole,
        "leak_ppm": (1 - pole) * 1e6,
        "fit_offset_mv": offset * 1e3,
        "fit_residual_uv": numpy.sqrt(numpy.mean(residual**2)) * 1e6,
        "fit_cycles": len(state) - 1 - skip,
    }


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--file")
    parser.add_argument("--skip", type=int, default=4)
    parser.add_argument("--before", type=float, default=100e-9, help="seconds ahead of each edge")
    parser.add_argument("--state", default="o1p,o1n", help="the output pair, positive first")
    arguments = parser.parse_args(argv)
    state_nodes = arguments.state.lower().split(",")
    if len(state_nodes) != 2 or not all(state_nodes):
        raise FitError(f"--state needs two nodes, not '{arguments.state}'")
    path = arguments.file
    if path is None:
        if "SIGNOFF_DIR" not in os.environ:
            raise FitError("no --file and no SIGNOFF_DIR")
        path = os.path.join(os.environ["SIGNOFF_DIR"], "int1.txt")
    if arguments.before < 0:
        raise FitError("--before must not be negative")
    figures = fit(rising_edges(read_table(path), arguments.before), arguments.skip, state_nodes)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FitError as error:
        print(f"leaky_fit: {error}", file=sys.stderr)
        sys.exit(1)
