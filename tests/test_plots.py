import math
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "plots.py"
LOOP_CASE = ROOT / "tests" / "cases" / "loop_two_pole"

sys.path.insert(0, str(ROOT / "tools"))
import plots  # noqa: E402
from settle import WaveformError  # noqa: E402


# FILES

def write_table(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) + " " for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_deck(folder, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"* run\n.param vdd={vdd}\n.param vref=1.2\n")


def psr_curve(floor=-40.0, start=1e5, stop=1e8, points=61):
    frequency = np.logspace(math.log10(start), math.log10(stop), points)
    return frequency, floor - 10 * np.log10(frequency / start)


def make_run(root):
    time = np.linspace(0, 150e-6, 1501)
    vout = 1.5 * (1 - np.exp(-time / 5e-6))
    step_time = np.linspace(0, 85e-6, 851)
    load = np.interp(step_time, [0, 5e-6, 5.1e-6, 45e-6, 45.1e-6, 85e-6], [0, 0, 10e-3, 10e-3, 0, 0])
    replay_time = np.linspace(0, 20e-6, 401)

    for corner in plots.CORNERS:
        peer = root / "spec" / "peer" / f"{corner}_vdd_1.8"
        write_deck(peer, 1.8)
        write_deck(root / "spec" / "peer" / f"{corner}_vdd_1.8_sample_1", 1.8)
        write_table(peer / "peer_peer.txt", ["frequency", "psr"], psr_curve(-50))
        psr = root / "spec" / "psr" / f"{corner}_vdd_1.8"
        write_deck(psr, 1.8)
        write_deck(root / "spec" / "psr" / f"{corner}_vdd_1.95", 1.95)
        write_table(psr / "psr.txt", ["frequency", "psr"], psr_curve(-60))

        write_table(root / "spec" / "startup" / corner / "startup.txt", ["time", "v(vout)"], [time, vout])
        write_table(root / "spec" / "load_step" / corner / "load_step.txt", ["time", "v(vout)", "v(load)"],
                    [step_time, 1.5 - 0.5 * load, load])
        write_table(root / "spec" / "regulate" / corner / "regulate.txt", ["time", "v(vout)", "v(vin)"],
                    [replay_time, 1.492 + 0 * replay_time, 1.8 + 0.02 * np.sin(2 * np.pi * 2e6 * replay_time)])

    shutil.copytree(LOOP_CASE, root / "spec" / "loop" / "tt")
    return root


def two_pole_margin(gain, first, second):
    # The loop_two_pole case is gain/((1 + jf/first)(1 + jf/second)), crossing where |T| = 1
    a = 1 / (first**2 * second**2)
    b = 1 / first**2 + 1 / second**2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - gain**2))) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


def run(*arguments):
    command = [sys.executable, str(SCRIPT), *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# READERS

def test_psr_known_answer(tmp_path):
    frequency, psr = psr_curve(-45)
    path = write_table(tmp_path / "psr.txt", ["frequency", "psr"], [frequency, psr])
    read_frequency, read_psr = plots.read_psr(path)
    assert read_frequency == pytest.approx(frequency, rel=1e-7)
    assert read_psr[0] == pytest.approx(-45)
    assert read_psr[-1] == pytest.approx(-75)


def test_psr_short_sweep_fails(tmp_path):
    path = write_table(tmp_path / "psr.txt", ["frequency", "psr"], psr_curve(stop=5e7))
    with pytest.raises(WaveformError, match="does not cover"):
        plots.read_psr(path)


def test_psr_wrong_columns_fail(tmp_path):
    frequency, psr = psr_curve()
    path = write_table(tmp_path / "psr.txt", ["frequency", "track"], [frequency, psr])
    with pytest.raises(WaveformError, match="expected frequency and psr"):
        plots.read_psr(path)


def test_psr_garbled_fails(tmp_path):
    path = write_table(tmp_path / "psr.txt", ["frequency", "psr"], psr_curve())
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="cannot read"):
        plots.read_psr(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        plots.read_psr(tmp_path / "peer_peer.txt")


def test_waves_known_answer(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = write_table(tmp_path / "w.txt", ["time", "v(vout)", "v(vin)"], [time, 2 * time, 3 * time])
    read_time, (vout, vin) = plots.read_waves(path, ["v(vout)", "v(vin)"])
    assert read_time == pytest.approx(time)
    assert vout == pytest.approx(2 * time)
    assert vin == pytest.approx(3 * time)


# RUN FOLDERS

def test_run_folder_takes_the_vdd_run(tmp_path):
    for name, vdd in (("tt", 1.8), ("tt_vdd_1.95", 1.95), ("tt_vdd_1.8_sample_3", 1.8), ("tt_vdd_1.8", 1.8)):
        write_deck(tmp_path / "spec" / "peer" / name, vdd)
    assert Path(plots.run_folder(tmp_path, "peer", "tt", 1.8)).name == "tt_vdd_1.8"
    assert Path(plots.run_folder(tmp_path, "peer", "tt", 1.95)).name == "tt_vdd_1.95"


def test_run_folder_checks_the_deck(tmp_path):
    write_deck(tmp_path / "spec" / "peer" / "ss_cold", 1.75)
    with pytest.raises(plots.PlotError, match="VIN 1.8"):
        plots.run_folder(tmp_path, "peer", "ss_cold", 1.8)


def test_run_folder_missing_corner_fails(tmp_path):
    (tmp_path / "spec" / "startup" / "tt").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="no run at ff_hot"):
        plots.run_folder(tmp_path, "startup", "ff_hot")


# WHOLE SCRIPT

def test_draws_every_plot(tmp_path):
    run_root = make_run(tmp_path / "run")
    data = plots.gather(str(run_root))
    assert data["loop"]["0ma"][2] == pytest.approx(two_pole_margin(1000, 1e3, 1e6), abs=0.5)
    assert data["startup"]["tt"][2] == pytest.approx(5e-6 * math.log(100), rel=1e-3)

    out = tmp_path / "img"
    result = run(run_root, "--out", out)
    assert result.returncode == 0, result.stderr
    pictures = sorted(out.glob("*.png"))
    assert [path.name for path in pictures] == sorted(
        ["psr_peer.png", "loop_gain.png", "startup.png", "load_step.png", "replay.png"])
    for path in pictures:
        width, height = png_size(path)
        assert width == 700 and 300 < height < 600
        assert path.stat().st_size < 100_000


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_bad_file_draws_nothing(tmp_path, damage):
    run_root = make_run(tmp_path / "run")
    target = run_root / "spec" / "load_step" / "ff_hot" / "load_step.txt"
    if damage == "missing":
        target.unlink()
    else:
        target.write_text(target.read_text().replace("v(load)", "").replace("e-0", "e-0 ", 3))

    out = tmp_path / "img"
    result = run(run_root, "--out", out)
    assert result.returncode != 0
    assert "load_step.txt" in result.stderr
    assert not out.exists() or not any(out.iterdir())


def test_missing_run_fails(tmp_path):
    result = run(tmp_path / "nothing", "--out", tmp_path / "img")
    assert result.returncode != 0
    assert "no runs of bench psr" in result.stderr


def test_missing_peer_run_fails(tmp_path):
    make_run(tmp_path)
    shutil.rmtree(tmp_path / "spec" / "peer")
    result = run(tmp_path, "--out", tmp_path / "img")
    assert result.returncode != 0
    assert "no runs of bench peer" in result.stderr
