#!/usr/bin/env python3

import argparse
import concurrent.futures
import math
import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gmid"

# SWEEP PLAN
DEVICES = {"nfet_01v8": 1, "pfet_01v8": -1}  # polarity
LENGTHS = (0.15, 0.25, 0.5, 1.0, 2.0)
DRAIN_VOLTAGES = (0.3, 0.9)
WIDTH = 10.0
VGS_MAX = 1.8
VGS_STEP = 0.005
VDS_STEP = 0.01  # half span of the gds difference
GM_ID_TARGETS = (8, 12, 16, 20)
TIMEOUT = 120


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    rescap: str


CORNERS = {
    "tt": Corner("tt", "tt", 27, "nom"),
    "ss_cold": Corner("ss_cold", "ss", -40, "high"),
    "ff_hot": Corner("ff_hot", "ff", 85, "low"),
}

TABLE_COLUMNS = ("vds", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_hz", "vdsat", "vov")


class GmidError(Exception):
    pass


# ARITHMETIC
def drain_current(branch_current, polarity):
    """Drain current magnitude from the current through the drain source.

    Current flows out of the positive terminal into an nfet drain, so ngspice
    reports it negative there and positive for a pfet.
    """
    current = -polarity * np.asarray(branch_current, dtype=float)
    if current[-1] <= 0:
        raise ValueError("drain current has the wrong sign at full gate drive; check the device polarity")
    return current


def transconductance(vgs, current):
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.size < 3 or vgs.shape != current.shape:
        raise ValueError("need at least three matching points to differentiate")
    if np.any(np.diff(vgs) <= 0):
        raise ValueError("gate voltage must increase along the sweep")
    return np.gradient(current, vgs, edge_order=2)


def output_conductance(current_low, current_high, vds_low, vds_high):
    if vds_high <= vds_low:
        raise ValueError("drain voltages must be given low then high")
    return (np.asarray(current_high, dtype=float) - np.asarray(current_low, dtype=float)) / (vds_high - vds_low)


def gm_over_id(gm, current):
    current = np.asarray(current, dtype=float)
    if np.any(current <= 0):
        raise ValueError("drain current must be positive; a sign is swapped")
    return np.asarray(gm, dtype=float) / current


def intrinsic_gain(gm, gds):
    # Leakage makes gds vanish or turn negative at the bottom of the sweep,
    # where gm/gds means nothing, so those points are left blank.
    gm = np.asarray(gm, dtype=float)
    gds = np.asarray(gds, dtype=float)
    gain = np.full(gm.shape, np.nan)
    valid = gds > 0
    gain[valid] = gm[valid] / gds[valid]
    return gain


def transit_frequency(gm, cgg):
    cgg = np.asarray(cgg, dtype=float)
    if np.any(cgg <= 0):
        raise ValueError("gate capacitance must be positive")
    return np.asarray(gm, dtype=float) / (2 * math.pi * cgg)


def crossing(vgs, gm_id, target):
    """Index position where gm/ID falls through target on the strong-inversion side."""
    above = np.nonzero(gm_id >= target)[0]
    if above.size == 0 or above[-1] == len(gm_id) - 1:
        return None
    low = above[-1]
    fraction = (gm_id[low] - target) / (gm_id[low] - gm_id[low + 1])
    return low + fraction


def interpolate(values, position):
    low = int(math.floor(position))
    if low + 1 >= len(values):
        return float(values[low])
    fraction = position - low
    return float(values[low] + fraction * (values[low + 1] - values[low]))


# NGSPICE OUTPUT
def parse_wrdata(text, columns):
    """Rows of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise GmidError("ngspice output is empty")
    header, rows = lines[0], lines[1:]
    if len(header) != columns + 1:
        raise GmidError(f"ngspice output has {len(header)} columns, expected {columns + 1}")
    try:
        data = np.array([[float(field) for field in row] for row in rows])
    except ValueError as error:
        raise GmidError(f"ngspice output is not numeric: {error}") from None
    if data.ndim != 2 or data.shape[1] != columns + 1:
        raise GmidError("ngspice output has ragged rows")
    if not np.all(np.isfinite(data)):
        raise GmidError("ngspice output holds nan or inf")
    return data


def check_log(log, returncode):
    errors = [line.strip() for line in log.splitlines() if "error" in line.lower()]
    if returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {returncode}"
        raise GmidError(f"ngspice failed: {detail}")


# DECKS
def model_includes(pdk_root, corner):
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    process = corner.process
    rescap = {"nom": "typical", "high": "high", "low": "low"}[corner.rescap]
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{corner.rescap}.spice",
        f"continuous/parameters_cap_{corner.rescap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{rescap}__cap_{rescap}.spice",
        f"rescap/res_{rescap}__cap_{rescap}__lin.spice",
    ]
    paths = [combined / name for name in files]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise GmidError(f"model file missing: {missing[0]}")
    return paths


def run_names(vds):
    label = f"{vds:g}".replace(".", "p")
    return {offset: f"vds{label}_{offset}.txt" for offset in ("low", "mid", "high")}


def write_deck(device, length, corner, includes):
    polarity = DEVICES[device]
    model = f"sky130_fd_pr__{device}"
    probe = f"@m.xm.m{model}"
    vectors = f"i(vd) {probe}[cgg] {probe}[vth] {probe}[vdsat]"
    area = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)

    lines = [f"gm/ID sweep {device} L={length:g} {corner.name}"]
    lines.append(".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1")
    lines += [f".include {path}" for path in includes]
    lines.append(f".temp {corner.temp:g}")
    lines.append("vg g 0 0")
    lines.append("vd d 0 0")
    lines.append(
        f"xm d g 0 0 {model} w={WIDTH:g} l={length:g} nf=1"
        f" ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
    )

    lines.append(".control")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    lines.append("set numdgt=12")
    lines.append(f"save {vectors}")
    for vds in DRAIN_VOLTAGES:
        for offset, name in run_names(vds).items():
            level = vds + {"low": -VDS_STEP, "mid": 0.0, "high": VDS_STEP}[offset]
            lines.append(f"alter vd dc={polarity * level:.6g}")
            lines.append(f"dc vg 0 {polarity * VGS_MAX:g} {polarity * VGS_STEP:g}")
            lines.append(f"wrdata {name} {vectors}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# TABLES
def build_table(device, sweeps):
    """Stack both drain voltages into one array with TABLE_COLUMNS."""
    polarity = DEVICES[device]
    blocks = []
    for vds in DRAIN_VOLTAGES:
        low, mid, high = (sweeps[vds][offset] for offset in ("low", "mid", "high"))
        vgs = polarity * mid[:, 0]
        current = drain_current(mid[:, 1], polarity)
        current_low = drain_current(low[:, 1], polarity)
        current_high = drain_current(high[:, 1], polarity)
        gm = transconductance(vgs, current)
        gds = output_conductance(current_low, current_high, vds - VDS_STEP, vds + VDS_STEP)
        cgg = mid[:, 2]
        vth = np.abs(mid[:, 3])
        vdsat = np.abs(mid[:, 4])
        blocks.append(np.column_stack([
            np.full(vgs.shape, vds),
            vgs,
            current / WIDTH,
            gm_over_id(gm, current),
            intrinsic_gain(gm, gds),
            transit_frequency(gm, cgg),
            vdsat,
            vgs - vth,
        ]))
    return np.vstack(blocks)


def simulate(device, length, corner, includes, run_root):
    points = int(round(VGS_MAX / VGS_STEP)) + 1
    folder = Path(tempfile.mkdtemp(prefix=f"{device}_{corner.name}_l{length:g}_", dir=run_root))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "sweep.sp").write_text(write_deck(device, length, corner, includes))
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    try:
        result = subprocess.run(
            ["ngspice", "-b", "sweep.sp"], cwd=folder, env=environment,
            capture_output=True, text=True, timeout=TIMEOUT,
        )
    except subprocess.TimeoutExpired:
        raise GmidError(f"ngspice timed out after {TIMEOUT} s in {folder}") from None
    (folder / "sweep.log").write_text(result.stdout + result.stderr)

    try:
        check_log(result.stdout + result.stderr, result.returncode)
        sweeps = {}
        for vds in DRAIN_VOLTAGES:
            sweeps[vds] = {}
            for offset, name in run_names(vds).items():
                path = folder / name
                if not path.is_file():
                    raise GmidError(f"ngspice wrote no {name}")
                data = parse_wrdata(path.read_text(), 4)
                if len(data) != points:
                    raise GmidError(f"{name} has {len(data)} rows, expected {points}")
                sweeps[vds][offset] = data
        table = build_table(device, sweeps)
    except (GmidError, ValueError) as error:
        raise GmidError(f"{device} L={length:g} {corner.name}: {error} (see {folder})") from None

    shutil.rmtree(folder)
    return table


def table_name(device, corner, length):
    return f"{device}_{corner}_l{length:g}.csv"


def write_csv(path, table):
    partial = path.with_suffix(".csv.part")
    np.savetxt(partial, table, delimiter=",", fmt="%.6g", header=",".join(TABLE_COLUMNS), comments="")
    partial.replace(path)


# SUMMARY
def summary_rows(table, vds):
    rows = []
    block = table[table[:, 0] == vds]
    vgs, density, gm_id, gain, ft = (block[:, column] for column in (1, 2, 3, 4, 5))
    for target in GM_ID_TARGETS:
        position = crossing(vgs, gm_id, target)
        if position is None:
            rows.append((target, None))
            continue
        rows.append((target, (
            interpolate(vgs, position),
            interpolate(density, position) * 1e6,
            interpolate(gain, position),
            interpolate(ft, position) / 1e9,
        )))
    return rows


def write_summary(path, tables):
    lines = [
        "# gm/ID tables for the 1.8 V devices",
        "",
        f"Typical corner (tt, 27 C), W = {WIDTH:g} um, source and bulk tied.",
        "Each row sits on the strong-inversion side of the gm/ID curve.",
        "Voltages are magnitudes, so a pfet reads like an nfet.",
        "In the CSV files id_per_um is in A/um, ft_hz in Hz, and vov is VGS less the model threshold.",
        "The full sweeps, every corner and both drain voltages are in the CSV files beside this one.",
    ]
    for device in DEVICES:
        for vds in DRAIN_VOLTAGES:
            lines += [
                "",
                f"## {device}, |VDS| = {vds:g} V",
                "",
                "| L (um) | gm/ID (1/V) | VGS (V) | ID/W (uA/um) | gm/gds | fT (GHz) |",
                "| --- | --- | --- | --- | --- | --- |",
            ]
            for length in LENGTHS:
                for target, values in summary_rows(tables[(device, "tt", length)], vds):
                    if values is None:
                        lines.append(f"| {length:g} | {target} | not reached | | | |")
                        continue
                    vgs, density, gain, ft = values
                    lines.append(f"| {length:g} | {target} | {vgs:.3f} | {density:.3g} | {gain:.3g} | {ft:.3g} |")
    partial = path.with_suffix(".md.part")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Write gm/ID tables for the SKY130 1.8 V MOS devices.")
    parser.add_argument("--all-corners", action="store_true", help="add ss_cold and ff_hot to tt")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    parser.add_argument("--out", type=Path, default=OUTPUT, help="output folder (default build/gmid)")
    arguments = parser.parse_args(argv)

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise GmidError("PDK_ROOT is not set")
        if shutil.which("ngspice") is None:
            raise GmidError("ngspice is not on PATH")
        if arguments.jobs < 1:
            raise GmidError("-j must be at least 1")

        corners = list(CORNERS.values()) if arguments.all_corners else [CORNERS["tt"]]
        includes = {corner.name: model_includes(pdk_root, corner) for corner in corners}
        run_root = arguments.out / "run"
        run_root.mkdir(parents=True, exist_ok=True)

        jobs = [(device, length, corner) for corner in corners for device in DEVICES for length in LENGTHS]
        tables, failures = {}, []
        with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {
                pool.submit(simulate, device, length, corner, includes[corner.name], run_root): (device, corner.name, length)
                for device, length, corner in jobs
            }
            for future in concurrent.futures.as_completed(futures):
                try:
                    tables[futures[future]] = future.result()
                except GmidError as error:
                    failures.append(str(error))
        if failures:
            raise GmidError("; ".join(sorted(failures)) + "; no table was written")
    except GmidError as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1

    # Tables are written only once every run has passed, to avoid a mix of old and new files.
    for (device, corner, length), table in sorted(tables.items()):
        write_csv(arguments.out / table_name(device, corner, length), table)
    write_summary(arguments.out / "summary.md", tables)
    print(f"gmid: {len(tables)} tables and summary.md in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
