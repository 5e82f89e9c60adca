"""VIN-share bench's superposition, run on a linear chain with known open-loop answers."""
import math
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# KNOWN CHAIN
# eo = EO_VIN vin + EO_FB fb_amp, a1o = A1O_VIN vin + A1O_EO eo, and A2 drives the gate from
# A2_VIN vin + A2_A1O a1o through 1/G. The gate carries C_GATE to ground and C_FB to an_out,
# which is A_N times the gate. fb_div is BETA times the gate, closing a negative loop.
EO_VIN, EO_FB = 0.2, 10.0
A1O_VIN, A1O_EO = 0.05, -1.0
A2_VIN, A2_A1O = 0.9, 0.3
G = 50e-6
C_GATE = 300e-15
C_FB, A_N = 100e-15, 2.5
BETA = 0.5
G_TOTAL = A2_VIN + A2_A1O * (A1O_VIN + A1O_EO * EO_VIN)


def chain():
    return "\n".join([
        ".subckt chain vin fb_amp gate cfb_top",
        f"eeo eo 0 vol='{EO_VIN}*v(vin) + {EO_FB}*v(fb_amp)'",
        f"ea1o a1o 0 vol='{A1O_VIN}*v(vin) + {A1O_EO}*v(eo)'",
        f"ea2 drive 0 vol='{A2_VIN}*v(vin) + {A2_A1O}*v(a1o)'",
        f"rg drive gate {1 / G}",
        f"cgate gate 0 {C_GATE}",
        f"ean an_out 0 gate 0 {A_N}",
        f"cfb cfb_top an_out {C_FB}",
        ".ends chain",
        "vsup vsup_a 0 dc 0 ac 0",
        "rvin vsup_a vin 0.1",
        "rvin_load vin 0 1k",
        "xdut vin fb_amp gate cfb_top chain",
        f"efb fb_div 0 gate 0 {BETA}",
        "rvout vout 0 1",
    ])


def bench_parts():
    text = open(os.path.join(ROOT, "benches", "vin_share.sp")).read()
    lines = [re.search(rf"^{name}\s.*$", text, re.M) for name in ("vprobe", "igate", "rjoin", "rpeer")]
    control = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    if not all(lines) or not control:
        raise AssertionError("vin_share.sp: probe, gate source, C_FB joints or control block not found")
    return [line.group(0) for line in lines], control.group(0)


def run(tmp_path, drop=None):
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not installed")
    lines, control = bench_parts()
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    deck = "\n".join(["known chain", chain(), *lines, control, ".end", ""])
    (tmp_path / "known.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", output, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return result.returncode, output, figures


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    code, output, values = run(tmp_path_factory.mktemp("known"))
    if code != 0 or re.search(r"\bError\b", output):
        raise AssertionError(output)
    return values


def test_eo_share_with_loop_open(figures):
    assert figures["share_eo_1m"] == pytest.approx(EO_VIN, rel=0.01)


def test_a1o_share_with_loop_open(figures):
    assert figures["share_a1o_1m"] == pytest.approx(abs(A1O_VIN + A1O_EO * EO_VIN), rel=0.01)


def test_gate_error_with_loop_open(figures):
    omega = 2 * math.pi * 5e6
    admittance = complex(G, omega * (C_GATE + C_FB * (1 - A_N)))
    expected = abs(1 - G * G_TOTAL / admittance)
    assert figures["gate_error_5m"] == pytest.approx(expected, rel=0.01)


def test_gate_conductance(figures):
    assert figures["gate_conductance_us"] == pytest.approx(G * 1e6, rel=0.01)


def test_conductive_error_through_a2(figures):
    assert figures["a2_share_error_5m"] == pytest.approx(1 - G_TOTAL, rel=0.01)


def test_net_gate_capacitance_sign(figures):
    # The negative capacitance is taken off C_GATE, not added to it.
    assert figures["gate_cap_error_ff"] == pytest.approx((C_GATE + C_FB * (1 - A_N)) * 1e15, rel=0.01)
    assert figures["peer_cap_error_ff"] == pytest.approx(C_GATE * 1e15, rel=0.01)


def test_cancellation(figures):
    assert figures["cancellation_5m"] == pytest.approx(C_FB * (A_N - 1) / C_GATE, rel=0.01)


def test_missing_loop_probe_fails(tmp_path):
    code, output, values = run(tmp_path, drop="vprobe")
    assert code != 0 or re.search(r"\bError\b", output)


def test_worst_gate_error_includes_the_band_edge(figures):
    # The known chain's error rises with frequency, so the worst is the 10 MHz value.
    omega = 2 * math.pi * 10e6
    admittance = complex(G, omega * (C_GATE + C_FB * (1 - A_N)))
    assert figures["gate_error_worst"] == pytest.approx(abs(1 - G * G_TOTAL / admittance), rel=0.01)
