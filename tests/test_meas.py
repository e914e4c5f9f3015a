# ------------------------------------------------------------------------------
# test_meas.py    known-answer tests of the measurement scripts
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import logic_wave, write_table
from meas import latency, reads, supply
from meas.waves import MeasureError, crossings, read_table

TIME = np.linspace(0, 2e-6, 20001)


# Edges

def test_crossing_interpolates_and_keeps_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, values, 0.25, +1) == pytest.approx([0.25, 2.25])
    assert crossings(time, values, 0.25, -1) == pytest.approx([1.75])


def test_garbled_and_missing_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt", ["a"])
    (tmp_path / "bad.txt").write_text("0 1\n1e-9 x\n")
    with pytest.raises(MeasureError):
        read_table(tmp_path / "bad.txt", ["a"])
    (tmp_path / "ragged.txt").write_text("0 1 0 1\n1e-9 1\n")
    with pytest.raises(MeasureError):
        read_table(tmp_path / "ragged.txt", ["a", "b"])


# Reads

def read_waves(bits, wanted, valid_at):
    valid = logic_wave(TIME, [edge for when in valid_at for edge in (when, when + 50e-9)])
    # The bit moves 10 ns before each valid pulse and flips again 5 ns after
    # it ends, so a check that samples off the pulse reads the wrong level.
    data_edges, expect_edges, level, target = [], [], 0, 0
    for when, bit, want in zip(valid_at, bits, wanted):
        if bit != level:
            data_edges.append(when - 10e-9)
            level = bit
        data_edges.append(when + 55e-9)
        level = 1 - level
        if want != target:
            expect_edges.append(when - 20e-9)
            target = want
    return valid, logic_wave(TIME, data_edges), logic_wave(TIME, expect_edges)


def test_reads_count_correct_and_wrong(run_dir):
    valid_at = [200e-9, 600e-9, 1000e-9, 1400e-9]
    write_table(run_dir / "reads.txt", TIME, *read_waves([0, 1, 1, 0], [0, 1, 0, 0], valid_at))
    assert reads.main(["--reads", "4"]) == 0
    table = read_table(run_dir / "reads.txt", ["data_valid", "data", "expect"])
    fraction, results = reads.check_reads(table, 4, 0.6)
    assert fraction == pytest.approx(0.75)
    assert [got for _, got, _ in results] == [False, True, True, False]


def test_missing_read_lowers_the_share(run_dir):
    valid_at = [200e-9, 600e-9]
    table = dict(zip(["data_valid", "data", "expect"], read_waves([1, 0], [1, 0], valid_at)), time=TIME)
    fraction, _ = reads.check_reads(table, 3, 0.6)
    assert fraction == pytest.approx(2 / 3)


def test_reads_fail_without_table(run_dir):
    assert reads.main(["--reads", "2"]) == 1


# Latency

@pytest.mark.parametrize("first, second", [(300e-9, 350e-9), (350e-9, 300e-9)])
def test_latency_takes_the_worst_read(run_dir, capsys, first, second):
    enable = logic_wave(TIME, [100e-9, 150e-9, 900e-9, 950e-9])
    # The first read_en rises during a data_valid pulse that falls 30 ns later,
    # so matching a falling edge of either signal gives other delays.
    valid = logic_wave(TIME, [80e-9, 130e-9,
                              100e-9 + first, 150e-9 + first,
                              900e-9 + second, 950e-9 + second])
    write_table(run_dir / "latency.txt", TIME, enable, valid)
    delays = latency.latencies(read_table(run_dir / "latency.txt", ["read_en", "data_valid"]), 0.6)
    assert delays == pytest.approx([first, second], abs=0.2e-9)
    assert latency.main(["--reads", "2"]) == 0
    assert "read_ns = 350" in capsys.readouterr().out
    assert latency.main(["--reads", "3"]) == 1


def test_latency_without_data_valid_fails(run_dir):
    write_table(run_dir / "latency.txt", TIME, logic_wave(TIME, [100e-9]), np.zeros_like(TIME))
    assert latency.main(["--reads", "1"]) == 1


# Supply

def test_supply_average_of_a_pulse_train(run_dir, capsys):
    time = np.sort(np.concatenate([TIME, np.linspace(0, 2e-6, 777)]))
    current = np.where((time % 100e-9) < 25e-9, 200e-6, 40e-6)
    write_table(run_dir / "supply.txt", time, current)
    table = read_table(run_dir / "supply.txt", ["idd"])
    assert supply.average_current(table, 0.5e-6, 1.5e-6) == pytest.approx(80e-6, rel=0.01)
    assert supply.main(["--start", "0.5e-6", "--stop", "1.5e-6"]) == 0
    assert "idd_ua = 80" in capsys.readouterr().out


def test_supply_window_outside_run_fails(run_dir):
    write_table(run_dir / "supply.txt", TIME, np.full_like(TIME, 1e-5))
    assert supply.main(["--start", "1e-6", "--stop", "3e-6"]) == 1
