# ------------------------------------------------------------------------------
# test_model_bench.py    parsing and searches of the model bench
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from meas import model_bench as bench
from meas.model_bench import MeasureError

CASES = Path(__file__).parent / "cases" / "model_trip"
HALF = 0.6


# ------------------------------------------------------------------------------
# Transistor trip search
# ------------------------------------------------------------------------------

def test_trip_from_a_recorded_search():
    ratio, width = bench.trip_ratio((CASES / "norm_tt.log").read_text(), HALF, "norm")
    assert ratio == pytest.approx(0.5 * (1.0 + 1.00250317))
    assert width == pytest.approx(0.00250317)


def test_trip_is_between_the_last_zero_and_the_first_one_in_any_order():
    points = [(1.02, 1.2), (0.98, 0.0), (1.01, 1.2), (0.99, 0.0)]
    assert bench.bracket(points, HALF, "t")[0] == pytest.approx(1.0)
    assert bench.bracket(points[::-1], HALF, "t")[0] == pytest.approx(1.0)


def test_swapped_polarity_is_not_a_trip():
    with pytest.raises(MeasureError, match="monotonic"):
        bench.bracket([(0.99, 1.2), (1.01, 0.0)], HALF, "t")


def test_search_ending_on_its_limit_fails():
    with pytest.raises(MeasureError, match="beyond the search range"):
        bench.trip_ratio((CASES / "high_one_sided.log").read_text(), HALF, "high")


def test_garbled_search_log_fails():
    text = (CASES / "low_garbled.log").read_text()
    with pytest.raises(MeasureError, match="Error"):
        bench.check_log(text, "trip_low")
    with pytest.raises(MeasureError, match="unreadable"):
        bench.trip_ratio(text, HALF, "low")


def test_search_missing_a_read_fails():
    text = (CASES / "norm_tt.log").read_text().replace("read at ratio 1: 1.05664E-07\n", "")
    with pytest.raises(MeasureError, match="count"):
        bench.trip_ratio(text, HALF, "norm")


def test_empty_log_fails():
    with pytest.raises(MeasureError, match="no decisions"):
        bench.bracket([], HALF, "low")
    with pytest.raises(MeasureError):
        bench.trip_ratio("", HALF, "low")


# ------------------------------------------------------------------------------
# Block parameters
# ------------------------------------------------------------------------------

def outputs(gain, memory, offset, step):
    drive = [0, 0, step, step, 0]
    outs, last = [], 0.0
    for difference in drive:
        last = gain * (difference + offset) + memory * last
        outs.append(last)
    return outs


def test_preamp_parameters_come_back():
    gain, memory, offset = bench.preamp_parameters(outputs(11.5, 0.17, 2e-4, 3e-3), 3e-3)
    assert gain == pytest.approx(11.5)
    assert memory == pytest.approx(0.17)
    assert offset == pytest.approx(2e-4)


def test_preamp_with_inverted_output_fails():
    with pytest.raises(MeasureError, match="not positive"):
        bench.preamp_parameters(outputs(-11.5, 0.17, 0.0, 3e-3), 3e-3)


def test_preamp_with_missing_cycles_fails():
    with pytest.raises(MeasureError):
        bench.preamp_parameters([0.0, 0.01, 0.04], 3e-3)


def test_latch_offset_sign():
    # The latch turns to 1 from +2 mV, so the model's offset favours 0.
    points = "\n".join(f"strobe at {level}: {1.2 if level > 2e-3 else 0.0}"
                       for level in (0.0, 5e-3, 2.5e-3, 1.25e-3, 1.875e-3, 2.1875e-3))
    assert bench.latch_offset(points, HALF) == pytest.approx(-0.5 * (1.875e-3 + 2.1875e-3))


def test_clamp_slope_from_the_open_fuse_level():
    thermal = bench.BOLTZMANN_OVER_Q * 300.15
    knee, r_bleed, iread = 0.136, 16000.0, 20e-6
    fuse = knee + 1.4 * thermal * 2.0
    sel = fuse - r_bleed * iread * math.exp(-2.0)
    assert bench.clamp_slope(knee, fuse, sel, r_bleed, iread, 27.0) == pytest.approx(1.4, rel=1e-6)


def test_open_fuse_below_the_knee_fails():
    with pytest.raises(MeasureError):
        bench.clamp_slope(0.136, 0.120, 0.100, 16000.0, 20e-6, 27.0)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_error_is_the_worst_tap_in_percent_of_its_ratio():
    model = {"low": 0.75, "norm": 1.0, "high": 1.5}
    transistor = {"low": 0.7575, "norm": 0.995, "high": 1.5}
    errors, worst = bench.error_pct(model, transistor)
    assert errors["low"] == pytest.approx(1.0)
    assert errors["norm"] == pytest.approx(0.5)
    assert worst == pytest.approx(1.0)
    assert bench.error_pct(transistor, model)[1] == pytest.approx(1.0)


def test_missing_tap_fails():
    with pytest.raises(MeasureError, match="high"):
        bench.error_pct({"low": 0.75, "norm": 1.0}, {"low": 0.75, "norm": 1.0, "high": 1.5})


def test_values_skip_words_and_keep_numbers():
    values = bench.read_values("gain = 11.5\nread at ratio 1: 1.2\nout_1 = -2.5e-3\nbad = nan\n")
    assert values == {"gain": 11.5, "out_1": -2.5e-3}
    with pytest.raises(MeasureError, match="bad"):
        bench.need(values, "bad", "t")


def test_unfilled_template_fails(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text(".include @HEADER@\n.include @NETLIST@\n")
    with pytest.raises(MeasureError, match="NETLIST"):
        bench.fill(template, {"HEADER": "h.spice"})
