import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench
from model_fit import BenchOutputError, read_figures, tone_amplitudes

CORNERS = ["tt", "ss_cold", "ff_hot"]
PSR_POINTS = [1e4, 1e5, 1e6, 2e6, 5e6, 1e7, 3e7, 1e8]
TONES = [1e5, 2e5, 2e6, 4e6, 6e6]
REPLAY_US = 200
SETTLE_US = 40


def fit_at(corner, out):
    """The model bench at one corner, through signoff, which leaves the fit in its run folder."""
    result = subprocess.run(["signoff", "sim", "signoff/gilrest.toml", "model", "--corner", corner, "--out", str(out)],
                            capture_output=True, text=True)
    (out.parent / f"{corner}.log").write_text(result.stdout + result.stderr)
    work = out / "spec" / "model" / corner
    if result.returncode != 0 or not (work / "gilrest.osdi").exists():
        raise BenchOutputError(f"model bench at {corner} failed; see {out.parent / (corner + '.log')}")
    return work, result.stdout


def psr_curve(work):
    rows = [line.split() for line in (work / "model_psr.txt").read_text().splitlines()[1:] if line.strip()]
    table = np.array([[float(word) for word in row] for row in rows])
    frequency, psr = table[:, 0], table[:, 1]
    return {point: float(np.interp(np.log10(point), np.log10(frequency), psr)) for point in PSR_POINTS}


def long_replay(work):
    op = read_figures((work / "operating_point.log").read_text(), ["op_vin", "op_vref"], "operating point")
    deck = model_bench.model_replay_deck(work, op["op_vin"], op["op_vref"], stop_us=REPLAY_US)
    model_bench.run_deck(work, "model_replay_long", deck.replace("model_replay.txt", "model_replay_long.txt"))
    time, vout = model_bench.read_trace(work / "model_replay_long.txt")
    window = time >= SETTLE_US * 1e-6
    deviation = 1000 * max(1.5 - vout[window].min(), vout[window].max() - 1.5)
    return deviation, tone_amplitudes(time, vout, TONES, SETTLE_US * 1e-6)


def main():
    parser = argparse.ArgumentParser(description="Model records too long for CI: PSR sweeps and a 200 us replay")
    parser.add_argument("--out", default="build/model_records")
    parser.add_argument("--doc", default="doc/model_records.md")
    arguments = parser.parse_args()
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    psr_rows, replay_rows, failures = [], [], []
    for corner in CORNERS:
        try:
            work, printed = fit_at(corner, out / corner)
            figures = read_figures((work / "command.log").read_text(),
                                   ["transistor_psr_10m_db", "model_psr_10m_db", "psr_10m_error_db"], corner)
            curve = psr_curve(work)
            psr_rows.append((corner, curve, figures))
            deviation, tones = long_replay(work)
            replay_rows.append((corner, deviation, tones))
        except (BenchOutputError, model_bench.SimulationError, OSError, ValueError) as error:
            failures.append(f"{corner}: {error}")

    # the record itself does not count as a change to the revision it describes
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", ".", f":!{arguments.doc}"],
                             capture_output=True, text=True).stdout.strip()
    if revision and changed:
        revision += " with uncommitted changes"
    today = subprocess.run(["date", "-u", "+%Y-%m-%d"], capture_output=True, text=True).stdout.strip()
    lines = ["# Model records", "",
             f"Made on {today} at revision {revision or 'unknown'} "
             "by `make model-records` (tools/model_records.py), which fits the model at each corner through "
             "`signoff sim signoff/gilrest.toml model --corner CORNER` and then runs the fitted model alone. "
             "Every figure below comes from the model, except the transistors' PSR at 10 MHz, which the same "
             "bench takes from the schematic with A_N, C_FB, A2 and the pass array extracted.", "",
             "## PSR at 10 mA", "",
             "| corner | " + " | ".join(f"{point / 1e6:g} MHz" for point in PSR_POINTS) + " | transistors at 10 MHz |",
             "|---|" + "---|" * (len(PSR_POINTS) + 1)]
    for corner, curve, figures in psr_rows:
        lines.append(f"| {corner} | " + " | ".join(f"{curve[point]:.1f}" for point in PSR_POINTS)
                     + f" | {figures['transistor_psr_10m_db']:.1f} |")
    lines += ["", "PSR in dB, read from the model's sweep (20 points a decade).", "",
              f"## {REPLAY_US} us replay", "",
              f"The replay repeats the 20 us column-readout load (2 and 10 mA) under the 2 MHz, 40 mVpp triangle "
              f"for {REPLAY_US} us. The deviation and the spectrum are taken after {SETTLE_US} us.", "",
              "| corner | peak deviation from 1.5 V (mV) | "
              + " | ".join(f"{tone / 1e6:g} MHz (uV)" for tone in TONES) + " |",
              "|---|---|" + "---|" * len(TONES)]
    for corner, deviation, tones in replay_rows:
        lines.append(f"| {corner} | {deviation:.2f} | " + " | ".join(f"{1e6 * tones[tone]:.1f}" for tone in TONES)
                     + " |")
    lines += ["", "Tone amplitudes are peak values of VOUT from a Hann-windowed FFT."]
    if failures:
        lines += ["", "## Failures", ""] + [f"- {failure}" for failure in failures]
    Path(arguments.doc).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
