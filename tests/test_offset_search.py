# ------------------------------------------------------------------------------
# test_offset_search.py    the bisection of the offset bench on a stand-in path
# ------------------------------------------------------------------------------

# The control section of benches/offset.sp runs unchanged on a small circuit
# with a known answer: the tap node makes R_ref exactly 4 kOhm, and cmp_q is
# high when the fuse voltage lies above that of a chosen trip resistance.
# The test reads the figure, the number of reads and the error line.

import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "offset.sp"
I_READ = 20e-6
R_REF = 4000.0

STAND_IN = """offset search on a stand-in path
.temp 27
.subckt stand_in fuse
* V_S = (4 I_ref R_ref + V_F) / 5, so the bench's estimate gives R_ref
bsel sel 0 v = ({i} * {r} * 4 + v(fuse)) / 5
rsel sel 0 1meg
.ends stand_in
vdd vdd 0 1.2
iread 0 nread {i}
vm_read nread fuse 0
rfuse fuse 0 4k
iref 0 nref {i}
vm_ref nref nref_r 0
rref nref_r 0 {r}
xcore fuse stand_in
bcmp cmp_q 0 v = v(fuse) > {trip_v} ? 1.2 : 0
rcmp cmp_q 0 1meg
"""


def control_section():
    text = DECK.read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    assert match, "benches/offset.sp has no control section"
    return match.group(0)


def run_search(tmp_path, trip_mv):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    trip_v = I_READ * R_REF + trip_mv * 1e-3
    deck = tmp_path / "search.sp"
    deck.write_text(STAND_IN.format(i=I_READ, r=R_REF, trip_v=trip_v) + control_section() + ".end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    log = done.stdout + done.stderr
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
