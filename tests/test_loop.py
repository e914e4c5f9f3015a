# ------------------------------------------------------------------------------
# test_loop.py    known-answer tests of the loop margin script
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from meas import loop
from meas.waves import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = np.logspace(3, 10, 281)


def two_pole(gain, first, second, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def exact_margin(gain, first, second):
    """Crossover and margin of a two-pole loop, solved on a fine grid."""
    fine = np.logspace(3, 10, 200001)
    magnitude = np.abs(two_pole(gain, first, second, fine))
    crossover = fine[np.argmin(np.abs(magnitude - 1))]
    margin = 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second))
    return crossover, margin


def probes(gain_curve, current_ratio=50.0):
    """vf, vr and if that give the loop gain through Tian's formula.

    The current ratio stands for the impedance ratio at the break, so the
    voltage injection alone would read a different gain.
    """
    ratio = np.full_like(gain_curve, current_ratio)
    voltage_ratio = (gain_curve * (ratio + 2) + 1) / (ratio - gain_curve)
    vf = np.ones_like(gain_curve)
    return vf, -voltage_ratio * vf, 1 / (1 + ratio)


def write_probes(path, frequency, vf, vr, current):
    with open(path, "w") as handle:
        handle.write(" frequency vf vf vr vr if if\n")
        for row in zip(frequency, vf, vr, current):
            handle.write(" ".join(f"{value.real:.9e} {value.imag:.9e}" if index else f"{value.real:.9e}"
                                  for index, value in enumerate(row)) + "\n")


# Loop gain

def test_tian_formula_returns_the_loop_gain():
    gain_curve = two_pole(300, 50e3, 30e6)
    assert np.allclose(loop.loop_gain(*probes(gain_curve)), gain_curve)


def test_margin_of_a_two_pole_loop():
    crossover, margin = loop.phase_margin(FREQUENCY, two_pole(300, 50e3, 30e6))
    want_crossover, want_margin = exact_margin(300, 50e3, 30e6)
    assert crossover == pytest.approx(want_crossover, rel=0.01)
    assert margin == pytest.approx(want_margin, abs=0.3)
    assert 60 < margin < 70


def test_twice_the_gain_lowers_the_margin():
    _, margin = loop.phase_margin(FREQUENCY, two_pole(300, 50e3, 30e6))
    _, doubled = loop.phase_margin(FREQUENCY, two_pole(600, 50e3, 30e6))
    assert margin - doubled > 8


def test_reversed_probe_fails():
    with pytest.raises(MeasureError, match="reversed"):
        loop.phase_margin(FREQUENCY, -two_pole(300, 50e3, 30e6))


def test_gain_below_one_or_no_crossover_fails():
    with pytest.raises(MeasureError, match="not above one"):
        loop.phase_margin(FREQUENCY, two_pole(0.5, 50e3, 30e6))
    with pytest.raises(MeasureError, match="stays above one"):
        loop.phase_margin(FREQUENCY[:100], two_pole(300, 50e3, 30e6, FREQUENCY[:100]))


# Script

def test_script_prints_the_worst_run(run_dir, capsys):
    write_probes(run_dir / "wide", FREQUENCY, *probes(two_pole(300, 50e3, 300e6)))
    write_probes(run_dir / "narrow", FREQUENCY, *probes(two_pole(300, 50e3, 30e6)))
    for order in (["wide", "narrow"], ["narrow", "wide"]):
        assert loop.main(order) == 0
        printed = capsys.readouterr().out
        figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
        assert float(figures["phase_margin_deg"]) == pytest.approx(exact_margin(300, 50e3, 30e6)[1], abs=0.3)


def test_missing_garbled_or_short_tables_fail(run_dir, tmp_path, capsys):
    assert loop.main(["absent"]) == 1
    with pytest.raises(MeasureError, match="not finite"):
        loop.read_probes(CASES / "tian_not_finite.txt")
    (run_dir / "header").write_text(" frequency vf vf vr vr\n1 1 0 1 0\n2 1 0 1 0\n")
    with pytest.raises(MeasureError, match="header"):
        loop.read_probes(run_dir / "header")
    write_probes(run_dir / "short", FREQUENCY[:1], *probes(two_pole(300, 50e3, 30e6, FREQUENCY[:1])))
    with pytest.raises(MeasureError, match="fewer than two"):
        loop.read_probes(run_dir / "short")
    assert "phase_margin_deg" not in capsys.readouterr().out


def test_gain_margin_of_a_three_pole_loop():
    s = 2j * np.pi * FREQUENCY
    gain_curve = two_pole(300, 50e3, 30e6) / (1 + s / (2 * np.pi * 300e6))
    # phase -180 where the two upper poles add 90 degrees: f = sqrt(30 MHz x 300 MHz)
    corner = np.sqrt(30e6 * 300e6)
    want = -20 * np.log10(np.abs(two_pole(300, 50e3, 30e6, corner) / (1 + 1j * corner / 300e6)))
    assert loop.gain_margin(FREQUENCY, gain_curve) == pytest.approx(want, abs=0.3)
    assert loop.gain_margin(FREQUENCY, two_pole(300, 50e3, 30e6)) is None


# Loop opened at two nodes

def write_split(path, frequency, forward, feedback):
    with open(path, "w") as handle:
        handle.write(" frequency forward forward feedback feedback\n")
        for row in zip(frequency, forward, feedback):
            handle.write(" ".join(f"{value.real:.9e} {value.imag:.9e}" if index else f"{value.real:.9e}"
                                  for index, value in enumerate(row)) + "\n")


def split(gain_curve, feedback=0.1):
    """An inverting forward path and a passive feedback factor whose loop gain is gain_curve."""
    return -gain_curve / feedback, np.full_like(gain_curve, feedback)


def test_split_product_is_the_loop_gain():
    gain_curve = two_pole(300, 50e3, 30e6)
    assert np.allclose(loop.split_gain(*split(gain_curve)), gain_curve)


def test_split_tables_print_the_worst_under_the_prefix(run_dir, capsys):
    write_split(run_dir / "wide", FREQUENCY, *split(two_pole(300, 50e3, 300e6), 0.25))
    write_split(run_dir / "narrow", FREQUENCY, *split(two_pole(300, 50e3, 30e6), 0.09))
    for order in (["wide", "narrow"], ["narrow", "wide"]):
        assert loop.main(["--figure", "dm_phase_margin_deg"] + order) == 0
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
        crossover, margin = exact_margin(300, 50e3, 30e6)
        assert float(figures["dm_phase_margin_deg"]) == pytest.approx(margin, abs=0.3)
        assert float(figures["dm_crossover_mhz"]) == pytest.approx(crossover / 1e6, rel=0.01)
        assert "crossover_mhz" not in figures


def test_split_with_positive_feedback_fails(run_dir, capsys):
    forward, feedback = split(two_pole(300, 50e3, 30e6))
    write_split(run_dir / "positive", FREQUENCY, -forward, feedback)
    assert loop.main(["positive"]) == 1
    assert "reversed" in capsys.readouterr().err


def test_split_header_of_another_kind_fails(run_dir):
    (run_dir / "mixed").write_text(" frequency forward forward vr vr\n1 1 0 1 0\n2 1 0 1 0\n")
    with pytest.raises(MeasureError, match="header"):
        loop.read_probes(run_dir / "mixed")
