import math
import re

import numpy as np

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*({NUMBER})\s*$")
POLES_HZ = np.logspace(3, 11, 401)


class BenchOutputError(Exception):
    pass


# READING

def read_figures(text, names, source="bench"):
    """Figures printed as 'name = number'; every name asked for must be there, once, and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in names:
            if not math.isfinite(value):
                raise BenchOutputError(f"{source}: {name} is not finite")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchOutputError(f"{source}: no value for {', '.join(missing)}")
    return found


def read_ac(path, names):
    """An ngspice wrdata file of complex vectors, written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchOutputError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise BenchOutputError(f"{path}: fewer than two frequencies")

    header = lines[0]
    if header[0] != "frequency" or len(header) != 1 + 2 * len(names):
        raise BenchOutputError(f"{path}: header {' '.join(header)} does not hold {len(names)} complex vectors")
    for position, name in enumerate(names):
        if header[1 + 2 * position].lower() != name.lower():
            raise BenchOutputError(f"{path}: column {1 + 2 * position} is {header[1 + 2 * position]}, not {name}")

    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise BenchOutputError(f"{path}: a line is not numbers") from None
    if table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise BenchOutputError(f"{path}: ragged or non-finite table")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise BenchOutputError(f"{path}: frequencies do not rise")

    frequency = table[:, 0]
    vectors = {name: table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k, name in enumerate(names)}
    return frequency, vectors


# FITTING
# Both forms are fitted in relative error, so that a small admittance weighs as much as a large one.

def _band(frequency, response, band):
    keep = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(keep) < 3:
        raise BenchOutputError(f"fewer than three points from {band[0]:g} to {band[1]:g} Hz")
    return frequency[keep], response[keep]


def _solve(basis, response):
    weight = 1 / np.maximum(np.abs(response), 1e-30)
    rows = np.vstack([(basis * weight[:, None]).real, (basis * weight[:, None]).imag])
    target = np.concatenate([(response * weight).real, (response * weight).imag])
    solution, *_ = np.linalg.lstsq(rows, target, rcond=None)
    residual = np.linalg.norm(rows @ solution - target) / math.sqrt(len(response))
    return solution, residual


def fit_plain(frequency, response, band):
    """y = g + s c over the band; returns g, c and the rms relative error."""
    frequency, response = _band(np.asarray(frequency), np.asarray(response), band)
    s = 2j * np.pi * frequency
    (g, c), residual = _solve(np.column_stack([np.ones_like(s), s]), response)
    return {"g": g, "c": c, "error": residual}


def fit_lagged(frequency, response, band):
    """y = g / (1 + s/(2 pi fp)) + s c over the band, with fp searched on a log grid."""
    frequency, response = _band(np.asarray(frequency), np.asarray(response), band)
    s = 2j * np.pi * frequency
    best = None
    for pole in POLES_HZ:
        basis = np.column_stack([1 / (1 + s / (2 * np.pi * pole)), s])
        (g, c), residual = _solve(basis, response)
        if best is None or residual < best["error"]:
            best = {"g": g, "fp": pole, "c": c, "error": residual}

    # refine the pole between its grid neighbours
    low, high = best["fp"] / 1.05, best["fp"] * 1.05
    for pole in np.logspace(math.log10(low), math.log10(high), 41):
        basis = np.column_stack([1 / (1 + s / (2 * np.pi * pole)), s])
        (g, c), residual = _solve(basis, response)
        if residual < best["error"]:
            best = {"g": g, "fp": pole, "c": c, "error": residual}
    return best


def lagged(frequency, g, fp, c):
    s = 2j * np.pi * np.asarray(frequency)
    return g / (1 + s / (2 * np.pi * fp)) + s * c


# COMPARISON

def psr_error_db(model_db, transistor_db):
    for name, value in (("model", model_db), ("transistor", transistor_db)):
        if not math.isfinite(value):
            raise BenchOutputError(f"{name} PSR is not finite")
    return abs(model_db - transistor_db)


def peak_deviation_mv(trace, nominal):
    """Largest excursion of a trace from its nominal value, either way, in mV."""
    trace = np.asarray(trace, dtype=float)
    if trace.size == 0 or not np.all(np.isfinite(trace)):
        raise BenchOutputError("empty or non-finite trace")
    return 1000 * max(nominal - trace.min(), trace.max() - nominal)


def pass_square_law(current, gm, gds, vsg, vsd, smooth):
    """k, vt and lambda of I = k od^2 (1 + lambda vsd), od = smooth ln(1 + exp((vsg - vt)/smooth)),
    that give current, gm and gds at vsg and vsd."""
    if current <= 0 or gm <= 0 or gds < 0:
        raise BenchOutputError(f"pass device off or inverted: I {current:g}, gm {gm:g}, gds {gds:g}")
    lam = gds / (current - gds * vsd)
    if lam < 0:
        raise BenchOutputError(f"pass device gds {gds:g} too large for I {current:g} at VSD {vsd:g}")

    # gm / I = 2 sigmoid(x) / (smooth softplus(x)) falls as x rises
    def ratio(x):
        return 2 / (smooth * (1 + math.exp(-x)) * math.log1p(math.exp(x)))

    target = gm / current
    if target >= ratio(-30):
        raise BenchOutputError(f"gm/I {target:g} is beyond the square law's reach")
    low, high = -30.0, 200.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if ratio(middle) > target:
            low = middle
        else:
            high = middle
    x = 0.5 * (low + high)
    overdrive = smooth * math.log1p(math.exp(x))
    k = current / (overdrive ** 2 * (1 + lam * vsd))
    return {"k": k, "vt": vsg - smooth * x, "lambda": lam}


def tone_amplitudes(time, trace, tones, start):
    """Peak amplitude of each tone in a trace from start on, resampled evenly, Hann-windowed."""
    time = np.asarray(time, dtype=float)
    trace = np.asarray(trace, dtype=float)
    if time.size < 10 or time.size != trace.size or not np.all(np.isfinite(trace)):
        raise BenchOutputError("trace too short, ragged or non-finite")
    if np.any(np.diff(time) < 0) or start >= time[-1]:
        raise BenchOutputError("time does not rise, or the window is empty")

    step = np.min(np.diff(time)[np.diff(time) > 0])
    count = int((time[-1] - start) / step)
    even = start + step * np.arange(count)
    samples = np.interp(even, time, trace)
    samples -= samples.mean()
    window = np.hanning(count)
    spectrum = np.abs(np.fft.rfft(samples * window)) * 2 / window.sum()
    frequency = np.fft.rfftfreq(count, step)
    result = {}
    for tone in tones:
        if tone <= 0 or tone >= frequency[-1]:
            raise BenchOutputError(f"tone {tone:g} Hz is outside the spectrum")
        near = np.abs(frequency - tone) <= 1.5 * (frequency[1] - frequency[0])
        result[tone] = spectrum[near].max()
    return result
