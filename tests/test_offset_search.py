# ------------------------------------------------------------------------------
# test_offset_search.py    the bisection of the offset bench on a stand-in path
# ------------------------------------------------------------------------------

# The control section of benches/offset.sp runs unchanged on a small circuit
# with a known answer: a resistive ladder of exactly 4.1 kOhm (R_ref off its
# nominal 4 kOhm, as at a corner) with a bleeder and
# a tap switch, and a comparator whose cmp_q is high when the fuse voltage
# lies above that of a chosen trip resistance. The tap switch carries the
# bleeder current, so an estimate of R_ref from the tap node would miss by
# its drop. The test reads the figure, R_ref, the number of reads and the
# error line.

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "offset.sp"
I_READ = 20e-6
R_REF = 4100.0
R_BLEED = 4 * R_REF
R_SWITCH = 900.0

STAND_IN = """offset search on a stand-in path
.temp 27
.subckt ladder top sel
rtop   top ladder4 1m
rref   ladder4 0 {r}
rswitch sel ladder4 {switch}
.ends ladder
.subckt stand_in fuse top
rbleed fuse sel {bleed}
xladder top sel ladder
.ends stand_in
vdd vdd 0 1.2
iread 0 nread {i}
vm_read nread fuse 0
rfuse fuse 0 4k
iref 0 nref {i}
vm_ref nref top 0
xcore fuse top stand_in
bcmp cmp_q 0 v = v(fuse) > {trip_v} ? 1.2 : 0
rcmp cmp_q 0 1meg
"""


def control_section():
    text = DECK.read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    assert match, "benches/offset.sp has no control section"
    return match.group(0)


def fuse_voltage(r_fuse):
    """Fuse node voltage of the stand-in network: I_read into the fuse node,
    which feeds the fuse and the bleeder to the ladder node, and I_ref into
    the ladder node."""
    path = 1 / (R_BLEED + R_SWITCH)
    nodes = np.array([[1 / r_fuse + path, -path], [-path, 1 / R_REF + path]])
    return np.linalg.solve(nodes, [I_READ, I_READ])[0]


def run_search(tmp_path, trip_mv):
    """Search a stand-in whose trip resistance is R_ref + trip_mv / I_read."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    trip_v = fuse_voltage(R_REF + trip_mv * 1e-3 / I_READ)
    deck = tmp_path / "search.sp"
    deck.write_text(STAND_IN.format(i=I_READ, r=R_REF, bleed=R_BLEED, switch=R_SWITCH, trip_v=trip_v)
                    + control_section() + ".end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    log = done.stdout + done.stderr
    r_ref = re.search(r"r_ref_ohm = (\S+)", log)
    assert r_ref and abs(float(r_ref.group(1)) - R_REF) < 0.05, log[-2000:]
    reads = re.search(r"reads = (\d+)", log)
    offset = re.search(r"offset_mv = (\S+)", log)
    return (int(reads.group(1)) if reads else None,
            float(offset.group(1)) if offset else None,
            "Error: the trip point lies outside" in log)


@pytest.mark.parametrize("trip_mv, reads", [
    (0.55, 4), (-0.55, 4), (1.25, 4), (-1.25, 4),
    (2.1, 8), (-2.1, 8), (2.9, 8), (-2.9, 8), (4.3, 8), (-4.3, 8),
])
def test_trip_found_within_half_a_step(tmp_path, trip_mv, reads):
    count, offset, error = run_search(tmp_path, trip_mv)
    assert not error
    assert count == reads
    assert offset is not None and abs(offset - trip_mv) <= 0.1 + 1e-6


@pytest.mark.parametrize("trip_mv", [4.5, -4.5, 10.0])
def test_trip_beyond_the_range_is_an_error(tmp_path, trip_mv):
    count, offset, error = run_search(tmp_path, trip_mv)
    assert error
    assert offset is None
    assert count == 8
