import argparse
import math
import os
import re
import sys

TOTAL = "onoise_total"
LINE = re.compile(r"(\S+) = (\S+)")
POLY = re.compile(r"onoise_total_r\.(.+)\.(rbody|rhead)")
MOS = re.compile(r"onoise_total\.m\.(.+)\.msky130_fd_pr__\w+")
AMPLIFIER = ".xota."


class NoiseError(Exception):
    pass


# READING

def read_totals(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from None

    totals = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise NoiseError(f"{path}:{number}: cannot read {line.strip()!r} as name = value")
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise NoiseError(f"{path}:{number}: cannot read {field!r} as a number") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{path}:{number}: {name} is {field}, not a noise voltage")
        totals[name] = value

    if TOTAL not in totals:
        raise NoiseError(f"{path}: no {TOTAL}")
    if totals[TOTAL] <= 0:
        raise NoiseError(f"{path}: {TOTAL} is zero")
    return totals


# POLY RESISTORS

def poly_share(totals):
    # Each res_high_po is a head and a body resistor in the kit's subcircuit. Their parts
    # (_thermal, _1overf) are left out, since the element's own total already holds them.
    devices = set()
    power = 0.0
    for name, value in totals.items():
        match = POLY.fullmatch(name)
        if match:
            devices.add(match.group(1))
            power += value ** 2

    if not devices:
        raise NoiseError("no res_high_po contribution in the totals (run .noise with a summary point count)")
    total = totals[TOTAL]
    if power > total ** 2 * (1 + 1e-9):
        raise NoiseError(f"poly resistors give {math.sqrt(power):.6g} V, more than the total {total:.6g} V")
    return len(devices), math.sqrt(power), total


# ERROR AMPLIFIER

def amplifier_share(totals):
    # A device's own total holds its parts (1overf, id, rbody_thermal ...), so only whole MOS
    # and poly resistor elements under the error amplifier's instance are summed.
    power = 0.0
    count = 0
    for name, value in totals.items():
        match = MOS.fullmatch(name) or POLY.fullmatch(name)
        if match and AMPLIFIER in f".{match.group(1)}.":
            power += value ** 2
            count += 1

    if not count:
        raise NoiseError("no error amplifier device in the totals")
    total = totals[TOTAL]
    if power > total ** 2 * (1 + 1e-9):
        raise NoiseError(f"the error amplifier gives {math.sqrt(power):.6g} V, more than the total {total:.6g} V")
    return math.sqrt(power), total


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Shares of the res_high_po resistors and of the error amplifier in a .noise run's integrated output noise.")
    parser.add_argument("file", nargs="?", default="noise_totals.txt", help="print all of the noise2 plot, read from --dir or $SIGNOFF_DIR when relative")
    parser.add_argument("--dir", help="run folder")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR") or "."
    path = os.path.join(folder, args.file)

    try:
        totals = read_totals(path)
        count, poly, total = poly_share(totals)
        amplifier, _ = amplifier_share(totals)
    except NoiseError as error:
        print(f"noise_share: {error}", file=sys.stderr)
        return 1

    print(f"poly_devices = {count}")
    print(f"poly_noise_uv = {poly * 1e6:.6g}")
    print(f"poly_share_pct = {100 * (poly / total) ** 2:.6g}")
    print(f"ota_noise_uv = {amplifier * 1e6:.6g}")
    print(f"ota_share_pct = {100 * (amplifier / total) ** 2:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
