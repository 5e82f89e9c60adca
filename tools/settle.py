import argparse
import os
import re
import sys

import numpy as np

MIN_ROWS = 10
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NON_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


class WaveformError(Exception):
    pass


# READING

def read_wrdata(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    header_line, names = lines[0]
    if any(NUMBER.fullmatch(name) or NON_FINITE.fullmatch(name) for name in names):
        raise WaveformError(f"{path}:{header_line}: no header of vector names (write the file with wr_vecnames set)")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where the header names {len(names)}")
        for field in fields:
            if NON_FINITE.fullmatch(field):
                raise WaveformError(f"{path}:{number}: non-finite value {field}")
            if not NUMBER.fullmatch(field):
                raise WaveformError(f"{path}:{number}: cannot read {field!r} as a number")
        rows.append([float(field) for field in fields])

    # Gear integration writes some time points several times over, each copy equal to the last
    data = np.array(rows)
    if len(data):
        repeats = np.zeros(len(data), dtype=bool)
        repeats[1:] = np.all(data[1:] == data[:-1], axis=1)
        data = data[~repeats]

    if len(data) < MIN_ROWS:
        raise WaveformError(f"{path}: {len(data)} data rows, at least {MIN_ROWS} are needed")

    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: value out of floating-point range")
    return names, data


def check_scale(path, name, values):
    steps = np.diff(values)
    if np.any(steps <= 0):
        row = int(np.flatnonzero(steps <= 0)[0]) + 2
        raise WaveformError(f"{path}: {name} does not increase at data row {row}")


def read_column(path, column):
    names, data = read_wrdata(path)
    lowered = [name.lower() for name in names]

    matches = [index for index, name in enumerate(lowered) if name == column.lower()]
    if not matches:
        raise WaveformError(f"{path}: no column {column} (found {' '.join(names)})")
    if len(matches) > 1:
        raise WaveformError(f"{path}: column {column} appears {len(matches)} times")

    # Without wr_singlescale every vector carries its own time column to its left
    index = matches[0]
    scales = [position for position in range(index) if lowered[position] == "time"]
    if not scales:
        raise WaveformError(f"{path}: no time column to the left of {column}")

    time = data[:, scales[-1]]
    check_scale(path, "time", time)
    return time, data[:, index]


# FIGURES

def settle_time(time, value, target, tol):
    if tol <= 0 or target == 0:
        raise WaveformError("the settling band needs a non-zero target and a positive tolerance")
    low, high = sorted((target * (1 - tol), target * (1 + tol)))

    inside = (value >= low) & (value <= high)
    if not inside[-1]:
        raise WaveformError(f"{value[-1]:.6g} at the end of the record ({time[-1]:.6g} s), "
                            f"outside the band {low:.6g} to {high:.6g}")

    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        return float(time[0])

    last = outside[-1]
    edge = high if value[last] > high else low
    fraction = (edge - value[last]) / (value[last + 1] - value[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def settle_since(time, value, start, target, tol):
    # Settling counted from start, for a disturbance that ends there (a released short). The
    # record is cut at start, with the value there interpolated.
    if not time[0] <= start < time[-1]:
        raise WaveformError(f"start {start:.6g} s is not inside the record ({time[0]:.6g} to {time[-1]:.6g} s)")
    after = time > start
    cut_time = np.concatenate(([start], time[after]))
    cut_value = np.concatenate(([np.interp(start, time, value)], value[after]))
    return settle_time(cut_time, cut_value, target, tol) - start


def step_excursion(time, value, start, stop, ref):
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:.6g} to {stop:.6g} s is not inside the record "
                            f"({time[0]:.6g} to {time[-1]:.6g} s)")

    inner = value[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, value)
    window = np.concatenate((ends, inner))

    undershoot = ref - float(window.min())
    overshoot = float(window.max()) - ref
    return clip(undershoot), clip(overshoot)


def clip(excursion):
    return excursion if excursion > 0 else 0.0


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling time and load-step excursion of a wrdata waveform.")
    parser.add_argument("file", help="wrdata file, read from --dir or $SIGNOFF_DIR when relative")
    parser.add_argument("--column", required=True, help="vector name as in the header, e.g. v(vout)")
    parser.add_argument("--target", type=float, required=True, help="settled value")
    parser.add_argument("--tol", type=float, required=True, help="relative half-width of the band")
    parser.add_argument("--prefix", help="prepended to every figure name with an underscore")
    parser.add_argument("--since", type=float, help="count the settling time from this time in seconds")
    parser.add_argument("--name", default="settle_us", help="name of the settling figure")
    parser.add_argument("--step-window", type=float, nargs=2, metavar=("T0", "T1"), help="window in seconds")
    parser.add_argument("--ref", type=float, help="reference value for the step window")
    parser.add_argument("--dir", help="run folder")
    args = parser.parse_args(argv)

    if (args.step_window is None) != (args.ref is None):
        parser.error("--step-window and --ref go together")

    folder = args.dir or os.environ.get("SIGNOFF_DIR") or "."
    path = os.path.join(folder, args.file)

    try:
        time, value = read_column(path, args.column)
        if args.since is None:
            settle = settle_time(time, value, args.target, args.tol)
        else:
            settle = settle_since(time, value, args.since, args.target, args.tol)
        figures = [(args.name, settle * 1e6)]
        if args.step_window is not None:
            undershoot, overshoot = step_excursion(time, value, *args.step_window, args.ref)
            figures += [("undershoot_mv", undershoot * 1e3), ("overshoot_mv", overshoot * 1e3)]
    except WaveformError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    for name, number in figures:
        label = f"{args.prefix}_{name}" if args.prefix else name
        print(f"{label} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
