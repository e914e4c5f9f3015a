# ------------------------------------------------------------------------------
# model_sweep.py    temperature and fuse-ratio sweeps on the model
# ------------------------------------------------------------------------------
"""Trip ratio of each tap over temperature, and margin-read bits over fuse
ratios, on the real-number model with its nominal parameters."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from .model_bench import NUMBER, TAPS, MeasureError, need, read_values

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "krimar_core_model.sv"
DECKS = ROOT / "benches" / "model"
MARGIN_LINE = re.compile(rf"^ratio ({NUMBER}): data ([01x]) pass ([01x])$")
GUARD = 0.01


def compile_bench(folder, name, sources):
    binary = folder / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True)
    return binary


def simulate(binary, *plusargs):
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or "Error" in done.stdout:
        raise MeasureError(f"{binary.name}: {(done.stdout + done.stderr).strip()[-300:]}")
    return done.stdout


def margin_rows(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("ratio "):
            match = MARGIN_LINE.match(line)
            if not match:
                raise MeasureError(f"unreadable line: {line}")
            rows.append((float(match[1]), match[2], match[3]))
    if not rows:
        raise MeasureError("no margin reads")
    return rows


def expected_bits(ratio):
    """Data and pass bits of an ideal margin read, or None within the guard band of a tap."""
    if any(abs(ratio / tap - 1) < GUARD for tap in TAPS.values()):
        return None
    return str(int(ratio > TAPS["norm"])), str(int(ratio < TAPS["low"] or ratio > TAPS["high"]))


def wrong_reads(rows):
    wrong = []
    for ratio, data, passed in rows:
        wanted = expected_bits(ratio)
        if wanted is not None and (data, passed) != wanted:
            wrong.append(ratio)
    return wrong


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--temp-step", type=float, default=5.0)
    parser.add_argument("--ratio-step", type=float, default=0.01)
    args = parser.parse_args(argv)
    args.folder.mkdir(parents=True, exist_ok=True)
    try:
        # Trip ratio over temperature
        trip = compile_bench(args.folder, "trip_search", [MODEL, DECKS / "trip_search.sv"])
        lines = ["temp_c  r_ref_ohm  " + "  ".join(f"trip_{tap:<5}" for tap in TAPS)]
        temp = -40.0
        while temp <= 125.0 + 1e-9:
            values = read_values(simulate(trip, f"+temp={temp:g}"))
            trips = [need(values, f"trip_ratio_{tap}", f"{temp:g} C") for tap in TAPS]
            lines.append(f"{temp:6.1f}  {need(values, 'r_ref_ohm', 'model'):9.1f}  "
                         + "  ".join(f"{value:10.5f}" for value in trips))
            temp += args.temp_step
        (args.folder / "trip_temp.txt").write_text("\n".join(lines) + "\n")
        print("\n".join(lines))

        # Margin reads over fuse ratio
        margin = compile_bench(args.folder, "margin_sweep",
                               [ROOT / "rtl" / "krimar_seq.sv", MODEL, DECKS / "margin_sweep.sv"])
        rows = margin_rows(simulate(margin, f"+step={args.ratio_step:g}"))
        table = ["ratio  data  pass"] + [f"{ratio:5.3f}  {data:>4}  {passed:>4}" for ratio, data, passed in rows]
        (args.folder / "margin_ratio.txt").write_text("\n".join(table) + "\n")
        wrong = wrong_reads(rows)
    except (MeasureError, subprocess.SubprocessError, OSError) as error:
        print(f"model sweep: {error}", file=sys.stderr)
        return 1
    print(f"margin_reads = {len(rows)}")
    print(f"margin_wrong = {len(wrong)}")
    for ratio in wrong:
        print(f"wrong bits at ratio {ratio:.3f}")
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
