#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py    typical curves of the datasheet
# ------------------------------------------------------------------------------
"""Typical curves of the Krimar datasheet, from the runs that make them."""

import argparse
import re
import statistics
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas.waves import MeasureError, read_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ff_hot_rwcs")
WAVES = ("clk", "read_en", "fuse", "sel", "outp", "outn", "lclk", "data_valid", "data", "pass_valid", "pass")


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def offset_samples(folder):
    """{corner: [offset_mv of each sample]} from the run folders of the offset bench."""
    folder = Path(folder)
    found = {}
    for log in sorted(folder.glob("*_sample_*/run.log")):
        corner = log.parent.name.rsplit("_sample_", 1)[0]
        values = re.findall(r"^offset_mv = (\S+)$", log.read_text(), re.MULTILINE)
        if len(values) != 1:
            raise MeasureError(f"{log}: {len(values)} offset_mv lines, expected 1")
        found.setdefault(corner, []).append(float(values[0]))
    if not found:
        raise MeasureError(f"{folder}: no offset samples")
    return found


def worst_corner(samples):
    """(corner, mean, sigma, worst of mean plus and minus 3 sigma), by its distance from zero."""
    worst = None
    for corner, values in samples.items():
        if len(values) < 2:
            raise MeasureError(f"{corner}: {len(values)} sample, at least 2 needed")
        mean, sigma = statistics.fmean(values), statistics.stdev(values)
        edge = max(mean - 3 * sigma, mean + 3 * sigma, key=abs)
        if worst is None or abs(edge) > abs(worst[3]):
            worst = (corner, mean, sigma, edge)
    return worst


def transfer_points(log):
    """(input_mv, output_mv) arrays from the transfer lines of a run log."""
    log = Path(log)
    if not log.is_file():
        raise MeasureError(f"{log}: no such log")
    points = []
    for line in log.read_text().splitlines():
        if line.startswith("transfer "):
            words = line.split()
            if len(words) != 3:
                raise MeasureError(f"{log}: '{line}' has no output")
            points.append((float(words[1]), float(words[2])))
    if len(points) < 2:
        raise MeasureError(f"{log}: fewer than two transfer points")
    return np.array(points).T


def small_signal_gain(inputs, outputs, reach=2.0):
    """Slope of a straight line through the points within reach mV of zero input."""
    near = np.abs(inputs) <= reach
    if np.count_nonzero(near) < 2:
        raise MeasureError("fewer than two points near zero input")
    return float(np.polyfit(inputs[near], outputs[near], 1)[0])


def temperature_table(path):
    """Columns temp_c, trip_low, trip_norm and trip_high of the model's temperature sweep."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    names = ("temp_c", "trip_low", "trip_norm", "trip_high")
    if not lines or any(name not in lines[0] for name in names):
        raise MeasureError(f"{path}: no header with {', '.join(names)}")
    columns = [lines[0].index(name) for name in names]
    try:
        table = np.array([[float(row[column]) for column in columns] for row in lines[1:]])
    except (ValueError, IndexError):
        raise MeasureError(f"{path}: a row is short or not a number") from None
    if len(table) < 2:
        raise MeasureError(f"{path}: fewer than two temperatures")
    return table


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figure(width=5.0, height=3.2):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    return plt, plt.figure(figsize=(width, height), dpi=120)


def plot_offset(folder, out, label):
    samples = offset_samples(folder)
    corner, mean, sigma, edge = worst_corner(samples)
    plt, fig = figure()
    axis = fig.add_subplot()
    # The search ends on odd multiples of 0.1 mV, so the bins are centred there.
    axis.hist(samples[corner], bins=np.arange(-3.2, 3.3, 0.2), color="0.6", edgecolor="k")
    for x, style in ((mean, "-"), (mean - 3 * sigma, "--"), (mean + 3 * sigma, "--")):
        axis.axvline(x, color="k", linestyle=style, linewidth=0.8)
    for x in (-3, 3):
        axis.axvline(x, color="r", linewidth=1.0)
    axis.set_xlabel("Offset at the fuse node (mV)")
    axis.set_ylabel("Samples")
    axis.set_title(f"{corner}: mean {mean:+.2f} mV, sigma {sigma:.2f} mV, {len(samples[corner])} samples\n{label}")
    fig.tight_layout()
    fig.savefig(out)
    return corner, mean, sigma, edge


def plot_transfer(folder, out, label):
    plt, fig = figure()
    axis = fig.add_subplot()
    gains = {}
    for corner in CORNERS:
        log = Path(folder) / corner / "run.log"
        if not log.is_file():
            continue
        inputs, outputs = transfer_points(log)
        gains[corner] = small_signal_gain(inputs, outputs)
        axis.plot(inputs, outputs, "o-", markersize=3, label=f"{corner}, {gains[corner]:.1f} mV/mV near zero")
    if not gains:
        raise MeasureError(f"{folder}: no transfer runs")
    axis.set_xlabel("Fuse node minus trip level (mV)")
    axis.set_ylabel("outp - outn at the strobe (mV)")
    axis.set_title(f"Preamplifier output at the strobe\n{label}")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    fig.tight_layout()
    fig.savefig(out)
    return gains


def plot_waves(table, out, label):
    waves = read_table(table, WAVES)
    time = waves["time"] * 1e9
    plt, fig = figure(6.0, 5.0)
    rows = fig.subplots(4, 1, sharex=True, gridspec_kw={"height_ratios": [1, 1.4, 1.4, 2]})
    rows[0].plot(time, waves["clk"], "k", linewidth=0.6, label="clk")
    rows[0].plot(time, waves["read_en"] + 1.5, "b", linewidth=0.8, label="read_en (+1.5 V)")
    rows[1].plot(time, waves["fuse"] * 1e3, "r", linewidth=0.8, label="fuse node F")
    rows[1].plot(time, waves["sel"] * 1e3, "b", linewidth=0.8, label="selected tap S")
    rows[1].set_ylabel("mV")
    rows[2].plot(time, (waves["outp"] - waves["outn"]) * 1e3, "k", linewidth=0.6, label="outp - outn")
    rows[2].plot(time, waves["lclk"] * 500, "g", linewidth=0.5, label="lclk (scaled)")
    rows[2].set_ylabel("mV")
    for offset, name in enumerate(("data_valid", "data", "pass_valid", "pass")):
        rows[3].plot(time, waves[name] + 1.5 * (3 - offset), linewidth=0.8, label=name)
    rows[3].set_yticks([])
    rows[3].set_xlabel("Time (ns)")
    for axis in rows:
        axis.legend(loc="upper left", fontsize=6)
        axis.grid(True, linewidth=0.3)
    rows[0].set_title(f"Read of a fuse at 1.1 R_ref, then a margin read at 1.65 R_ref, tt\n{label}")
    fig.tight_layout()
    fig.savefig(out)


def plot_temperature(table, out, label):
    data = temperature_table(table)
    plt, fig = figure()
    axis = fig.add_subplot()
    for column, (name, nominal) in enumerate((("low", 0.75), ("normal", 1.0), ("high", 1.5)), 1):
        axis.plot(data[:, 0], 100 * (data[:, column] / nominal - 1), "o-", markersize=3, label=f"{name} tap ({nominal})")
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Trip ratio error (%)")
    axis.set_title(f"Trip ratio of each tap over temperature\n{label}")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    fig.tight_layout()
    fig.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("plot", choices=("offset", "transfer", "waves", "temperature"))
    parser.add_argument("source", type=Path, help="run folder or table")
    parser.add_argument("out", type=Path)
    parser.add_argument("--label", required=True, help="the run that made the data, printed in the title")
    args = parser.parse_args(argv)
    try:
        if args.plot == "offset":
            corner, mean, sigma, edge = plot_offset(args.source, args.out, args.label)
            print(f"offset {corner}: mean {mean:+.3f} mV, sigma {sigma:.3f} mV, worst {edge:+.3f} mV")
        elif args.plot == "transfer":
            for corner, gain in plot_transfer(args.source, args.out, args.label).items():
                print(f"transfer {corner}: {gain:.2f} mV/mV")
        elif args.plot == "waves":
            plot_waves(args.source, args.out, args.label)
        else:
            plot_temperature(args.source, args.out, args.label)
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
