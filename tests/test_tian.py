"""Tian loop-gain probe of the loop benches, run on a loop with a known return ratio."""
import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GAIN = 1000.0
POLE_R, POLE_C = 1e3, 159.155e-9     # 1 kHz pole in the forward path
SOURCE_R = 10e3                      # output resistance of the loop's driving side
LOAD_R, LOAD_C = 100e3, 1e-12        # input impedance of the driven side


def bench_parts(name):
    text = open(os.path.join(ROOT, "benches", name)).read()
    probe = re.search(r"^vprobe\s+(\S+)\s+(\S+).*$", text, re.M)
    inject = re.search(r"^iinj\s.*$", text, re.M)
    control = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    if not (probe and inject and control):
        raise AssertionError(f"{name}: probe, injection or control block not found")
    return probe.group(0), probe.group(1), probe.group(2), inject.group(0), control.group(0)


def known_loop(driven, driving, sign):
    # Forward path from the driven node back to the driving node, inverting when sign is -1.
    return "\n".join([
        f"eamp n1 0 {driven} 0 {sign * GAIN}",
        f"rpole n1 n2 {POLE_R}",
        f"cpole n2 0 {POLE_C}",
        "ebuf n3 0 n2 0 1",
        f"rsource n3 {driving} {SOURCE_R}",
        f"rload {driven} 0 {LOAD_R}",
        f"cload {driven} 0 {LOAD_C}",
        "iload spare 0 dc 0",
        "rspare spare 0 1",
    ])


def expected_return_ratio(frequency, sign):
    s = 2j * math.pi * frequency
    forward = -sign * GAIN / (1 + s * POLE_R * POLE_C)
    load = 1 / (1 / LOAD_R + s * LOAD_C)
    return forward * load / (SOURCE_R + load)


def run(tmp_path, bench, sign):
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not installed")
    probe, driven, driving, inject, control = bench_parts(bench)
    deck = "\n".join(["known loop", known_loop(driven, driving, sign), probe, inject, control, ".end", ""])
    (tmp_path / "known.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    environment = {**os.environ, "ROOT": ROOT}
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, env=environment, capture_output=True,
                            text=True, timeout=60)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        raise AssertionError(result.stdout + result.stderr)
    rows = np.loadtxt(tmp_path / "loop_10ma.txt", skiprows=1)
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2]


@pytest.mark.parametrize("frequency", [100.0, 1e3, 1e5, 1e7])
def test_main_loop_probe_matches_known_return_ratio(tmp_path, frequency):
    freq, ratio = run(tmp_path, "loop.sp", -1)
    measured = np.interp(np.log10(frequency), np.log10(freq), ratio.real) + 1j * np.interp(np.log10(frequency), np.log10(freq), ratio.imag)
    expected = expected_return_ratio(frequency, -1)
    assert abs(measured - expected) <= 0.02 * abs(expected)


def test_main_loop_probe_sign(tmp_path):
    freq, ratio = run(tmp_path, "loop.sp", -1)
    assert ratio[0].real > 0.9 * GAIN * LOAD_R / (SOURCE_R + LOAD_R)


def test_local_loop_probe_reports_positive_transmission(tmp_path):
    # A non-inverting forward path makes a positive loop, whose transmission the bench writes.
    freq, ratio = run(tmp_path, "anloop.sp", +1)
    expected = -expected_return_ratio(freq[0], +1)
    assert expected.real > 0
    assert abs(ratio[0] - expected) <= 0.02 * abs(expected)
