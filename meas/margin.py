# ------------------------------------------------------------------------------
# margin.py    margin reads against the expected data and pass bits
# ------------------------------------------------------------------------------
"""Share of margin reads whose data and pass bits both match the bench's.

Each data_valid pulse opens a margin read, and the first pass_valid pulse
after it, before the next data_valid, closes it. Both bits are sampled in
the middle of their pulses against the bench's expected-bit waveforms. A
read without its pass pulse, a stray pass pulse, a missing read or an
extra one counts against the share.
"""

import argparse
import sys

from .waves import MeasureError, pulses, read_table, run_folder, supply_level, value_at

COLUMNS = ["data_valid", "data", "expect", "pass_valid", "pass", "expect_pass"]


def bit(table, name, when, level):
    return value_at(table["time"], table[name], when) > level


def check_margin_reads(table, reads, level):
    """The share of right reads, and (start, data, expected, pass, expected) of each."""
    time = table["time"]
    opens = pulses(time, table["data_valid"], level)
    closes = pulses(time, table["pass_valid"], level)
    results, used = [], 0
    for index, (start, middle) in enumerate(opens):
        stop = opens[index + 1][0] if index + 1 < len(opens) else float("inf")
        data = bit(table, "data", middle, level)
        data_wanted = bit(table, "expect", middle, level)
        inside = [close for close in closes if start < close[0] < stop]
        if inside:
            passed = bit(table, "pass", inside[0][1], level)
            pass_wanted = bit(table, "expect_pass", inside[0][1], level)
        else:
            passed, pass_wanted = None, None
        used += int(bool(inside))
        results.append((start, data, data_wanted, passed, pass_wanted))
    correct = sum(data == data_wanted and passed is not None and passed == pass_wanted
                  for _, data, data_wanted, passed, pass_wanted in results)

    # A pass pulse outside a read, or a second one in it, costs a right read.
    stray = len(closes) - used
    correct -= min(stray, correct)
    return correct / max(reads, len(results)), results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reads", type=int, required=True, help="margin reads the bench starts")
    parser.add_argument("--table", default="margin.txt")
    parser.add_argument("--figure", default="correct_fraction")
    args = parser.parse_args(argv)
    try:
        if args.reads < 1:
            raise MeasureError("--reads must be at least 1")
        table = read_table(run_folder() / args.table, COLUMNS)
        fraction, results = check_margin_reads(table, args.reads, supply_level() / 2)
    except MeasureError as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1
    for number, (when, data, data_wanted, passed, pass_wanted) in enumerate(results, 1):
        got = "no pass_valid" if passed is None else f"pass {int(passed)}, expected {int(pass_wanted)}"
        print(f"read {number} at {when * 1e9:.1f} ns: data {int(data)}, expected {int(data_wanted)}; {got}")
    print(f"reads_seen = {len(results)}")
    print(f"{args.figure} = {fraction:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
