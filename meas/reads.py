# ------------------------------------------------------------------------------
# reads.py    read results against the expected bits
# ------------------------------------------------------------------------------
"""Share of reads whose output bit matches the bench's expected bit.

The bench writes the valid strobe, the output bit and an expected-bit
waveform. Each valid pulse is one read; the bit and the expected bit are
sampled in the middle of the pulse. A read that never came, or an extra
one, counts against the share.
"""

import argparse
import sys

from .waves import MeasureError, pulses, read_table, run_folder, supply_level, value_at


def check_reads(table, reads, level, valid="data_valid", bit="data", expect="expect"):
    time = table["time"]
    results = []
    for rise, middle in pulses(time, table[valid], level):
        got = value_at(time, table[bit], middle) > level
        wanted = value_at(time, table[expect], middle) > level
        results.append((rise, got, wanted))
    correct = sum(got == wanted for _, got, wanted in results)
    return correct / max(reads, len(results)), results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reads", type=int, required=True, help="reads the bench starts")
    parser.add_argument("--table", default="reads.txt")
    parser.add_argument("--valid", default="data_valid")
    parser.add_argument("--bit", default="data")
    parser.add_argument("--expect", default="expect")
    parser.add_argument("--figure", default="correct_fraction")
    args = parser.parse_args(argv)
    try:
        if args.reads < 1:
            raise MeasureError("--reads must be at least 1")
        table = read_table(run_folder() / args.table, [args.valid, args.bit, args.expect])
        fraction, results = check_reads(table, args.reads, supply_level() / 2, args.valid, args.bit, args.expect)
    except MeasureError as error:
        print(f"reads: {error}", file=sys.stderr)
        return 1
    for number, (when, got, wanted) in enumerate(results, 1):
        print(f"read {number} at {when * 1e9:.1f} ns: {int(got)}, expected {int(wanted)}")
    print(f"reads_seen = {len(results)}")
    print(f"{args.figure} = {fraction:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
