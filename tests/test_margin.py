# ------------------------------------------------------------------------------
# test_margin.py    known-answer tests of the margin-read checks
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import logic_wave, write_table
from meas import margin, reads
from scripts import gen_benches
from meas.waves import MeasureError, read_table

TIME = np.linspace(0, 4e-6, 40001)
PERIOD = 50e-9
LEVEL = 0.6


def margin_waves(data_bits, pass_bits, data_wanted, pass_wanted, first=400e-9, length=12, pass_missing=()):
    """Six columns of a margin-read table, one read every `length` periods.

    data_valid is high from 3.5 to 4.5 periods into a read and pass_valid
    from 11.5 to 12.5, as the sequencer gives them. data and pass move just
    before their own valid pulse rises, so a check that samples pass on
    data_valid reads the pass bit of the read before. The expected bits move
    0.75 period into the next read.
    """
    valid, passes = [], []
    for index in range(len(data_bits)):
        start = first + index * length * PERIOD
        valid += [start + 3.5 * PERIOD, start + 4.5 * PERIOD]
        if index not in pass_missing:
            passes += [start + 11.5 * PERIOD, start + 12.5 * PERIOD]

    def steps(bits, offset):
        edges, level = [], 0
        for index, bit in enumerate(bits):
            if bit != level:
                edges.append(first + index * length * PERIOD + offset * PERIOD)
                level = bit
        return logic_wave(TIME, edges)

    return [logic_wave(TIME, valid), steps(data_bits, 3.45), steps(data_wanted, 0.75),
            logic_wave(TIME, passes), steps(pass_bits, length - 0.55), steps(pass_wanted, 0.75)]


def table_of(columns):
    return dict(zip(margin.COLUMNS, columns), time=TIME)


DATA = [0, 0, 1, 1, 0]
PASS = [1, 0, 0, 1, 1]


# Margin reads

def test_all_reads_right(run_dir, capsys):
    write_table(run_dir / "margin.txt", TIME, *margin_waves(DATA, PASS, DATA, PASS))
    assert margin.main(["--reads", "5"]) == 0
    out = capsys.readouterr().out
    assert "correct_fraction = 1\n" in out
    assert "reads_seen = 5" in out


def test_known_answer_with_one_wrong_data_and_one_wrong_pass(run_dir):
    got_data = [0, 1, 1, 1, 0]
    got_pass = [1, 0, 0, 0, 1]
    fraction, results = margin.check_margin_reads(table_of(margin_waves(got_data, got_pass, DATA, PASS)), 5, LEVEL)
    assert fraction == pytest.approx(3 / 5)
    assert [int(data) for _, data, _, _, _ in results] == got_data
    assert [int(passed) for _, _, _, passed, _ in results] == got_pass


def test_swapped_pass_bit_fails(run_dir):
    swapped = [1 - bit for bit in PASS]
    fraction, _ = margin.check_margin_reads(table_of(margin_waves(DATA, swapped, DATA, PASS)), 5, LEVEL)
    assert fraction == 0


def test_pass_read_from_its_own_pulse(run_dir):
    # The pass bit of each read is sampled on pass_valid; a check that took it
    # at data_valid would see the pass bit of the read before.
    pass_bits = [0, 1, 0, 1, 0]
    fraction, _ = margin.check_margin_reads(table_of(margin_waves(DATA, pass_bits, DATA, pass_bits)), 5, LEVEL)
    assert fraction == 1


def test_missing_pass_pulse_and_missing_read_lower_the_share(run_dir):
    waves = margin_waves(DATA, PASS, DATA, PASS, pass_missing=(2,))
    fraction, results = margin.check_margin_reads(table_of(waves), 5, LEVEL)
    assert fraction == pytest.approx(4 / 5)
    assert results[2][3] is None
    fraction, _ = margin.check_margin_reads(table_of(margin_waves(DATA, PASS, DATA, PASS)), 6, LEVEL)
    assert fraction == pytest.approx(5 / 6)


def test_single_reads_without_pass_count_wrong(run_dir):
    # Single reads give data_valid but no pass_valid, so they are not margin reads.
    waves = margin_waves(DATA, PASS, DATA, PASS, length=4, pass_missing=range(5))
    fraction, _ = margin.check_margin_reads(table_of(waves), 5, LEVEL)
    assert fraction == 0


def test_missing_and_garbled_margin_tables_fail(run_dir):
    assert margin.main(["--reads", "5"]) == 1
    columns = margin_waves(DATA, PASS, DATA, PASS)
    write_table(run_dir / "margin.txt", TIME, *columns[:3])
    assert margin.main(["--reads", "5"]) == 1
    (run_dir / "margin.txt").write_text("0 0 0 0 0 0 0 0 0 0 0 0\n1e-9 0 1e-9 0 1e-9 nan? 1e-9 0 1e-9 0 1e-9 0\n")
    assert margin.main(["--reads", "5"]) == 1
    with pytest.raises(MeasureError):
        read_table(run_dir / "margin.txt", margin.COLUMNS)


def test_margin_without_supply_fails(run_dir, monkeypatch):
    write_table(run_dir / "margin.txt", TIME, *margin_waves(DATA, PASS, DATA, PASS))
    monkeypatch.delenv("SIGNOFF_VDD")
    assert margin.main(["--reads", "5"]) == 1


# Pass bit of the latency bench, checked by the reads script

def pass_columns(pass_bits, pass_wanted):
    columns = margin_waves([1] * len(pass_bits), pass_bits, [1] * len(pass_bits), pass_wanted)
    return columns[3:]


def test_latency_pass_bit_right_and_swapped(run_dir, capsys):
    options = ["--reads", "1", "--table", "pass.txt", "--valid", "pass_valid", "--bit", "pass",
               "--expect", "expect_pass", "--figure", "pass_correct"]
    write_table(run_dir / "pass.txt", TIME, *pass_columns([1], [1]))
    assert reads.main(options) == 0
    assert "pass_correct = 1\n" in capsys.readouterr().out
    write_table(run_dir / "pass.txt", TIME, *pass_columns([0], [1]))
    assert reads.main(options) == 0
    assert "pass_correct = 0\n" in capsys.readouterr().out
    (run_dir / "pass.txt").unlink()
    assert reads.main(options) == 1


# Margin schedule of the deck generator

@pytest.mark.parametrize("fuse, passed", [
    ("intact", 1), ("open", 1), ("low_09", 1), ("low_11", 0), ("norm_09", 0), ("norm_11", 0),
    ("high_09", 0), ("high_11", 1)])
def test_expected_pass(fuse, passed):
    assert gen_benches.expected_pass(fuse) == passed


def test_margin_fuse_changes_miss_both_valid_pulses():
    slot = gen_benches.margin_schedule()[0]
    start = gen_benches.FIRST_SLOT
    steps = gen_benches.fuse_steps(slot, start)
    step = gen_benches.STEP_PERIODS
    assert len(steps) == 8
    # read_en 10 ns into the slot is first sampled one period into it, so
    # margin reads start three periods into the slot and every three steps
    # (15 periods) after it.
    first = start + 3 * PERIOD
    assert steps[1][0] == pytest.approx(first + (3 * step + 0.75) * PERIOD)
    for index in range(len(steps) - 1):
        read = first + 3 * step * PERIOD * index
        change = steps[index + 1][0]
        assert not read + (step - 0.5) * PERIOD <= change <= read + (step + 0.5) * PERIOD
        assert not read + (3 * step - 0.5) * PERIOD <= change <= read + (3 * step + 0.5) * PERIOD
    # read_en is still high when the seventh read ends and low when the last one does
    fall = start + slot.phase + slot.enable * PERIOD
    assert first + 3 * step * PERIOD * 7 - 2 * PERIOD < fall < first + 3 * step * PERIOD * 8 - 2 * PERIOD


def test_margin_deck_carries_both_expected_bits():
    text = gen_benches.deck("margin.sp    test", gen_benches.margin_schedule(), [("margin.txt", "v(pass)")])
    assert "vexpect_pass expect_pass 0 pwl(" in text
    single = gen_benches.deck("read.sp    test", gen_benches.read_schedule(), [("reads.txt", "v(data)")])
    assert "expect_pass" not in single


def test_stray_pass_pulse_costs_a_read(run_dir):
    waves = margin_waves(DATA, PASS, DATA, PASS)
    # a second pass_valid pulse inside the third read
    extra = 400e-9 + 2 * 12 * PERIOD + 7 * PERIOD
    waves[3] = waves[3] + logic_wave(TIME, [extra, extra + PERIOD])
    fraction, _ = margin.check_margin_reads(table_of(waves), 5, LEVEL)
    assert fraction == pytest.approx(4 / 5)
