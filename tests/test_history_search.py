# ------------------------------------------------------------------------------
# test_history_search.py    paired bisection of the read-history decks
# ------------------------------------------------------------------------------

# The control section of a read-history deck runs on a stand-in path: the
# reference ladder node makes R_ref exactly 4 kOhm, and cmp_q is high when
# the fuse voltage lies above a trip that depends on the kind of the read
# before, given by a waveform typed from the same schedule.

import re
import shutil
import subprocess

import pytest

from scripts import gen_history

STAND_IN = """history search on a stand-in path
.temp 27
vbench vbench 0 1.2
irep 0 rep_sel 20u
rrep rep_sel 0 4k
iread 0 fuse 20u
rleak fuse 0 1e9
.model fuse_switch sw vt=0.6 vh=0.1 ron=1m roff=1e12
{fuses}
vafter after 0 {after}
bcmp cmp_q 0 v = v(fuse) > {base} + (v(after) > 0.6 ? {intact} : {open}) * 1e-3 ? 1.2 : 0
rcmp cmp_q 0 1meg
"""


def after_intact(history):
    points = [(0, 0)]
    for pair in range(history.pairs):
        points.append((history.condition_start(pair) + gen_history.FUSE_DELAY, int(history.after_intact(pair))))
    return gen_history.pwl(points, "1.2")


def run_search(tmp_path, history, trip_open, trip_intact):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    intact, test = gen_history.fuse_controls(history)
    fuses = "\n".join(gen_history.fuse_lines(intact, test)).replace("{vdd}", "1.2")
    base = 20e-6 * 4000 * gen_history.TAP_RATIOS[history.tap]
    netlist = STAND_IN.format(fuses=fuses, after=after_intact(history), base=base, intact=trip_intact, open=trip_open)
    deck = tmp_path / "search.sp"
    deck.write_text(netlist + gen_history.control(history, "v(cmp_q)") + ".end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+_mv) = (\S+)", log, re.M)}
    return figures, len(re.findall(r"^pair \d+", log, re.M)), "Error: a trip point lies outside" in log


ALTERNATE = gen_history.History(reads=7, span_mv=3.2, path=False)
WINDOW = gen_history.History(reads=6, span_mv=1.6, path=False, start=200e-9, window_mv=0.4)


@pytest.mark.parametrize("trip_open, trip_intact", [(1.32, -0.41), (-0.41, 1.32), (2.93, 2.93), (-3.1, 0.07)])
def test_alternating_pair_found_within_half_a_step(tmp_path, trip_open, trip_intact):
    figures, pairs, error = run_search(tmp_path, ALTERNATE, trip_open, trip_intact)
    assert not error
    assert pairs == 14
    assert abs(figures["trip_open_mv"] - trip_open) <= 0.025 + 1e-9
    assert abs(figures["trip_intact_mv"] - trip_intact) <= 0.025 + 1e-9
    assert abs(figures["history_mv"] - (trip_open - trip_intact)) <= 0.05 + 1e-9


@pytest.mark.parametrize("trip_open, trip_intact", [(0.47, 0.12), (0.2, 0.47), (-1.21, -0.93), (1.44, 1.41)])
def test_windowed_pair_found_within_half_a_step(tmp_path, trip_open, trip_intact):
    figures, pairs, error = run_search(tmp_path, WINDOW, trip_open, trip_intact)
    assert not error
    assert pairs == 10
    assert abs(figures["trip_open_mv"] - trip_open) <= 0.025 + 1e-9
    assert abs(figures["trip_intact_mv"] - trip_intact) <= 0.025 + 1e-9
    assert abs(figures["history_mv"] - (trip_open - trip_intact)) <= 0.05 + 1e-9


def test_margin_step_search(tmp_path):
    history = gen_history.History(tap="low", reads=6, span_mv=1.6)
    figures, pairs, error = run_search(tmp_path, history, 0.61, -1.04)
    assert not error and pairs == 12
    assert abs(figures["history_mv"] - 1.65) <= 0.05 + 1e-9


@pytest.mark.parametrize("history, trip_open, trip_intact", [
    (ALTERNATE, 3.3, 0.0), (ALTERNATE, 0.0, -5.0), (WINDOW, 0.6, 0.1), (WINDOW, -0.4, 0.1), (WINDOW, 0.0, 1.7)])
def test_trip_beyond_the_search_is_an_error(tmp_path, history, trip_open, trip_intact):
    figures, pairs, error = run_search(tmp_path, history, trip_open, trip_intact)
    assert error
    assert "history_mv" not in figures


@pytest.mark.parametrize("changes", [{"reads": 6}, {"span_mv": 3.0}, {"tap": "nokit"}, {"window_mv": 0.3}])
def test_bad_schedule_is_refused(changes):
    with pytest.raises(ValueError):
        gen_history.check(gen_history.History(**changes))


def test_pairs_follow_the_order():
    assert [ALTERNATE.after_intact(pair) for pair in range(4)] == [False, True, False, True]
    assert [WINDOW.after_intact(pair) for pair in range(WINDOW.pairs)] == [True] * 6 + [False] * 4


def test_core_schedule_follows_the_sequencer():
    history = gen_history.History(reads=6, span_mv=1.6, path=False, delay=0.3e-9, start=200e-9, window_mv=0.4)
    schedule = gen_history.core_schedule(history)

    def flat(points):
        return [value for point in points for value in point]

    # The first read starts at 200 ns: amp_rst_n low for the two SETTLE
    # periods, cds_en high from mid-SENSE to mid-CAPTURE, legs on 140 ns ahead.
    assert flat(schedule["rst"][1:4]) == pytest.approx([200.3e-9, 0, 300.3e-9, 1, 450.3e-9, 0])
    assert flat(schedule["cds"][1:3]) == pytest.approx([375.3e-9, 1, 425.3e-9, 0])
    assert flat(schedule["leg"]) == pytest.approx([0, 0, 60e-9, 1])
    assert {level for _, level in schedule["low"] + schedule["high"]} == {0}


def test_decision_falls_between_strobe_and_next_fuse():
    history = gen_history.History(tap="high", reads=6, span_mv=1.6)
    strobe = history.test_start(0) + (2 * gen_history.STEP + gen_history.STROBE) * gen_history.PERIOD
    assert strobe < history.decide_time(0) < history.change_time(0)
    assert history.change_time(0) == pytest.approx(history.condition_start(1) + 47.5e-9)
