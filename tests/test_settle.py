import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "settle.py"
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"(\w+) = (\S+)")

sys.path.insert(0, str(ROOT / "tools"))
import settle  # noqa: E402


# WAVEFORMS

def write_wave(path, time, columns, singlescale=True):
    if singlescale:
        names = ["time", *columns]
        rows = zip(time, *columns.values())
    else:
        names = [name for column in columns for name in ("time", column)]
        rows = ([value for sample in samples for value in (instant, sample)]
                for instant, *samples in zip(time, *columns.values()))
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) + " " for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def corners(points, step=10e-9):
    # Piecewise-linear waveform through (time, value) points, sampled on a fixed grid holding every corner
    times, values = zip(*points)
    time = np.round(np.arange(0, times[-1] + step / 2, step) / step) * step
    return time, np.interp(time, times, values)


def first_order(tau=2e-6, stop=40e-6, step=10e-9):
    time = np.arange(0, stop + step / 2, step)
    return time, 1.5 * (1 - np.exp(-time / tau))


def run(*arguments, signoff_dir=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    command = [sys.executable, str(SCRIPT), *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True, env=env, cwd=ROOT)


def figures(result):
    assert result.returncode == 0, result.stderr
    parsed = [FIGURE.fullmatch(line) for line in result.stdout.splitlines()]
    assert parsed and all(parsed), result.stdout
    return {match[1]: match[2] for match in parsed}


def refused(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


BAND = ("--column", "v(vout)", "--target", 1.5, "--tol", 0.01)


# SETTLING

@pytest.mark.parametrize("tol", [0.01, 0.02, 0.001])
def test_first_order_step(tmp_path, tol):
    tau = 2e-6
    time, value = first_order(tau)
    expected = tau * math.log(1 / tol)

    assert settle.settle_time(time, value, 1.5, tol) == pytest.approx(expected, rel=1e-4)

    path = write_wave(tmp_path / "step.txt", time, {"v(vout)": value})
    values = figures(run(path, "--column", "v(vout)", "--target", 1.5, "--tol", tol))
    assert set(values) == {"settle_us"}
    assert float(values["settle_us"]) == pytest.approx(expected * 1e6, rel=1e-4)


@pytest.mark.parametrize("name", ["rc_step.txt", "rc_step_pairs.txt"])
def test_ngspice_rc_step(name):
    # 1 kOhm and 1 nF driven by a 100 ns ramp to 1.5 V
    tau, ramp = 1e-6, 100e-9
    expected = tau * math.log(100 * tau / ramp * math.expm1(ramp / tau))

    values = figures(run(CASES / name, "--column", "v(out)", "--target", 1.5, "--tol", 0.01))
    assert float(values["settle_us"]) == pytest.approx(expected * 1e6, rel=5e-3)

    values = figures(run(CASES / name, "--column", "V(IN)", "--target", 1.5, "--tol", 0.01))
    assert float(values["settle_us"]) == pytest.approx(0.099, rel=1e-3)


def test_leaves_band_late(tmp_path):
    time, value = corners([(0, 0), (10e-6, 1.5), (30e-6, 1.5), (30.5e-6, 1.53), (31e-6, 1.5), (50e-6, 1.5)])
    assert settle.settle_time(time, value, 1.5, 0.01) == pytest.approx(30.75e-6, rel=1e-9)

    path = write_wave(tmp_path / "late.txt", time, {"v(vout)": value})
    assert float(figures(run(path, *BAND))["settle_us"]) == pytest.approx(30.75, rel=1e-5)


@pytest.mark.parametrize("first, second", [(1.53, 1.47), (1.47, 1.53)], ids=["above_then_below", "below_then_above"])
def test_last_excursion_wins(first, second):
    time, value = corners([(0, 1.5), (10e-6, 1.5), (10.5e-6, first), (11e-6, 1.5),
                           (20e-6, 1.5), (20.5e-6, second), (21e-6, 1.5), (30e-6, 1.5)])
    assert settle.settle_time(time, value, 1.5, 0.01) == pytest.approx(20.75e-6, rel=1e-9)


def test_inside_from_start():
    time, value = corners([(0, 1.5), (5e-6, 1.51), (10e-6, 1.49), (20e-6, 1.5)])
    assert settle.settle_time(time, value, 1.5, 0.01) == 0


def test_negative_target():
    time, value = corners([(0, 0), (4e-6, -1.5), (10e-6, -1.5)])
    assert settle.settle_time(time, value, -1.5, 0.01) == pytest.approx(3.96e-6, rel=1e-9)


@pytest.mark.parametrize("points", [
    [(0, 0), (10e-6, 1.5), (20e-6, 1.5), (30e-6, 1.45)],
    [(0, 0), (10e-6, 1.2), (30e-6, 1.3)],
    [(0, 1.6), (30e-6, 1.6)],
], ids=["leaves_at_end", "never_reaches", "always_above"])
def test_outside_band_at_end_is_refused(tmp_path, points):
    time, value = corners(points)
    with pytest.raises(settle.WaveformError):
        settle.settle_time(time, value, 1.5, 0.01)
    refused(run(write_wave(tmp_path / "wave.txt", time, {"v(vout)": value}), *BAND))


# LOAD STEP

def step_run(tmp_path, points, start, stop, ref=1.5):
    time, value = corners(points)
    path = write_wave(tmp_path / "step.txt", time, {"v(vout)": value})
    values = figures(run(path, *BAND, "--step-window", start, stop, "--ref", ref))
    return {name: float(number) for name, number in values.items()}, values


def test_known_dip(tmp_path):
    points = [(0, 1.5), (20e-6, 1.5), (20.2e-6, 1.47), (21e-6, 1.51), (22e-6, 1.5), (40e-6, 1.5)]
    values, _ = step_run(tmp_path, points, 19e-6, 25e-6)
    assert values["undershoot_mv"] == pytest.approx(30, abs=1e-6)
    assert values["overshoot_mv"] == pytest.approx(10, abs=1e-6)
    assert values["settle_us"] == pytest.approx(20.5, rel=1e-5)


def test_rising_only_has_no_undershoot(tmp_path):
    points = [(0, 1.5), (20e-6, 1.5), (21e-6, 1.512), (40e-6, 1.512)]
    values, text = step_run(tmp_path, points, 20.5e-6, 25e-6)
    assert text["undershoot_mv"] == "0"
    assert values["overshoot_mv"] == pytest.approx(12, abs=1e-6)


def test_falling_only_has_no_overshoot(tmp_path):
    points = [(0, 1.5), (20e-6, 1.5), (21e-6, 1.488), (40e-6, 1.488)]
    values, text = step_run(tmp_path, points, 20.5e-6, 25e-6)
    assert text["overshoot_mv"] == "0"
    assert values["undershoot_mv"] == pytest.approx(12, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.46, 1.48), (1.48, 1.46)], ids=["deeper_first", "deeper_second"])
def test_deepest_dip_wins(tmp_path, first, second):
    points = [(0, 1.5), (20e-6, 1.5), (20.5e-6, first), (21e-6, 1.5), (23e-6, 1.5),
              (23.5e-6, second), (24e-6, 1.5), (40e-6, 1.5)]
    values, _ = step_run(tmp_path, points, 19e-6, 30e-6)
    assert values["undershoot_mv"] == pytest.approx(40, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.52, 1.535), (1.535, 1.52)], ids=["higher_second", "higher_first"])
def test_highest_peak_wins(tmp_path, first, second):
    points = [(0, 1.5), (20e-6, 1.5), (20.5e-6, first), (21e-6, 1.5), (23e-6, 1.5),
              (23.5e-6, second), (24e-6, 1.5), (40e-6, 1.5)]
    values, _ = step_run(tmp_path, points, 19e-6, 30e-6)
    assert values["overshoot_mv"] == pytest.approx(35, abs=1e-6)


def test_dip_outside_window_is_ignored(tmp_path):
    points = [(0, 1.5), (5e-6, 1.5), (5.5e-6, 1.4), (6e-6, 1.5), (20e-6, 1.5), (20.5e-6, 1.48),
              (21e-6, 1.5), (40e-6, 1.5)]
    values, _ = step_run(tmp_path, points, 19e-6, 30e-6)
    assert values["undershoot_mv"] == pytest.approx(20, abs=1e-6)


def test_window_ends_between_samples():
    time = np.arange(0, 21) * 1e-6
    value = np.interp(time, [0, 10e-6, 11e-6, 20e-6], [1.5, 1.5, 1.45, 1.45])
    undershoot, overshoot = settle.step_excursion(time, value, 9e-6, 10.5e-6, 1.5)
    assert undershoot == pytest.approx(0.025, rel=1e-9)
    assert overshoot == 0


def test_prefix(tmp_path):
    points = [(0, 1.5), (20e-6, 1.5), (20.2e-6, 1.47), (22e-6, 1.5), (40e-6, 1.5)]
    time, value = corners(points)
    path = write_wave(tmp_path / "step.txt", time, {"v(vout)": value})
    values = figures(run(path, *BAND, "--prefix", "fall", "--step-window", 19e-6, 25e-6, "--ref", 1.5))
    assert set(values) == {"fall_settle_us", "fall_undershoot_mv", "fall_overshoot_mv"}



# SETTLING AFTER A RELEASE

def test_recovery_since_release(tmp_path):
    # Shorted (0 V) until 60 us, then a first-order rise with tau 2 us from the release
    tau, release = 2e-6, 60e-6
    time = np.arange(0, 100e-6 + 5e-9, 10e-9)
    value = np.where(time < release, 0.0, 1.5 * (1 - np.exp(-(time - release) / tau)))
    expected = tau * math.log(100)
    assert settle.settle_since(time, value, release, 1.5, 0.01) == pytest.approx(expected, rel=1e-4)

    path = write_wave(tmp_path / "short.txt", time, {"v(vout)": value})
    values = figures(run(path, *BAND, "--since", release, "--name", "recover_us"))
    assert set(values) == {"recover_us"}
    assert float(values["recover_us"]) == pytest.approx(expected * 1e6, rel=1e-4)


def test_recovery_ignores_what_came_before(tmp_path):
    # Inside the band at the release and after it; the dip before the release does not count
    time, value = corners([(0, 1.5), (10e-6, 1.5), (10.5e-6, 1.3), (11e-6, 1.5), (40e-6, 1.5)])
    assert settle.settle_since(time, value, 20e-6, 1.5, 0.01) == 0
    assert settle.settle_time(time, value, 1.5, 0.01) == pytest.approx(10.9625e-6, rel=1e-6)


def test_recovery_counts_a_late_overshoot():
    time, value = corners([(0, 0), (60e-6, 0), (70e-6, 1.5), (75e-6, 1.56), (85e-6, 1.5), (100e-6, 1.5)])
    # The overshoot falls back through 1.515 V at 75 + 10 * 45/60 us
    assert settle.settle_since(time, value, 60e-6, 1.5, 0.01) == pytest.approx(22.5e-6, rel=1e-6)


@pytest.mark.parametrize("since", [-1e-6, 100e-6, 200e-6])
def test_release_outside_record_is_refused(tmp_path, since):
    time, value = first_order(stop=100e-6)
    path = write_wave(tmp_path / "short.txt", time, {"v(vout)": value})
    refused(run(path, *BAND, "--since", since, "--name", "recover_us"))


# COLUMNS AND RUN FOLDER

@pytest.mark.parametrize("singlescale", [True, False])
def test_column_by_name(tmp_path, singlescale):
    time, value = first_order()
    columns = {"v(vin)": np.full_like(time, 1.8), "v(vout)": value, "i(vload)": np.full_like(time, -1e-2)}
    path = write_wave(tmp_path / "wave.txt", time, columns, singlescale)

    read_time, read_value = settle.read_column(path, "v(vout)")
    assert np.allclose(read_time, time, rtol=1e-8, atol=0)
    assert np.allclose(read_value, value, rtol=1e-8, atol=1e-15)


def test_relative_file_from_environment(tmp_path):
    time, value = first_order()
    write_wave(tmp_path / "step.txt", time, {"v(vout)": value})
    from_environment = run("step.txt", *BAND, signoff_dir=tmp_path)
    assert figures(from_environment) == figures(run("step.txt", *BAND, "--dir", tmp_path))


# BAD INPUT

@pytest.fixture
def wave(tmp_path):
    time, value = first_order()
    path = write_wave(tmp_path / "wave.txt", time, {"v(vin)": np.full_like(time, 1.8), "v(vout)": value})
    assert run(path, *BAND).returncode == 0
    return path


def edit_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


def refused_both(path, *arguments):
    refused(run(path, *(arguments or BAND)))
    with pytest.raises(settle.WaveformError):
        settle.read_column(path, "v(vout)")


def test_missing_file(tmp_path):
    refused_both(tmp_path / "absent.txt")


def test_empty_file(wave):
    wave.write_text("")
    refused_both(wave)


def test_garbled_line(wave):
    edit_line(wave, 50, " 4.90000000e-07  1.80000000e+00  2.3O000000e-01 ")
    refused_both(wave)


def test_short_line(wave):
    edit_line(wave, 50, " 4.90000000e-07  1.80000000e+00 ")
    refused_both(wave)


@pytest.mark.parametrize("token", ["nan", "-nan", "inf", "-inf"])
def test_non_finite_value(wave, token):
    edit_line(wave, 50, f" 4.90000000e-07  1.80000000e+00  {token} ")
    refused_both(wave)


def test_non_increasing_time(wave):
    lines = wave.read_text().splitlines()
    lines[60], lines[61] = lines[61], lines[60]
    wave.write_text("\n".join(lines) + "\n")
    refused_both(wave)


def test_repeated_time_with_another_value(wave):
    lines = wave.read_text().splitlines()
    time, _, _ = lines[60].split()
    lines[61] = f" {time}  1.80000000e+00  1.23400000e+00 "
    wave.write_text("\n".join(lines) + "\n")
    refused_both(wave)


def test_exact_repeated_rows_are_collapsed(wave):
    before = figures(run(wave, *BAND))
    lines = wave.read_text().splitlines()
    lines[61:61] = [lines[60]] * 40
    wave.write_text("\n".join(lines) + "\n")

    assert figures(run(wave, *BAND)) == before
    time, value = settle.read_column(wave, "v(vout)")
    assert np.all(np.diff(time) > 0)


def test_too_few_rows(tmp_path):
    time = np.arange(9) * 1e-6
    refused_both(write_wave(tmp_path / "short.txt", time, {"v(vout)": np.full_like(time, 1.5)}))


def test_header_missing(wave):
    wave.write_text("\n".join(wave.read_text().splitlines()[1:]) + "\n")
    refused_both(wave)


def test_unknown_column(wave):
    refused(run(wave, "--column", "v(out)", "--target", 1.5, "--tol", 0.01))


def test_window_outside_record(wave):
    refused(run(wave, *BAND, "--step-window", 30e-6, 50e-6, "--ref", 1.5))


def test_window_without_reference(wave):
    refused(run(wave, *BAND, "--step-window", 1e-6, 5e-6))
