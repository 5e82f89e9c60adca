import argparse
import os
import sys

import numpy as np

from settle import WaveformError, check_scale, read_wrdata

CASES = ("0ma", "1ma", "10ma")
PROBE_HZ = 5e6


# READING

def read_loop(path):
    names, data = read_wrdata(path)
    if len(names) != 3 or names[0].lower() != "frequency":
        raise WaveformError(f"{path}: columns {' '.join(names)}, expected frequency, re(T) and im(T)")

    frequency = data[:, 0]
    if frequency[0] <= 0:
        raise WaveformError(f"{path}: frequency {frequency[0]:.6g} Hz is not positive")
    check_scale(path, "frequency", frequency)

    ratio = data[:, 1] + 1j * data[:, 2]
    if np.any(ratio == 0):
        where = frequency[np.flatnonzero(ratio == 0)[0]]
        raise WaveformError(f"{path}: T is exactly zero at {where:.6g} Hz")
    return frequency, ratio


def read_cases(folder):
    paths = {case: os.path.join(folder, f"loop_{case}.txt") for case in CASES}
    missing = [os.path.basename(path) for path in paths.values() if not os.path.isfile(path)]
    if missing:
        raise WaveformError(f"{folder}: missing {', '.join(missing)}")
    return {case: (path, *read_loop(path)) for case, path in paths.items()}


# CROSSINGS

def bode(ratio):
    gain_db = 20 * np.log10(np.abs(ratio))
    phase_deg = np.degrees(np.unwrap(np.angle(ratio)))
    return gain_db, phase_deg


def unity_crossings(frequency, gain_db, phase_deg):
    log_frequency = np.log10(frequency)
    above = gain_db > 0
    crossings = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        log_crossing = log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index])
        phase = phase_deg[index] + fraction * (phase_deg[index + 1] - phase_deg[index])
        crossings.append((float(10 ** log_crossing), float(phase)))
    return crossings


def at_frequency(path, frequency, values, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise WaveformError(f"{path}: sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz "
                            f"does not reach {target:.6g} Hz")
    return float(np.interp(np.log10(target), np.log10(frequency), values))


def wrap(phase_deg):
    return (phase_deg + 180) % 360 - 180


# MAIN LOOP

def main_margin(case, path, frequency, ratio):
    gain_db, phase_deg = bode(ratio)

    # A return ratio near 180 degrees at the bottom of the sweep means the probe or its sign is wrong
    if abs(phase_deg[0]) > 90:
        raise WaveformError(f"{path}: phase {phase_deg[0]:.4g} deg at {frequency[0]:.6g} Hz, "
                            "a negative-feedback return ratio starts near 0 deg")
    if gain_db[-1] >= 0:
        raise WaveformError(f"{path}: |T| is {gain_db[-1]:.4g} dB at the top of the sweep "
                            f"({frequency[-1]:.6g} Hz), so a crossing may lie beyond it")

    crossings = unity_crossings(frequency, gain_db, phase_deg)
    if not crossings:
        raise WaveformError(f"{path}: |T| never reaches unity, so the main loop has no phase margin")
    margins = [180 + phase for _, phase in crossings]

    above = gain_db[frequency > PROBE_HZ]
    peak_db = max([at_frequency(path, frequency, gain_db, PROBE_HZ), *above])

    figures = [
        (f"pm_{case}_deg", min(margins)),
        (f"crossings_{case}", len(crossings)),
        (f"fc_{case}_hz", crossings[0][0]),
        (f"gain_above_5m_{case}_db", peak_db),
    ]
    for number, ((crossing_hz, _), margin) in enumerate(zip(crossings, margins), 1):
        figures += [(f"xing_{case}_{number}_hz", crossing_hz), (f"xing_{case}_{number}_pm_deg", margin)]
    return figures


# POSITIVE LOOP

def positive_margin(case, path, frequency, ratio):
    gain_db, phase_deg = bode(ratio)

    # Unity gain at either end of the sweep hides a crossing or a latch, so 180 would be a guess
    for index in (0, -1):
        if gain_db[index] >= 0:
            raise WaveformError(f"{path}: |T| is {gain_db[index]:.4g} dB at {frequency[index]:.6g} Hz, "
                                "the edge of the sweep")

    crossings = unity_crossings(frequency, gain_db, phase_deg)
    margins = [abs(wrap(phase)) for _, phase in crossings]

    return [
        (f"pm_{case}_deg", min(margins, default=180.0)),
        (f"crossings_{case}", len(crossings)),
        (f"peak_{case}_db", float(np.max(gain_db))),
        (f"gain_5m_{case}_db", at_frequency(path, frequency, gain_db, PROBE_HZ)),
        (f"phase_5m_{case}_deg", wrap(at_frequency(path, frequency, phase_deg, PROBE_HZ))),
    ]


# COMMAND LINE

def measure(mode, folder):
    margin = main_margin if mode == "main" else positive_margin
    figures = []
    for case, (path, frequency, ratio) in read_cases(folder).items():
        figures += margin(case, path, frequency, ratio)

    figures.append(("pm_deg", min(number for name, number in figures if name.startswith("pm_"))))
    if mode == "positive":
        figures.append(("peak_db", max(number for name, number in figures if name.startswith("peak_"))))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margin from the loop_<case>.txt sweeps of a loop testbench.")
    parser.add_argument("mode", choices=("main", "positive"))
    parser.add_argument("--dir", help="run folder, in place of $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("no run folder: pass --dir or set SIGNOFF_DIR")

    try:
        figures = measure(args.mode, folder)
    except WaveformError as error:
        print(f"loop_margin: {error}", file=sys.stderr)
        return 1

    for name, number in figures:
        print(f"{name} = {number:.6g}" if isinstance(number, float) else f"{name} = {number}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
