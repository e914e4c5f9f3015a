# ------------------------------------------------------------------------------
# noise.py    read noise of the preamplifier at the fuse node
# ------------------------------------------------------------------------------
"""Read noise at the fuse node from the .noise runs of the noise bench."""

import argparse
import math
import re
import sys

from .waves import MeasureError, environment_number, run_folder

BOLTZMANN = 1.380649e-23
C1_UNITS = 8
C2_UNITS = 1
CDS_GAIN = 2 * C1_UNITS / C2_UNITS

# R_b = 4 R_ref attenuates the sense signal by 1 + (R_F + R_ref)/R_b at the
# normal trip, where R_F = R_ref.
BLEEDER = 1 + (1 + 1) / 4

# A fuse this many sigma from its part's trip reads the other way on one
# read in a million.
FLIP_SIGMA = 4.753

QUANTITIES = ("island_f", "unit_f", "rppd_ohm", "rppd_density", "sampled_v", "amplify_v")


def read_quantities(path):
    """The name = value lines that ngspice's print wrote, as floats.

    Every quantity of the bench must be there once, finite and above zero.
    """
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, text = match.groups()
        if name in found:
            raise MeasureError(f"{path}: {name} is given twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise MeasureError(f"{path}: {name} = {text} is not a number") from None
    for name in QUANTITIES:
        if name not in found:
            raise MeasureError(f"{path}: no {name}")
        if not math.isfinite(found[name]) or found[name] <= 0:
            raise MeasureError(f"{path}: {name} = {found[name]} is not above zero")
    return found


def corner_kelvin():
    celsius = environment_number("SIGNOFF_TEMP")
    if not -60 <= celsius <= 200:
        raise MeasureError(f"SIGNOFF_TEMP={celsius} is not a corner temperature")
    return celsius + 273.15


def rppd_ratio(quantities, kelvin):
    """Noise density of the rppd against 4kTR, squared."""
    return quantities["rppd_density"] ** 2 / (4 * BOLTZMANN * kelvin * quantities["rppd_ohm"])


def estimate(quantities, kelvin):
    """Input-referred parts and the total at the fuse node, in volts rms.

    sampled: the island charge of the phi1 state, which the deck refers to
    the input itself.  switch: kT/C of the island as the summing-node
    switch opens, kT C_island / (2 C1^2) for the two islands.  amplify: the
    phi2 output noise over the CDS gain.
    """
    c1 = C1_UNITS * quantities["unit_f"]
    parts = {
        "sampled": quantities["sampled_v"],
        "switch": math.sqrt(BOLTZMANN * kelvin * quantities["island_f"] / (2 * c1 ** 2)),
        "amplify": quantities["amplify_v"] / CDS_GAIN,
    }
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    return parts, total, BLEEDER * total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="noise.txt")
    parser.add_argument("--offset-mv", type=float, required=True,
                        help="limit of the sense offset at the fuse node, mV")
    args = parser.parse_args(argv)
    try:
        quantities = read_quantities(run_folder() / args.table)
        kelvin = corner_kelvin()
        ratio = rppd_ratio(quantities, kelvin)
        if not 0.8 < ratio < 1.25:
            raise MeasureError(f"rppd noise is {ratio:.3g} times 4kTR; the resistors are not thermal in .noise")
        parts, total, fuse = estimate(quantities, kelvin)
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"rppd_noise_ratio = {ratio:.4g}")
    print(f"island_ff = {quantities['island_f'] * 1e15:.4g}")
    print(f"c1_ff = {C1_UNITS * quantities['unit_f'] * 1e15:.4g}")
    for name, value in parts.items():
        print(f"{name}_uv = {value * 1e6:.4g}")
    print(f"input_noise_uv = {total * 1e6:.4g}")
    print(f"fuse_noise_mv = {fuse * 1e3:.4g}")
    print(f"flip_band_mv = {FLIP_SIGMA * fuse * 1e3:.4g}")
    print(f"guard_band_mv = {args.offset_mv + FLIP_SIGMA * fuse * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
