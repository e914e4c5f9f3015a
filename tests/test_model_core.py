# ------------------------------------------------------------------------------
# test_model_core.py    real-number model of the analog path in Icarus
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

from meas import model_sweep

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "krimar_core_model.sv"
LEVELS = ROOT / "tests" / "cases" / "model_core" / "levels.sv"
TRIP = ROOT / "benches" / "model" / "trip_search.sv"


def simulate(tmp_path, sources, *plusargs):
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True)
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, check=True)
    return done.stdout


def reads(text):
    found = re.findall(r"ratio (\S+): v_fuse (\S+) v_sel (\S+) cmp_q (\S)", text)
    return [(float(ratio), float(fuse), float(sel), bit) for ratio, fuse, sel, bit in found]


def test_decisions_and_levels(tmp_path):
    text = simulate(tmp_path, [MODEL, LEVELS])
    assert "legs off: v_fuse 0.000000" in text
    rows = reads(text)
    assert [bit for *_, bit in rows] == ["0", "1", "1", "0", "1"]
    low, high, open_fuse, _, _ = rows
    # 0.9 R_ref lifted by the bleeder from S, 20 uA at 4 kOhm
    assert 0.0718 < low[1] < 0.0740
    assert high[1] > high[2]
    # the open fuse rests above the 136 mV knee and below 0.3 V
    assert 0.16 < open_fuse[1] < 0.25


def test_trip_ratios_follow_the_taps(tmp_path):
    text = simulate(tmp_path, [MODEL, TRIP])
    for tap, ratio in (("low", 0.75), ("norm", 1.0), ("high", 1.5)):
        found = float(re.search(rf"trip_ratio_{tap} = (\S+)", text)[1])
        assert found == pytest.approx(ratio, rel=5e-3)


def test_latch_offset_moves_the_trip_the_right_way(tmp_path):
    base = simulate(tmp_path, [MODEL, TRIP])
    moved = simulate(tmp_path, [MODEL, TRIP], "+latch_offset=0.05")
    before = float(re.search(r"trip_ratio_norm = (\S+)", base)[1])
    after = float(re.search(r"trip_ratio_norm = (\S+)", moved)[1])
    assert after < before - 0.02


def test_read_current_scales_the_trip(tmp_path):
    base = simulate(tmp_path, [MODEL, TRIP])
    lower = simulate(tmp_path, [MODEL, TRIP], "+iread=19e-6")
    before = float(re.search(r"trip_ratio_norm = (\S+)", base)[1])
    after = float(re.search(r"trip_ratio_norm = (\S+)", lower)[1])
    assert after / before == pytest.approx(20 / 19, rel=1e-4)


def test_margin_rows_and_expected_bits():
    rows = model_sweep.margin_rows("ratio 0.600: data 0 pass 1\nratio 1.200: data 1 pass 0\n")
    assert model_sweep.wrong_reads(rows) == []
    assert model_sweep.wrong_reads([(1.2, "0", "0"), (1.6, "1", "0")]) == [1.2, 1.6]
    assert model_sweep.expected_bits(1.005) is None
    with pytest.raises(model_sweep.MeasureError):
        model_sweep.margin_rows("ratio 0.600: data x pass\n")
    with pytest.raises(model_sweep.MeasureError):
        model_sweep.margin_rows("")
