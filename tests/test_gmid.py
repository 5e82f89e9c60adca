import importlib.util
import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "gmid.py"
spec = importlib.util.spec_from_file_location("gmid", SCRIPT)
gmid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gmid)

THERMAL_VOLTAGE = 1.380649e-23 * 300.0 / 1.602176634e-19

needs_simulator = pytest.mark.skipif(
    not os.environ.get("PDK_ROOT") or shutil.which("ngspice") is None,
    reason="needs ngspice and PDK_ROOT",
)


# KNOWN ANSWERS
def test_exponential_gives_inverse_slope():
    slope = 1.3
    vgs = np.arange(0.0, 0.4, gmid.VGS_STEP)
    current = 1e-12 * np.exp(vgs / (slope * THERMAL_VOLTAGE))
    ratio = gmid.gm_over_id(gmid.transconductance(vgs, current), current)
    expected = 1 / (slope * THERMAL_VOLTAGE)
    assert np.all(np.abs(ratio / expected - 1) < 0.02)


def test_square_law_gives_two_over_overdrive():
    threshold = 0.45
    vgs = np.arange(threshold + 0.05, 1.8, gmid.VGS_STEP)
    current = 2e-4 * (vgs - threshold) ** 2
    ratio = gmid.gm_over_id(gmid.transconductance(vgs, current), current)
    np.testing.assert_allclose(ratio, 2 / (vgs - threshold), rtol=1e-6)


def test_output_conductance_of_a_resistor():
    voltages = np.array([0.29, 0.31])
    currents = voltages / 50e3
    assert gmid.output_conductance(currents[0], currents[1], *voltages) == pytest.approx(1 / 50e3)


def test_intrinsic_gain_blanks_non_positive_gds():
    gain = gmid.intrinsic_gain([1e-3, 1e-3, 1e-3], [1e-5, 0.0, -1e-6])
    assert gain[0] == pytest.approx(100)
    assert np.isnan(gain[1]) and np.isnan(gain[2])


def test_transit_frequency():
    assert gmid.transit_frequency(1e-3, 10e-15) == pytest.approx(1e-3 / (2 * math.pi * 10e-15))
    with pytest.raises(ValueError):
        gmid.transit_frequency(1e-3, -1e-15)


def test_crossing_takes_strong_inversion_side():
    vgs = np.linspace(0, 1, 11)
    ratio = np.array([5, 15, 25, 28, 25, 20, 15, 10, 8, 6, 5], dtype=float)
    position = gmid.crossing(vgs, ratio, 12)
    assert gmid.interpolate(vgs, position) == pytest.approx(0.66, abs=1e-9)
    assert gmid.crossing(vgs, ratio, 40) is None


# SIGN ERRORS
def test_swapped_polarity_is_caught():
    pfet_branch = np.linspace(1e-12, 1e-4, 50)
    assert gmid.drain_current(pfet_branch, -1)[-1] > 0
    with pytest.raises(ValueError, match="wrong sign"):
        gmid.drain_current(pfet_branch, 1)


def test_negative_current_is_caught():
    vgs = np.linspace(0.5, 1.0, 20)
    current = -1e-6 * (vgs - 0.4) ** 2
    with pytest.raises(ValueError, match="swapped"):
        gmid.gm_over_id(gmid.transconductance(vgs, current), current)


def test_falling_sweep_is_refused():
    with pytest.raises(ValueError):
        gmid.transconductance([0.3, 0.2, 0.1], [3.0, 2.0, 1.0])


# NGSPICE OUTPUT
GOOD_OUTPUT = """ v-sweep i(vd) a b c
 0.0 -1e-12 1e-15 0.5 0.04
 0.1 -2e-12 1e-15 0.5 0.04
"""


def test_parse_accepts_wrdata():
    data = gmid.parse_wrdata(GOOD_OUTPUT, 4)
    assert data.shape == (2, 5)
    assert data[1, 1] == pytest.approx(-2e-12)


@pytest.mark.parametrize("text", [
    "",
    " v-sweep i(vd) a b c\n",
    " v-sweep i(vd) a b c\n 0.0 -1e-12 1e-15 0.5\n",
    " v-sweep i(vd) a b c\n 0.0 -1e-12 garbage 0.5 0.04\n",
    " v-sweep i(vd) a b c\n 0.0 nan 1e-15 0.5 0.04\n",
    "Error: no such vector i(vd)\n",
])
def test_parse_refuses_bad_output(text):
    with pytest.raises(gmid.GmidError):
        gmid.parse_wrdata(text, 4)


def test_log_errors_are_caught():
    with pytest.raises(gmid.GmidError):
        gmid.check_log("Error: unknown subckt: xm d g 0 0 nfet\n", 0)
    with pytest.raises(gmid.GmidError):
        gmid.check_log("", 1)
    gmid.check_log("No. of Data Rows : 361\n", 0)


# WHOLE SCRIPT
def test_missing_kit_fails_without_tables(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert gmid.main(["--out", str(tmp_path)]) == 1
    assert not list(tmp_path.glob("*.csv"))


@needs_simulator
def test_failed_simulation_raises(tmp_path):
    with pytest.raises(gmid.GmidError, match="ngspice failed"):
        gmid.simulate("nfet_01v8", 1.0, gmid.CORNERS["tt"], [tmp_path / "missing.spice"], tmp_path)


@needs_simulator
def test_nfet_sweep_is_plausible(tmp_path):
    corner = gmid.CORNERS["tt"]
    includes = gmid.model_includes(os.environ["PDK_ROOT"], corner)
    table = gmid.simulate("nfet_01v8", 1.0, corner, includes, tmp_path)
    saturated = table[table[:, 0] == 0.9]
    assert 20 < np.max(saturated[:, 3]) < 40
    rows = dict(gmid.summary_rows(table, 0.9))
    vgs, density, gain, _ = rows[12]
    assert 0.4 < vgs < 1.0
    assert 0.5 < density < 10
    assert gain > 20
    assert not list(tmp_path.iterdir())
