# ------------------------------------------------------------------------------
# flow.py    routing violations and slack of the routed sequencer
# ------------------------------------------------------------------------------
"""Route violations and worst slack at each corner of the sequencer's flow run."""

import argparse
import math
import re
import sys
from pathlib import Path

from .waves import MeasureError

CORNERS = ("slow", "fast")

ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
SLACK = re.compile(r"worst slack (max|min) (\S+)")


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such report")
    return path.read_text(errors="replace")


def route_violations(path):
    """The router's last violation count before its last completion line.

    The router logs a count after every iteration, so a log that stops
    before 'Complete detail routing' holds no final count and fails.
    """
    text = read_text(path)
    done = [match.start() for match in ROUTE_DONE.finditer(text)]
    if not done:
        raise MeasureError(f"{path}: detailed routing did not complete")
    counts = [match for match in ROUTE_COUNT.finditer(text) if match.start() < done[-1]]
    if not counts:
        raise MeasureError(f"{path}: no violation count before the end of routing")
    return int(counts[-1].group(1))


def sections(path, text):
    """The report's header lines and its '== title' sections, as lists of lines."""
    parts = {"header": []}
    current = parts["header"]
    for line in text.splitlines():
        if line.startswith("== "):
            title = line[3:].strip()
            if title in parts:
                raise MeasureError(f"{path}: section '{title}' appears twice")
            current = parts[title] = []
        else:
            current.append(line)
    for title in ("worst slack", "check_setup", "end"):
        if title not in parts:
            raise MeasureError(f"{path}: no '{title}' section")
    return parts


def corner_slack(path, corner):
    """Worst setup and hold slack in ns from the timing report of one corner.

    The report names its corner in its first line, its constraints must have
    passed check_setup without a message, and it must run to its end marker.
    """
    parts = sections(path, read_text(path))
    header = [line.split() for line in parts["header"] if line.strip()]
    if not header or header[0] != ["corner", corner]:
        raise MeasureError(f"{path}: not the report of the {corner} corner")
    messages = [line.strip() for line in parts["check_setup"] if line.strip()]
    if messages:
        raise MeasureError(f"{path}: check_setup reports '{messages[0]}'")

    found = {}
    for line in parts["worst slack"]:
        if not line.strip():
            continue
        match = SLACK.fullmatch(line.strip())
        if not match:
            raise MeasureError(f"{path}: unparsed line '{line.strip()}'")
        side, word = match.groups()
        if side in found:
            raise MeasureError(f"{path}: worst slack {side} given twice")
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{path}: worst slack {side} is '{word}'") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: worst slack {side} is '{word}', no path is timed")
        found[side] = value
    for side in ("max", "min"):
        if side not in found:
            raise MeasureError(f"{path}: no worst slack {side}")
    return found["max"], found["min"]


def figures(route_log, reports):
    """Figure names and values; reports maps each corner to its report."""
    values = {"route_violations": route_violations(route_log)}
    for corner in CORNERS:
        setup, hold = corner_slack(reports[corner], corner)
        values[f"setup_slack_{corner}_ns"] = setup
        values[f"hold_slack_{corner}_ns"] = hold
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True, help="log of the detailed routing step")
    for corner in CORNERS:
        parser.add_argument(f"--{corner}", required=True, help=f"timing report at the {corner} corner")
    args = parser.parse_args(argv)
    try:
        values = figures(args.route_log, {corner: getattr(args, corner) for corner in CORNERS})
    except MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}" if name == "route_violations" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
