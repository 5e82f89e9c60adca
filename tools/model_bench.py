import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_fit import (BenchOutputError, fit_lagged, fit_plain, pass_square_law, peak_deviation_mv,
                       psr_error_db, read_ac, read_figures)

ROOT = Path.cwd()
SMOOTH = 0.02
NODES = ["vin", "vout", "vref", "fb", "eo", "a1o", "gate", "an_out"]

# Bands for the fits. A_N is AC-coupled near 110 kHz, so its forward term is fitted above that.
FULL = (1e4, 1e8)
CAPACITIVE = (1e6, 3e7)
LOW = (1e4, 1e5)
AN_FORWARD = (1e6, 1e8)

# The blocks held at the operating point. Each port is held by a source named vh_BLOCK_PORT.
BLOCKS = {
    "ota": {"ports": {"inp": "vref", "inn": "fb", "out": "eo"}, "bias": True,
            "line": "xota_dut vin_ota 0 h_ota_inp h_ota_inn h_ota_out nb_ota pb_ota pc_ota ota",
            "drive": ["inn", "out", "vin"]},
    "a1": {"ports": {"in": "eo", "out": "a1o"}, "bias": True,
           "line": "xa1_dut vin_a1 0 h_a1_in h_a1_out nb_a1 pb_a1 pc_a1 a1",
           "drive": ["in", "out", "vin"]},
    "a2": {"ports": {"in": "a1o", "out": "gate"}, "bias": True,
           "line": "xa2_dut vin_a2 0 h_a2_in h_a2_out nb_a2 pb_a2 h_a2_out a2",
           "drive": ["in", "out", "vin"]},
    "an": {"ports": {"in": "gate", "out": "an_out"}, "bias": True,
           "line": "xan_dut vin_an 0 nb_an pb_an h_an_in h_an_out h_an_out an",
           "drive": ["in", "out", "vin"]},
    "pass": {"ports": {"gate": "gate", "vout": "vout"}, "bias": False,
             "line": "xpass_dut vin_pass h_pass_gate h_pass_vout pass",
             "drive": ["gate", "vout", "vin"]},
    "cfb": {"ports": {"top": "gate", "bot": "an_out"}, "bias": False,
            "line": "xcfb_dut h_cfb_top h_cfb_bot 0 cfb",
            "drive": ["top", "bot"]},
    "fbdiv": {"ports": {"vout": "vout", "fb": "fb"}, "bias": False,
              "line": "xfbdiv_dut h_fbdiv_vout h_fbdiv_fb 0 fbdiv",
              "drive": ["vout", "fb"]},
    "pullup": {"ports": {"gate": "gate"}, "bias": True,
               "line": "xpullup_dut vin_pullup h_pullup_gate 0 pb_pullup settle_pullup pullup",
               "drive": ["gate", "vin"]},
}


class SimulationError(Exception):
    pass


# RUNNING

def include_lines():
    lines = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(variable)
        if not value:
            raise SimulationError(f"{variable} is not set")
        if os.path.isfile(value):
            lines.append(f".include {value}")
        else:
            lines.append(value)
    return "\n".join(lines)


def run_deck(work, name, text, timeout=1200):
    deck = work / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice had not finished after {timeout} s") from None
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
    fatal = [line for line in log.splitlines()
             if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower()]
    if fatal:
        raise SimulationError(f"{name}: {fatal[0].strip()}")
    return log


def number(value):
    return f"{value:.10g}"


# TRANSISTORS

def operating_point_deck():
    echoes = "\n".join(f'let op_{node} = v({node})\necho "op_{node} = $&op_{node}"'
                       for node in ["vin", "vout", "vref", "fb", "gate", "an_out"])
    echoes += "\n" + "\n".join(f'let op_{node} = v(xdut.{node})\necho "op_{node} = $&op_{node}"'
                               for node in ["eo", "a1o"])
    return f"""Gilrest operating point and PSR at 10 MHz, 10 mA
{include_lines()}
.include {ROOT}/spice/gilrest_core.spice
.param vin_dc={{vdd}} vin_ac=1 ramp0=1 t_ramp=10u rip_pp=0
.include {ROOT}/benches/fixture.spice

xdut vin vout vref ibias 0 fb fb gate gate gate gate an_out an_out gilrest_core
iload 0 load dc 10m

.control
set num_threads=1
op
{echoes}
ac lin 1 10meg 10meg
let psr = db(v(vout)/v(vin))
echo "transistor_psr_10m_db = $&psr"
.endc
.end
"""


def core_lines():
    # gilrest_core's own device lines, and the instance line of each block
    devices, instances = [], {}
    inside = False
    for line in (ROOT / "spice" / "gilrest_core.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == "gilrest_core":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            cell = [word for word in words if "=" not in word][-1]
            if cell.startswith("sky130_fd_pr__"):
                devices.append(words)
            elif cell in BLOCKS or cell == "bias":
                instances[cell] = words
    return devices, instances


def subckt_ports(cell):
    for line in (ROOT / "spice" / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise SimulationError(f"spice/{cell}.spice has no .subckt {cell}")


def pb_filter(block):
    # The devices between pb and a block's own pb net in gilrest_core, renamed for the block's
    # private bias. Returns the lines and the net the block takes.
    devices, instances = core_lines()
    words = instances.get(block)
    ports = subckt_ports(block) if words else []
    if "pb" not in ports:
        return [], f"pb_{block}"
    net = words[1 + ports.index("pb")]
    if net == "pb":
        return [], f"pb_{block}"
    reach, lines, changed = {net}, [], True
    chosen = set()
    while changed:
        changed = False
        for index, device in enumerate(devices):
            nets = set(word for word in device[1:] if "=" not in word and not word.startswith("sky130"))
            if index not in chosen and nets & reach:
                chosen.add(index)
                reach |= nets - {"pb", "vin", "gnd"}
                changed = True
    rename = {"pb": f"pb_{block}", "vin": f"vin_{block}", "gnd": "0"}
    for index in sorted(chosen):
        device = devices[index]
        renamed = [f"{device[0]}_{block}"]
        for word in device[1:]:
            if "=" in word or word.startswith("sky130"):
                renamed.append(word)
            else:
                renamed.append(rename.get(word, f"{word}_{block}"))
        lines.append(" ".join(renamed))
    return lines, f"{net}_{block}"


def block_deck(op):
    lines = []
    control = []
    for block, spec in BLOCKS.items():
        lines.append(f"* {block.upper()}")
        lines.append(f"vdd_{block} vin_{block} 0 dc {number(op['vin'])} ac 0")
        line = spec["line"]
        if spec["bias"]:
            lines.append(f"iibias_{block} vin_{block} ibias_{block} dc {{ibias}}")
            lines.append(f"ribias_{block} vin_{block} ibias_{block} 20meg")
            lines.append(f"cibias_{block} vin_{block} ibias_{block} 50f")
            lines.append(f"xbias_{block} vin_{block} 0 ibias_{block} nb_{block} pb_{block} pc_{block} 0 bias")
            filtered, net = pb_filter(block)
            lines.extend(filtered)
            line = line.replace(f" pb_{block} ", f" {net} ")
        for port, node in spec["ports"].items():
            lines.append(f"vh_{block}_{port} h_{block}_{port} 0 dc {number(op[node])} ac 0")
        lines.append(line)
        lines.append("")

        currents = " ".join(f"i(vh_{block}_{port})" for port in spec["ports"])
        for port in spec["drive"]:
            source = f"vdd_{block}" if port == "vin" else f"vh_{block}_{port}"
            control.append(f"alter @{source}[acmag] = 1")
            control.append("ac dec 10 10k 100meg")
            control.append(f"wrdata y_{block}_{port}.txt {currents}")
            control.append(f"alter @{source}[acmag] = 0")

    return f"""Gilrest blocks held at the regulated operating point
{include_lines()}

{chr(10).join(lines)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let pass_current = i(vh_pass_vout)
echo "pass_current = $&pass_current"
{chr(10).join(control)}
.endc
.end
"""


def wire_loads():
    loads = {}
    pattern = re.compile(r"^(cw_\w+)\s+(\S+)\s+(\S+)\s+(-?[0-9.]+)([fp])\s*$", re.IGNORECASE)
    for line in (ROOT / "spice" / "gilrest_core.spice").read_text().splitlines():
        match = pattern.match(line.strip())
        if match and "gnd" in (match.group(2), match.group(3)):
            node = match.group(3) if match.group(2) == "gnd" else match.group(2)
            scale = 1e-15 if match.group(5).lower() == "f" else 1e-12
            loads[node] = loads.get(node, 0.0) + float(match.group(4)) * scale
    return loads


# FIT

def admittances(work, block):
    spec = BLOCKS[block]
    names = [f"i(vh_{block}_{port})" for port in spec["ports"]]
    table = {}
    for driven in spec["drive"]:
        frequency, vectors = read_ac(work / f"y_{block}_{driven}.txt", names)
        for port in spec["ports"]:
            table[(port, driven)] = vectors[f"i(vh_{block}_{port})"]
    return frequency, table


def fit_parameters(work, op, pass_current):
    cards = {}
    quality = {}

    def stage(block, forward_band):
        frequency, y = admittances(work, block)
        forward = fit_lagged(frequency, y[("out", "in")], forward_band)
        output = fit_lagged(frequency, y[("out", "out")], FULL)
        ripple = fit_lagged(frequency, y[("out", "vin")], FULL)
        entry = fit_plain(frequency, y[("in", "in")], FULL)
        reverse = fit_plain(frequency, y[("in", "out")], FULL)
        for part, fit in (("forward", forward), ("output", output), ("supply", ripple)):
            quality[f"{block}_{part}"] = fit["error"]
        return {"gm": forward["g"], "fm": forward["fp"], "cm": forward["c"],
                "go": output["g"], "fo": output["fp"], "co": output["c"],
                "gv": ripple["g"], "fv": ripple["fp"], "cv": ripple["c"],
                "gi": entry["g"], "ci": entry["c"], "gr": reverse["g"], "cr": reverse["c"]}

    loads = wire_loads()

    # ERROR AMPLIFIER
    frequency, y = admittances(work, "ota")
    forward = fit_lagged(frequency, y[("out", "inn")], FULL)
    output = fit_lagged(frequency, y[("out", "out")], FULL)
    ripple = fit_lagged(frequency, y[("out", "vin")], FULL)
    ota_input = fit_plain(frequency, y[("inn", "inn")], FULL)
    quality.update(ota_forward=forward["error"], ota_output=output["error"], ota_supply=ripple["error"])
    cards["gilrest_ota error_amplifier"] = {
        "vin0": op["vin"], "offset0": op["vref"] - op["fb"], "out0": op["eo"],
        "gm": -forward["g"], "fm": forward["fp"], "cm": -forward["c"],
        "go": output["g"], "fo": output["fp"], "co": output["c"] - loads.get("eo", 0),
        "gv": ripple["g"], "fv": ripple["fp"], "cv": ripple["c"]}

    # GAIN STAGES
    a1 = stage("a1", FULL)
    a1["co"] -= loads.get("a1o", 0)
    cards["gilrest_a1 gain_stage"] = {"vin0": op["vin"], "in0": op["eo"], "out0": op["a1o"], **a1}
    cards["gilrest_a2 gain_stage"] = {"vin0": op["vin"], "in0": op["a1o"], "out0": op["gate"], **stage("a2", FULL)}
    cards["gilrest_an gain_stage"] = {"vin0": op["vin"], "in0": op["gate"], "out0": op["an_out"],
                                      **stage("an", AN_FORWARD)}

    # PASS DEVICE
    frequency, y = admittances(work, "pass")
    gm = -fit_plain(frequency, y[("vout", "gate")], LOW)["g"]
    gds = -fit_plain(frequency, y[("vout", "vout")], LOW)["g"]
    cgd = fit_plain(frequency, y[("gate", "vout")], CAPACITIVE)["c"]
    cgs = fit_plain(frequency, y[("gate", "vin")], CAPACITIVE)["c"]
    cgg = -fit_plain(frequency, y[("gate", "gate")], CAPACITIVE)["c"]
    cds = fit_plain(frequency, y[("vout", "vin")], CAPACITIVE)["c"]
    law = pass_square_law(pass_current, gm, gds, op["vin"] - op["gate"], op["vin"] - op["vout"], SMOOTH)

    frequency, y = admittances(work, "pullup")
    pullup_cgs = fit_plain(frequency, y[("gate", "vin")], CAPACITIVE)["c"]
    pullup_cgg = -fit_plain(frequency, y[("gate", "gate")], CAPACITIVE)["c"]
    cards["gilrest_pass pass_device"] = {
        "k": law["k"], "vt": law["vt"], "lambda": law["lambda"], "smooth": SMOOTH,
        "cgs": cgs + pullup_cgs, "cgd": cgd, "cds": cds,
        "cp": (cgg - cgs - cgd) + (pullup_cgg - pullup_cgs) + loads.get("gate", 0)}
    pass_figures = {"gm": gm, "gds": gds, "cgs": cgs, "cgd": cgd, "cp": cards["gilrest_pass pass_device"]["cp"]}

    # C_FB
    frequency, y = admittances(work, "cfb")
    series = fit_plain(frequency, y[("bot", "top")], CAPACITIVE)["c"]
    cards["gilrest_cfb feedback_capacitor"] = {
        "c": series,
        "ctop": -fit_plain(frequency, y[("top", "top")], CAPACITIVE)["c"] - series,
        "cbot": -fit_plain(frequency, y[("bot", "bot")], CAPACITIVE)["c"] - series}

    # DIVIDER
    frequency, y = admittances(work, "fbdiv")
    top = fit_plain(frequency, y[("fb", "vout")], FULL)
    both = fit_plain(frequency, y[("fb", "fb")], FULL)
    out = fit_plain(frequency, y[("vout", "vout")], FULL)
    cards["gilrest_divider feedback_divider"] = {
        "rtop": 1 / top["g"], "rbot": 1 / (-both["g"] - top["g"]), "cff": top["c"],
        "cfb": -both["c"] - top["c"] - ota_input["c"] + loads.get("fb", 0),
        "cout": -out["c"] - top["c"] + loads.get("vout", 0)}
    return cards, quality, pass_figures


def write_cards(path, cards):
    lines = ["* Fitted by tools/model_bench.py from the block benches of one corner"]
    for name, values in cards.items():
        fields = " ".join(f"{key}={number(value)}" for key, value in values.items())
        lines.append(f".model {name} {fields}")
    path.write_text("\n".join(lines) + "\n")


# MODEL

def model_sources(vin, vref, ripple=False):
    ripple_source = ("vripple vsup_b vsup_a dc 0 pwl(0 -20m 250n 20m 500n -20m) r=0" if ripple
                     else "vripple vsup_b vsup_a dc 0")
    return f"""vsup vsup_a 0 dc {number(vin)} ac 1
{ripple_source}
rvin vsup_b vin_b 50m
lvin vin_b vin 1n
vrefsrc vref_s 0 dc {number(vref)}
rref vref_s vref 10k
nout vout 0 gilrest_output
.model gilrest_output output_network lbond=1n esr=20m cout=1u
xmodel vin vout vref 0 gilrest_model"""


def model_ac_deck(work, vin, vref):
    return f"""Gilrest model PSR, 10 mA
.include {work}/gilrest_params.spice
.include {ROOT}/model/gilrest_model.spice
{model_sources(vin, vref)}
iload vout 0 dc 10m

.control
pre_osdi {work}/gilrest.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vout_op = v(vout)
echo "model_vout_v = $&vout_op"
ac dec 20 10k 100meg
let psr = db(v(vout)/v(vin))
wrdata model_psr.txt psr
meas ac model_psr_10m_db find psr at=10e6
meas ac model_psr_1m_db find psr at=1e6
.endc
.end
"""


# Row blanking at 2 mA for 2 us, then conversion at 10 mA for 8 us, twice in every 20 us.
READOUT = [(0, 2e-3), (2e-6, 2e-3), (2.1e-6, 10e-3), (10e-6, 10e-3), (10.1e-6, 2e-3), (12e-6, 2e-3),
           (12.1e-6, 10e-3), (20e-6, 10e-3)]


def readout_pwl(stop_us):
    points = []
    for repeat in range(max(1, round(stop_us / 20))):
        start = 20e-6 * repeat
        # each repeat opens with a 100 ns edge back to the blanking current
        pattern = READOUT if repeat == 0 else [(0.1e-6, READOUT[0][1])] + READOUT[1:]
        points += [(start + time, current) for time, current in pattern]
    return " ".join(f"{number(time)} {number(current)}" for time, current in points)


def model_replay_deck(work, vin, vref, stop_us=20):
    return f"""Gilrest model replay of the DC-DC ripple and the column-readout load
.include {work}/gilrest_params.spice
.include {ROOT}/model/gilrest_model.spice
{model_sources(vin, vref, ripple=True)}
iload vout 0 dc 2m pwl({readout_pwl(stop_us)})

.control
pre_osdi {work}/gilrest.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
tran 5n {stop_us}u
wrdata model_replay.txt v(vout)
.endc
.end
"""


def read_trace(path):
    rows = [line.split() for line in Path(path).read_text().splitlines()[1:] if line.strip()]
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise BenchOutputError(f"{path}: a line is not numbers") from None
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != 2:
        raise BenchOutputError(f"{path}: not a two-column trace")
    return table[:, 0], table[:, 1]


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Fit the Gilrest model at one corner and compare its PSR")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args()
    if not arguments.work:
        raise SimulationError("no work folder: SIGNOFF_DIR is not set")
    work = Path(arguments.work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # OPERATING POINT AND TRANSISTOR PSR
    log = run_deck(work, "operating_point", operating_point_deck())
    figures = read_figures(log, [f"op_{node}" for node in NODES] + ["transistor_psr_10m_db"], "operating_point")
    op = {node: figures[f"op_{node}"] for node in NODES}

    # BLOCK BENCHES
    log = run_deck(work, "blocks", block_deck(op))
    pass_current = read_figures(log, ["pass_current"], "blocks")["pass_current"]
    cards, quality, pass_figures = fit_parameters(work, op, pass_current)
    write_cards(work / "gilrest_params.spice", cards)

    # MODEL
    result = subprocess.run(["openvaf", str(ROOT / "model" / "gilrest.va"), "-o", str(work / "gilrest.osdi")],
                            capture_output=True, text=True)
    (work / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (work / "gilrest.osdi").exists():
        raise SimulationError("openvaf did not compile model/gilrest.va")

    log = run_deck(work, "model_ac", model_ac_deck(work, op["vin"], op["vref"]))
    model = read_figures(log, ["model_vout_v", "model_psr_10m_db", "model_psr_1m_db"], "model_ac")
    run_deck(work, "model_replay", model_replay_deck(work, op["vin"], op["vref"]))
    time, vout = read_trace(work / "model_replay.txt")
    deviation = peak_deviation_mv(vout, 1.5)

    error = psr_error_db(model["model_psr_10m_db"], figures["transistor_psr_10m_db"])
    print(f"transistor_vout_v = {op['vout']:.6g}")
    print(f"model_vout_v = {model['model_vout_v']:.6g}")
    print(f"transistor_psr_10m_db = {figures['transistor_psr_10m_db']:.4f}")
    print(f"model_psr_10m_db = {model['model_psr_10m_db']:.4f}")
    print(f"model_psr_1m_db = {model['model_psr_1m_db']:.4f}")
    print(f"psr_10m_error_db = {error:.4f}")
    print(f"model_replay_deviation_mv = {deviation:.3f}")
    for name, value in pass_figures.items():
        print(f"pass_{name} = {value:.6g}")
    for name, value in sorted(quality.items()):
        print(f"fit_error_{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, BenchOutputError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
