import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "noise_share.py"
FIGURE = re.compile(r"(\w+) = (\S+)")

# Three res_high_po segments, two MOS devices and a bench resistor, in the form of ngspice's
# print all. The error amplifier holds xmout and xrgain; xotaref only starts with its name.
TOTALS = {
    "onoise_total": 100e-6,
    "onoise_total.m.xdut.xcore.xota.xmout.msky130_fd_pr__nfet_01v8": 80e-6,
    "onoise_total.m.xdut.xcore.xota.xmout.msky130_fd_pr__nfet_01v8.1overf": 79e-6,
    "onoise_total.m.xdut.xcore.xota.xmout.msky130_fd_pr__nfet_01v8.id": 9e-6,
    "onoise_total.m.xdut.xcore.xotaref.xmref.msky130_fd_pr__pfet_01v8": 20e-6,
    "onoise_total_r.xdut.xcore.xota.xrgain.rbody": 6e-6,
    "onoise_total_r.xdut.xcore.xota.xrgain.rbody_thermal": 6e-6,
    "onoise_total_r.xdut.xcore.xfbdiv.xrtop.rbody": 30e-6,
    "onoise_total_r.xdut.xcore.xfbdiv.xrtop.rbody_thermal": 30e-6,
    "onoise_total_r.xdut.xcore.xfbdiv.xrtop.rbody_1overf": 0.0,
    "onoise_total_r.xdut.xcore.xfbdiv.xrtop.rhead": 4e-6,
    "onoise_total_r.xdut.xcore.xfbdiv.xrtop.rhead_thermal": 4e-6,
    "onoise_total_r.xdut.xcore.xa2.x7.x0.rbody": 12e-6,
    "onoise_total_r.xdut.xcore.xa2.x7.x0.rhead": 0.0,
    "onoise_total_rref": 5e-6,
    "onoise_total_rref_thermal": 5e-6,
    "inoise_total_r.xdut.xcore.xfbdiv.xrtop.rbody": 1.0,
}


def write_totals(path, totals):
    path.write_text("".join(f"{name} = {value:.10e}\n" for name, value in totals.items()))
    return path


def run(folder):
    command = [sys.executable, str(SCRIPT), "--dir", str(folder)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def test_known_answer(tmp_path):
    write_totals(tmp_path / "noise_totals.txt", TOTALS)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = {match[1]: float(match[2]) for match in map(FIGURE.fullmatch, result.stdout.splitlines())}

    poly = math.sqrt(30**2 + 4**2 + 12**2 + 6**2)
    assert values["poly_devices"] == 3
    assert values["poly_noise_uv"] == pytest.approx(poly, rel=1e-5)
    assert values["poly_share_pct"] == pytest.approx(100 * (poly / 100) ** 2, rel=1e-5)

    amplifier = math.sqrt(80**2 + 6**2)
    assert values["ota_noise_uv"] == pytest.approx(amplifier, rel=1e-5)
    assert values["ota_share_pct"] == pytest.approx(100 * (amplifier / 100) ** 2, rel=1e-5)


def test_no_amplifier_device_fails(tmp_path):
    totals = {name: value for name, value in TOTALS.items() if ".xota." not in name}
    write_totals(tmp_path / "noise_totals.txt", totals)
    result = run(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "no error amplifier device" in result.stderr


def test_amplifier_above_total_fails(tmp_path):
    totals = dict(TOTALS)
    totals["onoise_total.m.xdut.xcore.xota.xmout.msky130_fd_pr__nfet_01v8"] = 101e-6
    write_totals(tmp_path / "noise_totals.txt", totals)
    result = run(tmp_path)
    assert result.returncode != 0 and "more than the total" in result.stderr


def test_no_poly_resistor_fails(tmp_path):
    totals = {name: value for name, value in TOTALS.items() if ".rb" not in name and ".rh" not in name}
    write_totals(tmp_path / "noise_totals.txt", totals)
    result = run(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "no res_high_po" in result.stderr


def test_missing_total_fails(tmp_path):
    totals = {name: value for name, value in TOTALS.items() if name != "onoise_total"}
    write_totals(tmp_path / "noise_totals.txt", totals)
    result = run(tmp_path)
    assert result.returncode != 0 and "no onoise_total" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "noise_totals.txt" in result.stderr


@pytest.mark.parametrize("line", ["onoise_total_r.x.rbody = nan", "onoise_total_r.x.rbody 3e-6",
                                  "onoise_total_r.x.rbody = 3e-6 V", "onoise_total_r.x.rbody = -3e-6"])
def test_garbled_line_fails(tmp_path, line):
    path = write_totals(tmp_path / "noise_totals.txt", TOTALS)
    path.write_text(path.read_text() + line + "\n")
    result = run(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "noise_totals.txt" in result.stderr
