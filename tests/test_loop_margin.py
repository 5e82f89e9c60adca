import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "loop_margin.py"
CASES = ("0ma", "1ma", "10ma")
FIGURE = re.compile(r"(\w+) = (\S+)")


# LOOP MODELS

class Loop:
    def __init__(self, gain, poles=(), zeros=(), sections=(), differentiators=()):
        self.gain = gain
        self.poles = poles
        self.zeros = zeros
        self.sections = sections  # (f0, damping of numerator, damping of denominator)
        self.differentiators = differentiators  # corners fa of factors jf/fa

    def response(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        out = self.gain * np.ones(frequency.shape, dtype=complex)
        for pole in self.poles:
            out /= 1 + 1j * frequency / pole
        for zero in self.zeros:
            out *= 1 + 1j * frequency / zero
        for center, numerator, denominator in self.sections:
            out *= (center**2 - frequency**2 + 2j * numerator * center * frequency) \
                / (center**2 - frequency**2 + 2j * denominator * center * frequency)
        for corner in self.differentiators:
            out *= 1j * frequency / corner
        return out

    def phase_deg(self, frequency):
        phase = 90.0 * len(self.differentiators)
        phase -= sum(math.degrees(math.atan(frequency / pole)) for pole in self.poles)
        phase += sum(math.degrees(math.atan(frequency / zero)) for zero in self.zeros)
        for center, numerator, denominator in self.sections:
            real = center**2 - frequency**2
            phase += math.degrees(math.atan2(2 * numerator * center * frequency, real))
            phase -= math.degrees(math.atan2(2 * denominator * center * frequency, real))
        return phase

    def gain_db(self, frequency):
        return 20 * math.log10(abs(complex(self.response([frequency])[0])))


def unity_points(loop, low=1e2, high=1e9):
    grid = np.logspace(math.log10(low), math.log10(high), 40001)
    level = np.log(np.abs(loop.response(grid)))
    points = []
    for index in np.flatnonzero((level[:-1] > 0) != (level[1:] > 0)):
        left, right = math.log10(grid[index]), math.log10(grid[index + 1])
        left_above = level[index] > 0
        for _ in range(100):
            middle = (left + right) / 2
            if (loop.gain_db(10**middle) > 0) == left_above:
                left = middle
            else:
                right = middle
        points.append(10 ** ((left + right) / 2))
    return points


def wrap(phase_deg):
    return (phase_deg + 180) % 360 - 180


def with_phase_at_unity(shape, phase_deg, low, high):
    # Scale the shape so that |T| = 1 exactly where its phase is phase_deg
    left, right = math.log10(low), math.log10(high)
    for _ in range(100):
        middle = (left + right) / 2
        if shape.phase_deg(10**middle) > phase_deg:
            left = middle
        else:
            right = middle
    frequency = 10 ** ((left + right) / 2)
    shape.gain = 1.0
    shape.gain = 10 ** (-shape.gain_db(frequency) / 20)
    return shape


# FILES AND RUNS

def sweep(start=1e2, stop=1e9, per_decade=50):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


def write_loop(path, frequency, ratio):
    lines = [" frequency         t                 t                "]
    lines += [f" {f:.10e} {r.real: .10e} {r.imag: .10e} " for f, r in zip(frequency, ratio)]
    path.write_text("\n".join(lines) + "\n")


def write_cases(folder, loops, frequency=None):
    frequency = sweep() if frequency is None else frequency
    for case in CASES:
        write_loop(folder / f"loop_{case}.txt", frequency, loops[case].response(frequency))


def run(mode, folder=None, signoff_dir=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    command = [sys.executable, str(SCRIPT), mode]
    if folder is not None:
        command += ["--dir", str(folder)]
    return subprocess.run(command, capture_output=True, text=True, env=env, cwd=ROOT)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    parsed = [FIGURE.fullmatch(line) for line in lines]
    assert all(parsed), lines
    values = {match[1]: float(match[2]) for match in parsed}
    assert len(values) == len(lines), "a figure is printed twice"
    return values


def refused(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


def two_pole_crossing(gain, first, second):
    # (1 + x/first^2)(1 + x/second^2) = gain^2 with x = f^2
    a = 1 / (first**2 * second**2)
    b = 1 / first**2 + 1 / second**2
    c = 1 - gain**2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


# MAIN LOOP

TWO_POLE = {"0ma": 1e6, "1ma": 2e6, "10ma": 500e3}  # second pole, also in the ngspice cases


@pytest.mark.parametrize("folder", ["generated", "ngspice"])
def test_two_pole_known_answer(tmp_path, folder):
    if folder == "generated":
        loops = {case: Loop(1000, (1e3, second)) for case, second in TWO_POLE.items()}
        write_cases(tmp_path, loops)
        source = tmp_path
    else:
        source = ROOT / "tests" / "cases" / "loop_two_pole"

    values = figures(run("main", source))
    assert set(values) == {f"{name}_{case}_{unit}" for case in CASES for name, unit in
                           (("pm", "deg"), ("fc", "hz"), ("gain_above_5m", "db"),
                            ("xing", "1_hz"), ("xing", "1_pm_deg"))} | {f"crossings_{case}" for case in CASES} | {"pm_deg"}

    for case, second in TWO_POLE.items():
        crossing = two_pole_crossing(1000, 1e3, second)
        margin = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / second))
        assert values[f"crossings_{case}"] == 1
        assert values[f"pm_{case}_deg"] == pytest.approx(margin, abs=0.5)
        assert values[f"xing_{case}_1_pm_deg"] == pytest.approx(margin, abs=0.5)
        assert values[f"fc_{case}_hz"] == pytest.approx(crossing, rel=0.02)
        assert values[f"xing_{case}_1_hz"] == pytest.approx(crossing, rel=0.02)
        assert values[f"gain_above_5m_{case}_db"] == pytest.approx(Loop(1000, (1e3, second)).gain_db(5e6), abs=0.05)


def test_three_pole_known_answer(tmp_path):
    loops = {"0ma": Loop(1000, (1e3, 1e6, 3e6)),
             "1ma": Loop(1000, (1e3, 1e6, 10e6)),
             "10ma": Loop(300, (1e3, 2e6, 4e6))}
    write_cases(tmp_path, loops, sweep(per_decade=20))
    values = figures(run("main", tmp_path))

    for case, loop in loops.items():
        (crossing,) = unity_points(loop)
        assert loop.gain_db(crossing) == pytest.approx(0, abs=1e-9)
        assert values[f"crossings_{case}"] == 1
        assert values[f"fc_{case}_hz"] == pytest.approx(crossing, rel=0.02)
        assert values[f"pm_{case}_deg"] == pytest.approx(180 + loop.phase_deg(crossing), abs=0.5)


# Lag at the notch entry makes the first crossing worst, and lag past the peak makes the last one worst
NOTCH_FIRST = Loop(1000, (1e3, 20e6), sections=((300e3, 0.02, 0.5),))
PEAK_LAST = Loop(1000, (1e3,), sections=((3e6, 0.5, 0.05),))


@pytest.mark.parametrize("loop, worst", [(NOTCH_FIRST, 0), (PEAK_LAST, 2)], ids=["worst_first", "worst_last"])
def test_least_margin_of_several_crossings(tmp_path, loop, worst):
    crossings = unity_points(loop)
    margins = [180 + loop.phase_deg(crossing) for crossing in crossings]
    assert len(crossings) == 3
    assert int(np.argmin(margins)) == worst
    assert sorted(margins)[1] - min(margins) > 20

    write_cases(tmp_path, {"0ma": loop, "1ma": Loop(1000, (1e3, 1e6)), "10ma": Loop(1000, (1e3, 1e6))})
    values = figures(run("main", tmp_path))

    assert values["crossings_0ma"] == 3
    assert values["pm_0ma_deg"] == pytest.approx(min(margins), abs=0.5)
    assert values["pm_deg"] == pytest.approx(min(margins), abs=0.5)
    assert values["fc_0ma_hz"] == pytest.approx(crossings[0], rel=0.02)
    for number, (crossing, margin) in enumerate(zip(crossings, margins), 1):
        assert values[f"xing_0ma_{number}_hz"] == pytest.approx(crossing, rel=0.02)
        assert values[f"xing_0ma_{number}_pm_deg"] == pytest.approx(margin, abs=0.5)


def test_peaking_above_5mhz_is_reported(tmp_path):
    loop = Loop(1000, (1e3,), sections=((20e6, 0.5, 0.05),))
    write_cases(tmp_path, {case: loop for case in CASES})
    values = figures(run("main", tmp_path))

    peak = max(loop.gain_db(frequency) for frequency in np.logspace(math.log10(5e6), 9, 20001))
    assert peak > loop.gain_db(5e6) + 5
    assert values["gain_above_5m_0ma_db"] == pytest.approx(peak, abs=0.2)


def test_no_crossing_is_refused(tmp_path):
    loops = {case: Loop(1000, (1e3, 1e6)) for case in CASES}
    loops["1ma"] = Loop(0.5, (1e6,))
    write_cases(tmp_path, loops)
    result = run("main", tmp_path)
    refused(result)
    assert "unity" in result.stderr


def test_inverted_return_ratio_is_refused(tmp_path):
    loops = {case: Loop(1000, (1e3, 1e6)) for case in CASES}
    loops["10ma"] = Loop(-1000, (1e3, 1e6))
    write_cases(tmp_path, loops)
    refused(run("main", tmp_path))


def test_sweep_ending_above_unity_is_refused(tmp_path):
    write_cases(tmp_path, {case: Loop(1000, (1e3, 1e6)) for case in CASES}, sweep(stop=100e3))
    refused(run("main", tmp_path))


def test_sweep_short_of_5mhz_is_refused(tmp_path):
    write_cases(tmp_path, {case: Loop(10, (1e3,)) for case in CASES}, sweep(stop=1e6))
    refused(run("main", tmp_path))


# POSITIVE LOOP

def rising_30():
    return with_phase_at_unity(Loop(1.0, (100e3, 10e6, 10e6), differentiators=(100e3,)), 30, 1e2, 1e9)


def falling_30():
    return with_phase_at_unity(Loop(1.0, (100e3, 100e3, 1e6), differentiators=(100e3, 100e3)), -30, 1e2, 1e9)


def positive_margins(loop):
    return [abs(wrap(loop.phase_deg(crossing))) for crossing in unity_points(loop)]


def test_positive_below_unity_gives_180(tmp_path):
    loop = Loop(0.5, (100e3, 10e6), differentiators=(100e3,))
    write_cases(tmp_path, {case: loop for case in CASES})
    values = figures(run("positive", tmp_path))

    assert values["pm_deg"] == 180
    for case in CASES:
        assert values[f"pm_{case}_deg"] == 180
        assert values[f"crossings_{case}"] == 0


@pytest.mark.parametrize("shape", [rising_30, falling_30], ids=["worst_first_plus", "worst_second_minus"])
def test_positive_crossing_at_30_degrees(tmp_path, shape):
    loop = shape()
    crossings = unity_points(loop)
    margins = positive_margins(loop)
    assert len(crossings) == 2
    assert min(margins) == pytest.approx(30, abs=1e-6)
    assert max(margins) > 38
    assert wrap(loop.phase_deg(crossings[int(np.argmin(margins))])) == pytest.approx(
        30 if shape is rising_30 else -30, abs=1e-6)

    write_cases(tmp_path, {"0ma": loop, "1ma": Loop(0.5, (100e3, 10e6), differentiators=(100e3,)), "10ma": loop})
    values = figures(run("positive", tmp_path))

    assert values["crossings_0ma"] == 2
    assert values["pm_0ma_deg"] == pytest.approx(30, abs=0.5)
    assert values["pm_1ma_deg"] == 180
    assert values["pm_10ma_deg"] == pytest.approx(30, abs=0.5)
    assert values["pm_deg"] == pytest.approx(30, abs=0.5)


def test_positive_least_over_cases(tmp_path):
    plus_50 = with_phase_at_unity(Loop(1.0, (100e3, 10e6, 10e6), differentiators=(100e3,)), 50, 1e2, 1e9)
    minus_35 = with_phase_at_unity(Loop(1.0, (100e3, 100e3, 1e6), differentiators=(100e3, 100e3)), -35, 1e2, 1e9)
    loops = {"0ma": plus_50, "1ma": minus_35, "10ma": Loop(0.5, (100e3, 10e6), differentiators=(100e3,))}
    write_cases(tmp_path, loops)
    values = figures(run("positive", tmp_path))

    assert values["pm_0ma_deg"] == pytest.approx(min(positive_margins(plus_50)), abs=0.5)
    assert values["pm_1ma_deg"] == pytest.approx(35, abs=0.5)
    assert values["pm_10ma_deg"] == 180
    assert values["pm_deg"] == pytest.approx(35, abs=0.5)


def test_positive_gain_and_phase_at_5mhz(tmp_path):
    loops = {"0ma": rising_30(), "1ma": falling_30(), "10ma": Loop(0.5, (100e3, 10e6), differentiators=(100e3,))}
    write_cases(tmp_path, loops, sweep(per_decade=20))
    values = figures(run("positive", tmp_path))

    for case, loop in loops.items():
        assert values[f"gain_5m_{case}_db"] == pytest.approx(loop.gain_db(5e6), abs=0.1)
        assert values[f"phase_5m_{case}_deg"] == pytest.approx(wrap(loop.phase_deg(5e6)), abs=0.5)
    assert set(values) == {f"{name}_{case}_{unit}" for case in CASES for name, unit in
                           (("pm", "deg"), ("gain_5m", "db"), ("phase_5m", "deg"), ("peak", "db"))} \
        | {f"crossings_{case}" for case in CASES} | {"pm_deg", "peak_db"}


def peaked(peak_db):
    # Band-pass loop below unity whose resonance at 2 MHz rises peak_db above its 0.1 plateau
    damping = 10 ** (-(peak_db + 20) / 20)
    return Loop(0.1, (100e6,), differentiators=(), sections=((2e6, 1.0, damping),))


@pytest.mark.parametrize("order", [(-8, -14, -20), (-20, -14, -8)], ids=["worst_first", "worst_last"])
def test_positive_peak_gain_is_the_largest_over_cases(tmp_path, order):
    loops = {case: peaked(level) for case, level in zip(CASES, order)}
    write_cases(tmp_path, loops, sweep(per_decade=400))
    values = figures(run("positive", tmp_path))

    for case, level in zip(CASES, order):
        assert values[f"crossings_{case}"] == 0
        assert values[f"peak_{case}_db"] == pytest.approx(level, abs=0.3)
    assert values["peak_db"] == pytest.approx(-8, abs=0.3)


def test_positive_unity_at_sweep_edge_is_refused(tmp_path):
    loops = {case: rising_30() for case in CASES}
    loops["1ma"] = Loop(2.0, (1e6,))
    write_cases(tmp_path, loops)
    refused(run("positive", tmp_path))


# BAD INPUT

@pytest.fixture(params=["main", "positive"])
def valid(request, tmp_path):
    if request.param == "main":
        loops = {case: Loop(1000, (1e3, 1e6)) for case in CASES}
    else:
        loops = {case: rising_30() for case in CASES}
    write_cases(tmp_path, loops)
    assert run(request.param, tmp_path).returncode == 0
    return request.param, tmp_path


def edit_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


def test_missing_file(valid):
    mode, folder = valid
    (folder / "loop_1ma.txt").unlink()
    result = run(mode, folder)
    refused(result)
    assert "loop_1ma.txt" in result.stderr


def test_garbled_line(valid):
    mode, folder = valid
    edit_line(folder / "loop_10ma.txt", 40, " 1.0000000000e+04  9.99e-01 -6.2829372668e-0x ")
    refused(run(mode, folder))


def test_short_line(valid):
    mode, folder = valid
    edit_line(folder / "loop_0ma.txt", 40, " 1.0000000000e+04  9.99e-01")
    refused(run(mode, folder))


def test_empty_file(valid):
    mode, folder = valid
    (folder / "loop_0ma.txt").write_text("")
    refused(run(mode, folder))


@pytest.mark.parametrize("token", ["nan", "-nan", "inf"])
def test_non_finite_value(valid, token):
    mode, folder = valid
    path = folder / "loop_1ma.txt"
    fields = path.read_text().splitlines()[30].split()
    edit_line(path, 30, f" {fields[0]} {token} {fields[2]} ")
    refused(run(mode, folder))


def test_non_increasing_frequency(valid):
    mode, folder = valid
    path = folder / "loop_0ma.txt"
    lines = path.read_text().splitlines()
    lines[20], lines[21] = lines[21], lines[20]
    path.write_text("\n".join(lines) + "\n")
    refused(run(mode, folder))


def test_too_few_rows(valid):
    mode, folder = valid
    path = folder / "loop_10ma.txt"
    frequency = np.logspace(2, 9, 9)
    write_loop(path, frequency, Loop(1000, (1e3, 1e6)).response(frequency))
    refused(run(mode, folder))


def test_header_missing(valid):
    mode, folder = valid
    path = folder / "loop_0ma.txt"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    refused(run(mode, folder))


# RUN FOLDER

def test_run_folder_from_environment(valid):
    mode, folder = valid
    assert run(mode, signoff_dir=folder).stdout == run(mode, folder).stdout


def test_dir_overrides_environment(valid, tmp_path_factory):
    mode, folder = valid
    empty = tmp_path_factory.mktemp("empty")
    assert figures(run(mode, folder, signoff_dir=empty))
    refused(run(mode, signoff_dir=empty))


def test_no_run_folder(valid):
    mode, _ = valid
    refused(run(mode))
