import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import wire_loads  # noqa: E402

TOP = """* top
.subckt gilrest vin gnd
xcore vin gnd gate gilrest_core
.ends gilrest
"""

CORE = """* core
.subckt gilrest_core vin gnd gate
xa vin gnd gate mid leafa
xb vin gnd mid leafb
.ends gilrest_core
"""

LEAVES = {
    "leafa": ".subckt leafa vin gnd out m\n.ends leafa\n",
    "leafb": ".subckt leafb vin gnd m\n.ends leafb\n",
}


def extracted(gate_gnd=30.0, mid_gnd=12.0):
    return {
        "gilrest": f"C0 gate gnd {gate_gnd}f\nC1 gate xcore_mid 5f\nC2 xcore_mid gnd {mid_gnd}f\nC3 gate net_1 2f\n",
        "leafa": "C0 out gnd 20f\nC1 out x 1f\nC2 m gnd 4f\n",
        "leafb": "C0 m gnd 3e-15\n",
    }


@pytest.fixture
def project(tmp_path):
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / "gilrest.spice").write_text(TOP)
    (spice / "gilrest_core.spice").write_text(CORE)
    for name, text in LEAVES.items():
        (spice / f"{name}.spice").write_text(text)
    folder = tmp_path / "extracted"
    folder.mkdir()
    return tmp_path


def put(project, netlists):
    for name, text in netlists.items():
        (project / "extracted" / f"{name}.spice").write_text(text)


def run(project, *extra):
    return wire_loads.main(["--no-extract", "--extracted", str(project / "extracted"),
                            "--core", str(project / "spice" / "gilrest_core.spice"),
                            "--top", str(project / "spice" / "gilrest.spice"),
                            "--spice", str(project / "spice"), *extra])


def loads(project):
    result = {}
    for line in (project / "spice" / "gilrest_core.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("cw_"):
            result[(words[1], words[2])] = words[3]
    return result


# WRITING

def test_known_answer(project):
    put(project, extracted())
    assert run(project) == 0
    # gate to gnd: 30 at the top plus 2 to a leaf's inner node, less leafa's 20 and its 1 inside
    assert loads(project) == {("gate", "gnd"): "11.00f", ("gate", "mid"): "5.00f", ("gnd", "mid"): "5.00f"}


def test_rewrite_replaces_section(project):
    put(project, extracted())
    run(project)
    put(project, extracted(gate_gnd=40.0))
    run(project)
    text = (project / "spice" / "gilrest_core.spice").read_text()
    assert text.count(wire_loads.SECTION) == 1
    assert loads(project)[("gate", "gnd")] == "21.00f"
    assert text.rstrip().endswith(".ends gilrest_core")


# CHECK

@pytest.mark.parametrize("gate_gnd, mid_gnd, code", [
    (33.0, 11.0, 1),   # +3 on one pair, -1 on the other
    (29.0, 15.0, 1),   # -1, then +3
    (27.0, 13.0, 1),   # -3 is as far as +3
    (31.0, 10.5, 0),   # +1 and -1.5 stay inside 2 fF
])
def test_check_takes_the_worst_drift(project, capsys, gate_gnd, mid_gnd, code):
    put(project, extracted())
    run(project)
    put(project, extracted(gate_gnd=gate_gnd, mid_gnd=mid_gnd))
    assert run(project, "--check") == code
    printed = capsys.readouterr().out
    assert f"{gate_gnd - 30:.2f}" in printed


def test_check_without_loads_fails(project):
    put(project, extracted())
    assert run(project, "--check") == 1


# BAD INPUT

def test_missing_netlist_fails(project):
    netlists = extracted()
    del netlists["leafb"]
    put(project, netlists)
    with pytest.raises(FileNotFoundError):
        run(project)


def test_garbled_capacitance_fails(project):
    netlists = extracted()
    netlists["leafa"] = "C0 out gnd twenty\n"
    put(project, netlists)
    with pytest.raises(ValueError):
        run(project)


def test_units():
    assert wire_loads.value("2.5f") == pytest.approx(2.5e-15)
    assert wire_loads.value("1e-12") == pytest.approx(1e-12)
    assert wire_loads.value("3p") == pytest.approx(3e-12)
    with pytest.raises(ValueError):
        wire_loads.value("3q")
