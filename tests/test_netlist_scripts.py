# ------------------------------------------------------------------------------
# test_netlist_scripts.py    sequencer netlist writer and bench schedules
# ------------------------------------------------------------------------------

import json
import re
from pathlib import Path

import pytest

from scripts import gen_benches, seq_spice

KIT = """
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B
+ VDD VSS
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
"""


def module(cells, ports=None):
    return {"ports": ports or {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
            "cells": cells, "netnames": {"a": {"bits": [2]}, "y": {"bits": [3]}, "inner": {"bits": [4]}}}


# Sequencer netlist

def test_cell_pins_follow_the_kit_order():
    cells = {"g1": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": [2], "Y": [4]}},
             "g2": {"type": "sg13g2_inv_1", "connections": {"A": [4], "Y": [3]}}}
    text = seq_spice.write_subckt("top", module(cells), seq_spice.cell_ports(KIT))
    assert ".subckt top vdd vss a y" in text
    assert "xcell1 inner a a vdd vss sg13g2_nand2_1" in text
    assert "xcell2 y inner vdd vss sg13g2_inv_1" in text


def test_bus_ports_run_high_bit_first():
    ports = {"sel": {"direction": "input", "bits": [5, 6]}, "y": {"direction": "output", "bits": [3]}}
    cells = {"g": {"type": "sg13g2_inv_1", "connections": {"A": [6], "Y": [3]}}}
    text = seq_spice.write_subckt("top", module(cells, ports), seq_spice.cell_ports(KIT))
    assert ".subckt top vdd vss sel_1 sel_0 y" in text
    assert "xcell1 y sel_1 vdd vss" in text


def test_shared_output_net_gets_a_buffer():
    ports = {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]},
             "z": {"direction": "output", "bits": [3]}}
    cells = {"g": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [3]}}}
    text = seq_spice.write_subckt("top", module(cells, ports), seq_spice.cell_ports(KIT))
    assert "xbuf_z z y vdd vss sg13g2_buf_1" in text


@pytest.mark.parametrize("cells", [
    {"g": {"type": "sg13g2_inv_1", "connections": {"A": ["0"], "Y": [3]}}},
    {"g": {"type": "sg13g2_inv_1", "connections": {"Y": [3]}}},
    {"g": {"type": "nokit_inv", "connections": {"A": [2], "Y": [3]}}},
])
def test_bad_netlists_fail(cells):
    with pytest.raises(seq_spice.NetlistError):
        seq_spice.write_subckt("top", module(cells), seq_spice.cell_ports(KIT))


def test_garbled_json_fails(tmp_path):
    (tmp_path / "bad.json").write_text("{not json")
    (tmp_path / "kit.spice").write_text(KIT)
    assert seq_spice.main([str(tmp_path / "bad.json"), str(tmp_path / "kit.spice"), str(tmp_path / "out.spice")]) == 1
    (tmp_path / "good.json").write_text(json.dumps({"modules": {"krimar_seq": module({})}}))
    assert seq_spice.main([str(tmp_path / "good.json"), str(tmp_path / "kit.spice"), str(tmp_path / "out.spice")]) == 0


# Bench schedules

@pytest.mark.parametrize("fuse, tap_sel, bit", [
    ("norm_09", 0, 0), ("norm_11", 0, 1), ("norm_11", 3, 1), ("low_09", 1, 0), ("low_11", 1, 1),
    ("high_09", 2, 0), ("high_11", 2, 1), ("norm_11", 2, 0), ("intact", 2, 0), ("open", 1, 1)])
def test_expected_bits(fuse, tap_sel, bit):
    assert gen_benches.expected(fuse, tap_sel) == bit


def test_fuse_changes_miss_the_valid_pulses():
    slot = gen_benches.Slot(["norm_09", "norm_11", "open"], periods=24, enable=10.0)
    start = 400e-9
    steps = gen_benches.fuse_steps(slot, start)
    period = gen_benches.PERIOD
    step = gen_benches.STEP_PERIODS * period
    # read_en at 410 ns is first sampled at 450 ns, so reads start at 550, 800, 1050 ns
    # (five periods apart), and each data_valid pulse is high from 4.5 to 5.5
    # periods into its read.
    assert step == pytest.approx(250e-9)
    assert [when for when, _ in steps] == pytest.approx([395e-9, 837.5e-9, 1087.5e-9])
    for index in range(len(steps) - 1):
        valid = (550e-9 + step * index + step - 0.5 * period, 550e-9 + step * index + step + 0.5 * period)
        assert not valid[0] <= steps[index + 1][0] <= valid[1]


def test_deck_ends_just_after_the_last_valid_pulse():
    period = gen_benches.PERIOD
    # The last read pulse of the read deck rises 10 ns before its slot's edge,
    # so that edge samples it, SETTLE starts two periods later, and data_valid
    # falls 5.5 periods into the read.
    slots = gen_benches.read_schedule()
    starts, stop = gen_benches.schedule_times(slots)
    fall = starts[-1] + 2 * period + 5.5 * period
    assert stop == pytest.approx(fall + gen_benches.TAIL)
    # A margin read's pass_valid falls 15.5 periods into the read.
    slots = gen_benches.latency_schedule()
    starts, stop = gen_benches.schedule_times(slots)
    fall = starts[-1] + 3 * period + 15.5 * period
    assert stop == pytest.approx(fall + gen_benches.TAIL)


def test_supply_deck_covers_its_window():
    text = gen_benches.deck("supply.sp    test", gen_benches.supply_schedule(), [("supply.txt", "idd")],
                            stop=gen_benches.SUPPLY_WINDOW[1] + gen_benches.TAIL)
    start, stop = gen_benches.SUPPLY_WINDOW
    assert f"tran 0.1n {(stop + gen_benches.TAIL) * 1e9:.1f}n 0 1n" in text
    assert start > gen_benches.FIRST_SLOT + 2 * gen_benches.PERIOD


def test_supply_window_matches_the_configuration():
    config = (Path(__file__).resolve().parents[1] / "signoff" / "krimar.toml").read_text()
    match = re.search(r"meas\.supply --start (\S+) --stop (\S+)\"", config)
    assert match, "no supply post script in signoff/krimar.toml"
    assert (float(match[1]), float(match[2])) == pytest.approx(gen_benches.SUPPLY_WINDOW)


def test_pwl_steps_keep_time_order():
    text = gen_benches.pwl([(0, 0), (1e-6, 1), (1.5e-6, 1), (2e-6, 0)], "{vdd}")
    assert text == "pwl(0 0 1000.000n 0 1000.200n {vdd} 2000.000n {vdd} 2000.200n 0)"
    with pytest.raises(ValueError):
        gen_benches.pwl([(0, 0), (1e-6, 1), (1.0000001e-6, 0)], "{vdd}")
