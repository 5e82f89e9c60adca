"""Model fit and comparison, on known admittances, a known linear circuit and a known linear regulator."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402
import model_fit  # noqa: E402
from model_fit import BenchOutputError  # noqa: E402

FREQUENCY = np.logspace(4, 8, 41)


# KNOWN ADMITTANCES

def test_lagged_fit_recovers_pole_gain_and_capacitance():
    response = model_fit.lagged(FREQUENCY, 2e-4, 3e6, 40e-15)
    fit = model_fit.fit_lagged(FREQUENCY, response, (1e4, 1e8))
    assert fit["g"] == pytest.approx(2e-4, rel=0.01)
    assert fit["fp"] == pytest.approx(3e6, rel=0.02)
    assert fit["c"] == pytest.approx(40e-15, rel=0.02)


def test_lagged_fit_keeps_sign_of_an_inverting_stage():
    response = model_fit.lagged(FREQUENCY, -5e-5, 20e6, -10e-15)
    fit = model_fit.fit_lagged(FREQUENCY, response, (1e4, 1e8))
    assert fit["g"] == pytest.approx(-5e-5, rel=0.01)
    assert fit["fp"] == pytest.approx(20e6, rel=0.02)


def test_plain_fit_recovers_conductance_and_capacitance():
    response = 1e-5 + 2j * np.pi * FREQUENCY * 300e-15
    fit = model_fit.fit_plain(FREQUENCY, response, (1e4, 1e8))
    assert fit["g"] == pytest.approx(1e-5, rel=0.01)
    assert fit["c"] == pytest.approx(300e-15, rel=0.01)


def test_fit_refuses_a_band_without_points():
    with pytest.raises(BenchOutputError):
        model_fit.fit_plain(FREQUENCY, np.ones_like(FREQUENCY), (2e8, 3e8))


def test_square_law_gives_back_current_gm_and_gds():
    law = model_fit.pass_square_law(10e-3, 0.1, 5e-3, 0.75, 0.3, 0.02)

    def current(vsg, vsd):
        overdrive = 0.02 * math.log1p(math.exp((vsg - law["vt"]) / 0.02))
        return law["k"] * overdrive ** 2 * (1 + law["lambda"] * vsd)

    assert current(0.75, 0.3) == pytest.approx(10e-3, rel=1e-6)
    assert (current(0.7501, 0.3) - current(0.7499, 0.3)) / 2e-4 == pytest.approx(0.1, rel=1e-3)
    assert (current(0.75, 0.3001) - current(0.75, 0.2999)) / 2e-4 == pytest.approx(5e-3, rel=1e-3)


def test_square_law_refuses_a_device_that_is_off():
    with pytest.raises(BenchOutputError):
        model_fit.pass_square_law(0, 0.1, 5e-3, 0.75, 0.3, 0.02)


# WORST PICKS

def test_psr_error_is_the_same_in_both_orders():
    assert model_fit.psr_error_db(-69.4, -71.9) == pytest.approx(2.5)
    assert model_fit.psr_error_db(-71.9, -69.4) == pytest.approx(2.5)


def test_peak_deviation_takes_the_larger_side_in_both_orders():
    assert model_fit.peak_deviation_mv([1.5, 1.492, 1.503], 1.5) == pytest.approx(8.0)
    assert model_fit.peak_deviation_mv([1.5, 1.503, 1.492], 1.5) == pytest.approx(8.0)
    assert model_fit.peak_deviation_mv([1.5, 1.497, 1.509], 1.5) == pytest.approx(9.0)


# REPLAY

def test_tones_of_a_known_trace():
    time = np.arange(0, 200e-6, 5e-9)
    trace = 1.5 + 3e-3 * np.sin(2 * np.pi * 2e6 * time) + 1e-3 * np.sin(2 * np.pi * 1e5 * time)
    tones = model_fit.tone_amplitudes(time, trace, [2e6, 1e5, 4e6], 40e-6)
    assert tones[2e6] == pytest.approx(3e-3, rel=0.01)
    assert tones[1e5] == pytest.approx(1e-3, rel=0.01)
    assert tones[4e6] < 1e-6


def test_tones_refuse_a_garbled_trace():
    time = np.arange(0, 20e-6, 5e-9)
    trace = np.full_like(time, 1.5)
    trace[100] = np.nan
    with pytest.raises(BenchOutputError):
        model_fit.tone_amplitudes(time, trace, [2e6], 1e-6)


def test_readout_load_repeats_with_its_edges():
    points = [float(word) for word in model_bench.readout_pwl(40).split()]
    times, currents = points[0::2], points[1::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert times[-1] == pytest.approx(40e-6)
    # 10 mA at 20 us falls back to 2 mA within 100 ns, then holds to 22 us
    assert currents[times.index(20e-6)] == pytest.approx(10e-3)
    assert currents[times.index(20.1e-6)] == pytest.approx(2e-3)
    assert currents[times.index(22e-6)] == pytest.approx(2e-3)


# GARBLED AND MISSING OUTPUT

def test_missing_figure_fails():
    with pytest.raises(BenchOutputError):
        model_fit.read_figures("model_psr_10m_db = -69.4\n", ["model_psr_10m_db", "transistor_psr_10m_db"])


def test_non_finite_figure_fails():
    with pytest.raises(BenchOutputError):
        model_fit.read_figures("model_psr_10m_db = nan\n", ["model_psr_10m_db"])
    with pytest.raises(BenchOutputError):
        model_fit.psr_error_db(float("nan"), -70)


def test_garbled_figure_line_is_not_read():
    with pytest.raises(BenchOutputError):
        model_fit.read_figures("model_psr_10m_db = -69.4.2\n", ["model_psr_10m_db"])


def write_ac(path, names, rows):
    header = " frequency " + " ".join(f"{name} {name}" for name in names)
    path.write_text(header + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")


def test_missing_ac_file_fails(tmp_path):
    with pytest.raises(BenchOutputError):
        model_fit.read_ac(tmp_path / "absent.txt", ["i(vh_a2_out)"])


def test_ac_file_with_wrong_column_fails(tmp_path):
    path = tmp_path / "y.txt"
    write_ac(path, ["i(vh_a1_out)"], [["1e4", "1", "0"], ["1e5", "1", "0"], ["1e6", "1", "0"]])
    with pytest.raises(BenchOutputError):
        model_fit.read_ac(path, ["i(vh_a2_out)"])


def test_ac_file_with_text_in_a_row_fails(tmp_path):
    path = tmp_path / "y.txt"
    write_ac(path, ["i(vh_a2_out)"], [["1e4", "1", "0"], ["1e5", "oops", "0"], ["1e6", "1", "0"]])
    with pytest.raises(BenchOutputError):
        model_fit.read_ac(path, ["i(vh_a2_out)"])


def test_bench_without_its_environment_exits_non_zero(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "model_bench.py"), "--work", str(tmp_path)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


# KNOWN LINEAR CIRCUIT
# A transconductance of G_M into an RC node with its pole at F_P, read out by a unit transconductance,
# with C_OUT and G_OUT on the held output: y_out,in = -G_M R / (1 + s/(2 pi F_P)) and
# y_out,out = -(G_OUT + s C_OUT).

G_M, R_NODE, F_P = 1e-4, 10e3, 4e6
G_OUT, C_OUT = 2e-5, 150e-15

def test_fit_recovers_a_known_circuit_from_ngspice(tmp_path):
    c_node = 1 / (2 * math.pi * F_P * R_NODE)
    deck = f"""known stage
vh_in in 0 dc 0 ac 0
vh_out out 0 dc 0 ac 0
gin 0 x in 0 {G_M}
rx x 0 {R_NODE}
cx x 0 {c_node}
gout out 0 x 0 1
rout out 0 {1 / G_OUT}
cout out 0 {C_OUT}
.control
set wr_singlescale
set wr_vecnames
alter @vh_in[acmag] = 1
ac dec 10 10k 100meg
wrdata y_in.txt i(vh_out)
alter @vh_in[acmag] = 0
alter @vh_out[acmag] = 1
ac dec 10 10k 100meg
wrdata y_out.txt i(vh_out)
.endc
.end
"""
    (tmp_path / "known.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, check=True)

    frequency, forward = model_fit.read_ac(tmp_path / "y_in.txt", ["i(vh_out)"])
    fit = model_fit.fit_lagged(frequency, forward["i(vh_out)"], (1e4, 1e8))
    # the source pushes i(vh_out) into the node from the stage, so an inverting stage reads negative here
    assert fit["g"] == pytest.approx(-G_M * R_NODE, rel=0.03)
    assert fit["fp"] == pytest.approx(F_P, rel=0.03)

    frequency, output = model_fit.read_ac(tmp_path / "y_out.txt", ["i(vh_out)"])
    fit = model_fit.fit_plain(frequency, output["i(vh_out)"], (1e4, 1e8))
    assert fit["g"] == pytest.approx(-G_OUT, rel=0.03)
    assert fit["c"] == pytest.approx(-C_OUT, rel=0.03)


# KNOWN LINEAR REGULATOR
# The model's PSR against a nodal analysis of the same small-signal network, written out here.

VIN0, VOUT0, GATE0, FB0, EO0, A1O0, AN0 = 1.8, 1.5, 1.05, 1.2, 0.8, 0.7, 1.4
RTOP, RBOT, CFF = 30e3, 120e3, 2.6e-12
LOAD = 10e-3
PASS = {"gm": 0.1, "gds": 5e-3, "cgs": 4.5e-12, "cgd": 0.4e-12, "cp": 60e-15}
STAGES = {
    "ota": {"gm": 1e-4, "go": -7e-6, "co": -20e-15, "gv": 1e-7},
    "a1": {"gm": -2e-4, "go": -1.5e-4, "co": -50e-15, "gv": 4e-6},
    "a2": {"gm": 3.5e-4, "go": -6e-5, "co": -40e-15, "gv": 6e-5},
    "an": {"gm": 1.1e-3, "go": -4e-4, "co": -130e-15, "gv": -2e-6},
}
C_FB = 250e-15


def regulator_cards():
    current = LOAD + VOUT0 / (RTOP + RBOT)
    law = model_fit.pass_square_law(current, PASS["gm"], PASS["gds"], VIN0 - GATE0, VIN0 - VOUT0, 0.02)
    far = 1e12
    cards = {
        "gilrest_ota error_amplifier": {"vin0": VIN0, "offset0": 0, "out0": EO0, "fm": far, "fo": far, "fv": far,
                                        **STAGES["ota"]},
        "gilrest_a1 gain_stage": {"vin0": VIN0, "in0": EO0, "out0": A1O0, "fm": far, "fo": far, "fv": far,
                                  **STAGES["a1"]},
        "gilrest_a2 gain_stage": {"vin0": VIN0, "in0": A1O0, "out0": GATE0, "fm": far, "fo": far, "fv": far,
                                  **STAGES["a2"]},
        "gilrest_an gain_stage": {"vin0": VIN0, "in0": GATE0, "out0": AN0, "fm": far, "fo": far, "fv": far,
                                  **STAGES["an"]},
        "gilrest_pass pass_device": {"k": law["k"], "vt": law["vt"], "lambda": law["lambda"], "smooth": 0.02,
                                     "cgs": PASS["cgs"], "cgd": PASS["cgd"], "cds": 0, "cp": PASS["cp"]},
        "gilrest_cfb feedback_capacitor": {"c": C_FB, "ctop": 0, "cbot": 0},
        "gilrest_divider feedback_divider": {"rtop": RTOP, "rbot": RBOT, "cff": CFF, "cfb": 0, "cout": 0},
    }
    return cards


def nodal_psr_db(frequency):
    s = 2j * math.pi * frequency
    nodes = ["supply", "vin", "vout", "fb", "eo", "a1o", "gate", "an", "plate"]
    index = {name: k for k, name in enumerate(nodes)}
    size = len(nodes)
    matrix = np.zeros((size, size), complex)
    source = np.zeros(size, complex)

    def admittance(a, b, y):
        for p, q, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if p is not None and q is not None:
                matrix[index[p], index[q]] += sign * y

    def injected(node, control, y):
        # current y v(control) injected into node
        matrix[index[node], index[control]] -= y

    # supply held at 1 V through a large conductance, then 50 mOhm and 1 nH to vin
    admittance("supply", None, 1e9)
    source[index["supply"]] = 1e9
    admittance("supply", "vin", 1 / (50e-3 + s * 1e-9))

    # output network: 1 nH to the plate node through 20 mOhm, and 1 uF
    admittance("vout", "plate", 1 / (s * 1e-9 + 20e-3))
    admittance("plate", None, s * 1e-6)

    # divider
    admittance("vout", "fb", 1 / RTOP + s * CFF)
    admittance("fb", None, 1 / RBOT)

    # stages: the output's own admittance (go + s co) is a current injected by the node's own voltage
    for name, (node_in, node_out) in {"ota": ("fb", "eo"), "a1": ("eo", "a1o"), "a2": ("a1o", "gate"),
                                      "an": ("gate", "an")}.items():
        stage = STAGES[name]
        gm = -stage["gm"] if name == "ota" else stage["gm"]
        injected(node_out, node_in, gm)
        injected(node_out, node_out, stage["go"] + s * stage["co"])
        injected(node_out, "vin", stage["gv"])

    # pass device and C_FB
    injected("vout", "vin", PASS["gm"] + PASS["gds"])
    injected("vout", "gate", -PASS["gm"])
    injected("vout", "vout", -PASS["gds"])
    admittance("gate", "vin", s * PASS["cgs"])
    admittance("gate", "vout", s * PASS["cgd"])
    admittance("gate", None, s * PASS["cp"])
    admittance("gate", "an", s * C_FB)

    voltages = np.linalg.solve(matrix, source)
    return 20 * math.log10(abs(voltages[index["vout"]] / voltages[index["vin"]]))


def test_model_psr_matches_nodal_analysis_of_a_known_regulator(tmp_path):
    model_bench.write_cards(tmp_path / "gilrest_params.spice", regulator_cards())
    subprocess.run(["openvaf", str(ROOT / "model" / "gilrest.va"), "-o", str(tmp_path / "gilrest.osdi")],
                   capture_output=True, check=True)
    (tmp_path / "model_ac.sp").write_text(model_bench.model_ac_deck(tmp_path, VIN0, FB0))
    result = subprocess.run(["ngspice", "-b", "model_ac.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = model_fit.read_figures(result.stdout, ["model_vout_v", "model_psr_10m_db", "model_psr_1m_db"])

    assert figures["model_vout_v"] == pytest.approx(VOUT0, abs=1e-4)
    assert figures["model_psr_10m_db"] == pytest.approx(nodal_psr_db(10e6), abs=0.3)
    assert figures["model_psr_1m_db"] == pytest.approx(nodal_psr_db(1e6), abs=0.3)
