import argparse
import io
import os
import re
import sys

import numpy as np

from loop_margin import CASES, bode, main_margin, read_loop
from settle import WaveformError, check_scale, read_column, read_wrdata, settle_time

CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
CASE_COLORS = {"0ma": "tab:green", "1ma": "tab:orange", "10ma": "tab:purple"}
CASE_LABELS = {"0ma": "0 mA", "1ma": "1 mA", "10ma": "10 mA"}
PEER_VDD = 1.8
PSR_BAND = (1e5, 1e8)
LOOP_TOP_HZ = 1e8
VOUT_TARGET = 1.5
WIDTH_IN = 7.0
DPI = 100
VDD_PARAM = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


class PlotError(Exception):
    pass


# RUN FOLDERS

def run_folder(root, bench, corner, vdd=None):
    # A row with 'at' leaves CORNER_vdd_X, one without leaves CORNER; samples are never read
    base = os.path.join(root, "spec", bench)
    if not os.path.isdir(base):
        raise PlotError(f"{base}: no runs of bench {bench}")

    if vdd is not None:
        names = [f"{corner}_vdd_{vdd:g}", corner]
    else:
        supplies = [name for name in os.listdir(base)
                    if name.startswith(f"{corner}_vdd_") and "_sample_" not in name]
        if not os.path.isdir(os.path.join(base, corner)) and len(supplies) > 1:
            raise PlotError(f"{base}: runs of {corner} at {len(supplies)} supplies, and none at the corner's own")
        names = [corner, *supplies]

    for name in names:
        folder = os.path.join(base, name)
        if not os.path.isdir(folder):
            continue
        if vdd is not None and run_vdd(folder) != vdd:
            continue
        return folder

    wanted = f"{corner} at VIN {vdd:g} V" if vdd is not None else corner
    raise PlotError(f"{base}: no run at {wanted}")


def run_vdd(folder):
    path = os.path.join(folder, "run.sp")
    try:
        with open(path) as handle:
            match = VDD_PARAM.search(handle.read())
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    if not match:
        raise PlotError(f"{path}: no .param vdd line")
    try:
        return float(match.group(1))
    except ValueError:
        raise PlotError(f"{path}: cannot read vdd {match.group(1)!r}") from None


# READING

def read_psr(path):
    names, data = read_wrdata(path)
    if [name.lower() for name in names] != ["frequency", "psr"]:
        raise WaveformError(f"{path}: columns {' '.join(names)}, expected frequency and psr")

    frequency, psr = data[:, 0], data[:, 1]
    check_scale(path, "frequency", frequency)
    low, high = PSR_BAND
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise WaveformError(f"{path}: sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz "
                            f"does not cover {low:.6g} to {high:.6g} Hz")
    if np.any(psr > 0):
        raise WaveformError(f"{path}: PSR above 0 dB, so the column is not a rejection in dB")
    return frequency, psr


def read_waves(path, columns):
    waves = [read_column(path, column) for column in columns]
    time = waves[0][0]
    for other, _ in waves[1:]:
        if len(other) != len(time) or np.any(other != time):
            raise WaveformError(f"{path}: columns {' and '.join(columns)} are on different time scales")
    return time, [values for _, values in waves]


def gather(root):
    data = {"psr": {}, "startup": {}, "load_step": {}, "replay": {}}
    for corner in CORNERS:
        gilrest = os.path.join(run_folder(root, "psr", corner, PEER_VDD), "psr.txt")
        peer = os.path.join(run_folder(root, "peer", corner, PEER_VDD), "peer_peer.txt")
        data["psr"][corner] = (read_psr(gilrest), read_psr(peer))

        path = os.path.join(run_folder(root, "startup", corner), "startup.txt")
        time, (vout,) = read_waves(path, ["v(vout)"])
        try:
            settle = settle_time(time, vout, VOUT_TARGET, 0.01)
        except WaveformError as error:
            raise WaveformError(f"{path}: {error}") from None
        data["startup"][corner] = (time, vout, settle)

        path = os.path.join(run_folder(root, "load_step", corner), "load_step.txt")
        data["load_step"][corner] = read_waves(path, ["v(vout)", "v(load)"])

        path = os.path.join(run_folder(root, "regulate", corner), "regulate.txt")
        data["replay"][corner] = read_waves(path, ["v(vout)", "v(vin)"])

    folder = run_folder(root, "loop", "tt")
    data["loop"] = {}
    for case in CASES:
        path = os.path.join(folder, f"loop_{case}.txt")
        frequency, ratio = read_loop(path)
        margin = dict(main_margin(case, path, frequency, ratio))[f"pm_{case}_deg"]
        data["loop"][case] = (frequency, ratio, margin)
    return data


# DRAWING

def figure(rows=1, height=4.2):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, height), dpi=DPI, sharex=True, squeeze=False)
    for axis in axes[:, 0]:
        axis.grid(True, which="both", alpha=0.3)
    return fig, list(axes[:, 0])


def save(fig, path):
    import matplotlib.pyplot as plt
    from PIL import Image

    # A palette of 64 colours keeps the dense transient traces under 100 kB
    buffer = io.BytesIO()
    fig.tight_layout()
    fig.savefig(buffer, dpi=DPI, format="png")
    plt.close(fig)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    return path


def plot_psr(curves, path):
    fig, (axis,) = figure()
    for corner, ((frequency, psr), (peer_frequency, peer_psr)) in curves.items():
        axis.semilogx(frequency, psr, color=COLORS[corner], label=f"Gilrest, {corner}")
        axis.semilogx(peer_frequency, peer_psr, color=COLORS[corner], linestyle="--", label=f"peer, {corner}")
    axis.axvspan(1e6, 10e6, color="0.9", zorder=0)
    axis.axhline(-40, color="0.4", linewidth=0.8, linestyle=":")
    axis.set_xlim(*PSR_BAND)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSR (dB)")
    axis.set_title("PSR at 10 mA, VIN 1.8 V, against the peer with C_FB's top plate on ground", fontsize=10)
    axis.legend(fontsize=8, ncol=3, loc="upper left")
    return save(fig, path)


def plot_loop(cases, path):
    fig, (gain_axis, phase_axis) = figure(2, 5.0)
    for case, (frequency, ratio, margin) in cases.items():
        gain_db, phase_deg = bode(ratio)
        label = f"{CASE_LABELS[case]}, margin {margin:.1f} deg"
        gain_axis.semilogx(frequency, gain_db, color=CASE_COLORS[case], label=label)
        phase_axis.semilogx(frequency, phase_deg, color=CASE_COLORS[case])
    gain_axis.axhline(0, color="0.4", linewidth=0.8)
    phase_axis.axhline(-180, color="0.4", linewidth=0.8)

    # Above 100 MHz |T| stays 30 dB down while the phase unwraps past -1000 deg, which would
    # squash the crossing region
    phase_axis.set_xlim(min(frequency[0] for frequency, _, _ in cases.values()), LOOP_TOP_HZ)
    phase_axis.set_ylim(-270, 30)
    gain_axis.set_ylabel("|T| (dB)")
    phase_axis.set_ylabel("phase of T (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_title("Main loop gain T at tt, VIN 1.8 V", fontsize=10)
    gain_axis.legend(fontsize=8)
    return save(fig, path)


def plot_startup(waves, path):
    fig, (axis,) = figure()
    for corner, (time, vout, settle) in waves.items():
        axis.plot(time * 1e6, vout, color=COLORS[corner], label=f"{corner}, within 1 % at {settle * 1e6:.1f} us")
    for level in (0.99 * VOUT_TARGET, 1.01 * VOUT_TARGET):
        axis.axhline(level, color="0.4", linewidth=0.8, linestyle=":")
    axis.axvspan(0, 10, color="0.9", zorder=0)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("Start-up, VIN, VREF and IBIAS ramping in 10 us, 150 Ohm load", fontsize=10)
    axis.legend(fontsize=8, loc="lower right")
    return save(fig, path)


def plot_load_step(waves, path):
    fig, (vout_axis, load_axis) = figure(2, 5.0)
    for corner, (time, (vout, load)) in waves.items():
        vout_axis.plot(time * 1e6, vout, color=COLORS[corner], label=corner)
        load_axis.plot(time * 1e6, load * 1e3, color=COLORS[corner])
    vout_axis.set_ylabel("VOUT (V)")
    load_axis.set_ylabel("load (mA)")
    load_axis.set_xlabel("time (us)")
    vout_axis.set_title("Load step from 0 to 10 mA and back, 100 ns edges", fontsize=10)
    vout_axis.legend(fontsize=8)
    return save(fig, path)


def plot_replay(waves, path):
    fig, (vin_axis, vout_axis) = figure(2, 5.0)
    for corner, (time, (vout, vin)) in waves.items():
        vin_axis.plot(time * 1e6, vin, color=COLORS[corner], linewidth=0.8, label=corner)
        vout_axis.plot(time * 1e6, vout, color=COLORS[corner], linewidth=0.8)
    vin_axis.set_ylabel("VIN (V)")
    vout_axis.set_ylabel("VOUT (V)")
    vout_axis.set_xlabel("time (us)")
    vin_axis.set_title("Replay of 2 MHz DC-DC ripple and a column-readout load (2 and 10 mA)", fontsize=10)
    vin_axis.legend(fontsize=8, ncol=3)
    return save(fig, path)


def draw(data, out):
    os.makedirs(out, exist_ok=True)
    return [
        plot_psr(data["psr"], os.path.join(out, "psr_peer.png")),
        plot_loop(data["loop"], os.path.join(out, "loop_gain.png")),
        plot_startup(data["startup"], os.path.join(out, "startup.png")),
        plot_load_step(data["load_step"], os.path.join(out, "load_step.png")),
        plot_replay(data["replay"], os.path.join(out, "replay.png")),
    ]


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Draw doc/img's curves from a sign-off run folder: PSR against the peer (peer), "
                    "main loop gain (loop), start-up (startup), load step (load_step) and the replay "
                    "(regulate), at tt, ss_cold and ff_hot (the loop at tt).")
    parser.add_argument("run", nargs="?", default="build/signoff/gilrest",
                        help="folder that signoff run or signoff sim --out left")
    parser.add_argument("--out", default="doc/img", help="folder for the PNG files")
    args = parser.parse_args(argv)

    # Every file is read and checked before the first plot is drawn
    try:
        data = gather(args.run)
    except (PlotError, WaveformError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    for path in draw(data, args.out):
        print(f"plots: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
