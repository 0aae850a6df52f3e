#!/usr/bin/env python3
import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import FigureError, Table, command_folder  # noqa: E402

SPECTRUM = "noise.dat"
PARTS = {"0p1_10hz": "noise_parts_0p1_10hz.txt", "10hz_100khz": "noise_parts_10hz_100khz.txt"}
MINIMUM_POINTS = 3
EDGE_SLACK = 1e-6           # relative, for band edges that ngspice writes as 9.9999999e-02

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
SOURCE = re.compile(r"onoise_total_(?:[a-z]\.)?(?P<path>.*?)\.?"
                    r"(?P<device>nr1|nsg13_hv_nmos|nsg13_hv_pmos|qnpn13g2|r\w+?)_(?P<source>.+)")
KINDS = {"nr1": "rppd", "qnpn13g2": "npn13G2", "nsg13_hv_nmos": "sg13_hv_nmos",
         "nsg13_hv_pmos": "sg13_hv_pmos"}


class NoiseError(Exception):
    pass


# SPECTRUM FILE

def read_spectrum(path):
    """Frequency in Hz and output density in V/sqrt(Hz) from a wrdata file."""
    try:
        table = Table(path, minimum_rows=MINIMUM_POINTS)
        frequency = table.frequency()
        density = table.real("density")
    except FigureError as exc:
        raise NoiseError(str(exc))
    if np.any(density <= 0):
        row = int(np.nonzero(density <= 0)[0][0])
        raise NoiseError(f"{Path(path).name}: line {row + 2}: density {density[row]:g} "
                         "must be positive")
    return frequency, density


# DENSITY AND BANDS

def check_range(frequency, low, high, what):
    slack = EDGE_SLACK * np.array([frequency[0], frequency[-1]])
    if low < frequency[0] - slack[0] or high > frequency[-1] + slack[1]:
        raise NoiseError(f"{what}: {low:g} to {high:g} Hz is outside the simulated "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")


def density_at(frequency, density, target):
    """Density at one frequency, straight-line interpolated on log-log axes."""
    check_range(frequency, target, target, f"density at {target:g} Hz")
    target = min(max(target, frequency[0]), frequency[-1])
    logarithm = np.interp(math.log(target), np.log(frequency), np.log(density))
    return float(math.exp(logarithm))


def band_rms(frequency, density, low, high):
    """Integrated rms in V over low to high Hz.

    The power density is taken as a power law between neighbouring points,
    which is what the log-log interpolation above draws, and each segment is
    integrated exactly. White and 1/f spectra come out exact on any grid.
    """
    if not 0 < low < high:
        raise NoiseError(f"band {low:g} to {high:g} Hz is empty")
    check_range(frequency, low, high, "band")
    low = max(low, frequency[0])
    high = min(high, frequency[-1])

    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    power = np.array([density_at(frequency, density, point) for point in points]) ** 2

    ratio = points[1:] / points[:-1]
    slope = np.log(power[1:] / power[:-1]) / np.log(ratio)
    exponent = (slope + 1) * np.log(ratio)

    # (r^x - 1) / x, with its limit at x = 0, which is the 1/f segment
    growth = np.where(np.abs(exponent) > 1e-12,
                      np.expm1(exponent) / np.where(exponent == 0, 1, exponent), 1.0)
    area = power[:-1] * points[:-1] * np.log(ratio) * growth
    return float(math.sqrt(np.sum(area)))


def noise_figures(path):
    frequency, density = read_spectrum(path)
    return {
        "density_10hz_nv": 1e9 * density_at(frequency, density, 10.0),
        "density_10khz_nv": 1e9 * density_at(frequency, density, 10e3),
        "rms_0p1_10hz_uv": 1e6 * band_rms(frequency, density, 0.1, 10.0),
        "rms_10hz_100khz_uv": 1e6 * band_rms(frequency, density, 10.0, 100e3),
    }


# CONTRIBUTIONS

def read_parts(path):
    """Integrated noise of every source from 'print all' of ngspice's noise2 plot.

    The sum over the named sources is used, never a device's own total line,
    because ngspice 45 writes wrong totals for OSDI devices (rppd, PSP).
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise NoiseError(f"{path}: file not found")
    except (OSError, UnicodeDecodeError) as exc:
        raise NoiseError(f"{path}: cannot read: {exc}")

    total = None
    groups = defaultdict(float)
    for line in lines:
        name, equals, value = line.strip().rpartition(" = ")
        if not equals or not name.startswith("onoise_total"):
            continue
        if not NUMBER.fullmatch(value):
            raise NoiseError(f"{path.name}: '{value}' for {name} is not a number")
        if name == "onoise_total":
            total = float(value)
            continue
        match = SOURCE.fullmatch(name)
        if not match:
            continue
        branch = match.group("path").split(".")
        block = branch[1] if len(branch) > 1 and branch[0] == "xdut" else "bench"
        kind = KINDS.get(match.group("device"), "resistor")
        flicker = re.search(r"1/f|flicker|1overf", match.group("source"))
        groups[(block, kind, "flicker" if flicker else "white")] += float(value) ** 2
    if total is None or total <= 0:
        raise NoiseError(f"{path.name}: no onoise_total")

    summed = math.sqrt(sum(groups.values()))
    if abs(summed - total) > 1e-3 * total:
        raise NoiseError(f"{path.name}: sources add up to {summed:g} V, total is {total:g} V")
    share = sorted(((power / total ** 2, group) for group, power in groups.items()), reverse=True)
    return total, share


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="noise.py",
        description="Print the output noise figures of one noise bench run as 'name = number'.")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--parts", action="store_true",
                        help="also list the largest contributions to each band")
    args = parser.parse_args(argv)

    folder = command_folder(args.folder, "noise.py", "FOLDER")
    if folder is None:
        return 2

    try:
        figures = noise_figures(folder / SPECTRUM)
        parts = {}
        if args.parts:
            parts = {band: read_parts(folder / name) for band, name in PARTS.items()}
    except NoiseError as exc:
        print(f"noise.py: {exc}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    for band, (total, share) in parts.items():
        print(f"note: {band}, {1e6 * total:.4g} uV rms from ngspice")
        for fraction, (block, kind, source) in share:
            if fraction < 0.01:
                break
            print(f"note:   {100 * fraction:5.1f} %  {block} {kind} {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
