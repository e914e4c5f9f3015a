# ------------------------------------------------------------------------------
# loop.py    loop gain and phase margin from AC probe tables
# ------------------------------------------------------------------------------
"""Phase margin of a loop from Tian probes or from two injections, worst over several runs."""

import argparse
import sys
from pathlib import Path

import numpy as np

from .waves import MeasureError, numeric_rows, run_folder

TIAN = ("vf", "vr", "if")
SPLIT = ("forward", "feedback")
MARGIN = "phase_margin_deg"


def read_probes(path):
    """Frequency and the complex probe columns of an AC wrdata file.

    The file has a header line, then frequency and a real and imaginary
    column for each probe: vf, vr and if of a Tian probe, or forward and
    feedback of a loop opened at two nodes.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    for names in (TIAN, SPLIT):
        if header == ["frequency"] + [name for name in names for _ in (0, 1)]:
            break
    else:
        raise MeasureError(f"{path}: header is not frequency and {' '.join(TIAN)}, "
                           f"nor frequency and {' '.join(SPLIT)}")
    table = numeric_rows(path, lines[1:], 1 + 2 * len(names), first=2)
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency does not rise")
    probes = {name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
              for index, name in enumerate(names)}
    return frequency, probes


def loop_gain(vf, vr, current):
    """Loop gain from the voltage and the current injection (Tian).

    vf and vr are the forward and return sides of the series source under
    voltage injection, and current is the share of the injected current
    that flows through the series source into the forward side.
    """
    voltage_ratio = -vr / vf
    current_ratio = (1 - current) / current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def split_gain(forward, feedback):
    """Loop gain of a loop opened at two nodes.

    forward and feedback are the two node-voltage ratios around the loop,
    each from a run with current injected at its own first node.  Their
    product closes the loop, and negative feedback makes it negative.
    """
    return -forward * feedback


def probe_gain(probes):
    if "forward" in probes:
        return split_gain(probes["forward"], probes["feedback"])
    return loop_gain(probes["vf"], probes["vr"], probes["if"])


def phase_margin(frequency, gain):
    """Unity-gain frequency and phase margin of a loop gain.

    The phase is unwrapped from the lowest frequency, where the loop gain
    must be above one and near zero degrees.  The margin is read at the
    first fall through one, interpolated in log frequency.
    """
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 0:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} dB at {frequency[0]:.3g} Hz is not above one")
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop phase {phase[0]:.3g} deg at {frequency[0]:.3g} Hz; the probe is reversed")
    falls = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if not len(falls):
        raise MeasureError(f"loop gain stays above one up to {frequency[-1]:.3g} Hz")
    index = falls[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    logs = np.log10(frequency[index:index + 2])
    crossover = 10 ** (logs[0] + share * (logs[1] - logs[0]))
    margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
    return crossover, margin


def gain_margin(frequency, gain):
    """Loop gain below one, in dB, where the phase first falls through -180 degrees.

    None when the phase stays above -180 degrees over the run.
    """
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    falls = np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]
    if not len(falls):
        return None
    index = falls[0]
    share = (phase[index] + 180) / (phase[index] - phase[index + 1])
    return -(magnitude[index] + share * (magnitude[index + 1] - magnitude[index]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", nargs="+", help="wrdata files of vf, vr and if, or of forward and feedback, one per run")
    parser.add_argument("--figure", default=MARGIN,
                        help="name of the margin; a prefix before phase_margin_deg goes on the other figures too")
    args = parser.parse_args(argv)
    prefix = args.figure[:-len(MARGIN)] if args.figure.endswith(MARGIN) else ""
    results = []
    try:
        folder = run_folder()
        for name in args.tables:
            frequency, probes = read_probes(folder / name)
            gain = probe_gain(probes)
            crossover, margin = phase_margin(frequency, gain)
            low_gain = 20 * np.log10(abs(gain[0]))
            results.append((margin, crossover, low_gain, gain_margin(frequency, gain), name))
    except MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for margin, crossover, low_gain, gain_room, name in results:
        room = "no -180 degree crossing" if gain_room is None else f"gain margin {gain_room:.1f} dB"
        print(f"{name}: {margin:.2f} deg at {crossover / 1e6:.4g} MHz, {low_gain:.1f} dB at low frequency, {room}")
    margin, crossover = min(results, key=lambda result: result[0])[:2]
    print(f"{args.figure} = {margin:.4g}")
    print(f"{prefix}crossover_mhz = {crossover / 1e6:.4g}")
    print(f"{prefix}low_gain_db = {min(result[2] for result in results):.4g}")
    rooms = [result[3] for result in results if result[3] is not None]
    if rooms:
        print(f"{prefix}gain_margin_db = {min(rooms):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
