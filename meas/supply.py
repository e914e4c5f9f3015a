# ------------------------------------------------------------------------------
# supply.py    average supply current over a window
# ------------------------------------------------------------------------------
"""Average current drawn from the IP supply between two times."""

import argparse
import sys

import numpy as np

from .waves import MeasureError, read_table, run_folder


def average_current(table, start, stop, column="idd"):
    time = table["time"]
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the run")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    currents = np.interp(times, time, table[column])
    charge = np.sum(0.5 * (currents[1:] + currents[:-1]) * np.diff(times))
    return charge / (stop - start)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="supply.txt")
    parser.add_argument("--start", type=float, required=True, help="window start, s")
    parser.add_argument("--stop", type=float, required=True, help="window end, s")
    parser.add_argument("--figure", default="idd_ua")
    args = parser.parse_args(argv)
    try:
        table = read_table(run_folder() / args.table, ["idd"])
        current = average_current(table, args.start, args.stop)
    except MeasureError as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    print(f"{args.figure} = {current * 1e6:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
