# ------------------------------------------------------------------------------
# latency.py    read-enable to data-valid delay
# ------------------------------------------------------------------------------
"""Worst delay from a rising read_en to the next rising data_valid."""

import argparse
import sys

from .waves import MeasureError, crossings, read_table, run_folder, supply_level


def latencies(table, level, start="read_en", finish="data_valid"):
    time = table["time"]
    starts = crossings(time, table[start], level, +1)
    finishes = crossings(time, table[finish], level, +1)
    if len(starts) == 0:
        raise MeasureError(f"{start} never rises")
    delays = []
    for when in starts:
        later = finishes[finishes > when]
        if len(later) == 0:
            raise MeasureError(f"no {finish} after {start} at {when * 1e9:.1f} ns")
        delays.append(later[0] - when)
    return delays


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="latency.txt")
    parser.add_argument("--reads", type=int, required=True, help="read_en edges the bench makes")
    parser.add_argument("--figure", default="read_ns")
    args = parser.parse_args(argv)
    try:
        table = read_table(run_folder() / args.table, ["read_en", "data_valid"])
        delays = latencies(table, supply_level() / 2)
        if len(delays) != args.reads:
            raise MeasureError(f"{len(delays)} read_en edges, expected {args.reads}")
    except MeasureError as error:
        print(f"latency: {error}", file=sys.stderr)
        return 1
    for number, delay in enumerate(delays, 1):
        print(f"read {number}: {delay * 1e9:.2f} ns")
    print(f"{args.figure} = {max(delays) * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
