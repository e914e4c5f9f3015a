# ------------------------------------------------------------------------------
# test_plots.py    readers of the datasheet curves
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from meas.waves import MeasureError
from scripts import plots


def write_samples(folder, corner, values):
    for index, value in enumerate(values, 1):
        run = folder / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"reads = 4\ntrip_ratio_error = 0.001\noffset_mv = {value}\n")


def test_offset_samples_by_corner(tmp_path):
    write_samples(tmp_path, "tt", [0.1, -0.3])
    write_samples(tmp_path, "ff_hot_rwcs", [0.5, 0.7, 0.9])
    found = plots.offset_samples(tmp_path)
    assert sorted(found["tt"]) == [-0.3, 0.1]
    assert sorted(found["ff_hot_rwcs"]) == [0.5, 0.7, 0.9]


def test_offset_sample_without_figure_fails(tmp_path):
    write_samples(tmp_path, "tt", [0.1])
    (tmp_path / "tt_sample_2").mkdir()
    (tmp_path / "tt_sample_2" / "run.log").write_text("Error: timestep too small\n")
    with pytest.raises(MeasureError, match="0 offset_mv"):
        plots.offset_samples(tmp_path)


def test_no_offset_samples_fails(tmp_path):
    with pytest.raises(MeasureError, match="no offset samples"):
        plots.offset_samples(tmp_path)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_corner_keeps_the_sign_in_either_order(order):
    # a: mean 0, sigma 1, edges -3 and +3; b: mean -1, sigma 1, worst edge -4
    values = {"a": [-1.0, 0.0, 1.0], "b": [-2.0, -1.0, 0.0]}
    corner, mean, sigma, edge = plots.worst_corner({name: values[name] for name in order})
    assert corner == "b"
    assert mean == pytest.approx(-1.0)
    assert sigma == pytest.approx(1.0)
    assert edge == pytest.approx(-4.0)


def test_worst_corner_needs_two_samples():
    with pytest.raises(MeasureError, match="at least 2"):
        plots.worst_corner({"tt": [0.3]})


def test_transfer_points_and_gain(tmp_path):
    log = tmp_path / "run.log"
    inputs = [-4, -2, -1, 0, 1, 2, 4]
    log.write_text("r_ref_ohm = 3992\n" + "".join(f"transfer {x} {11.5 * x + 3.0}\n" for x in inputs))
    read_in, read_out = plots.transfer_points(log)
    assert list(read_in) == inputs
    assert plots.small_signal_gain(read_in, read_out) == pytest.approx(11.5)


def test_transfer_line_without_output_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("transfer -1 -11.5\ntransfer 0 \ntransfer 1 11.5\n")
    with pytest.raises(MeasureError, match="no output"):
        plots.transfer_points(log)


def test_missing_transfer_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such log"):
        plots.transfer_points(tmp_path / "run.log")


def test_gain_needs_points_near_zero():
    with pytest.raises(MeasureError, match="fewer than two"):
        plots.small_signal_gain(np.array([-8.0, 8.0]), np.array([-90.0, 90.0]))


def test_temperature_table(tmp_path):
    table = tmp_path / "sweep.txt"
    table.write_text("temp_c r_ref_ohm trip_low trip_norm trip_high\n-40 3960 0.751 1.002 1.503\n125 4063 0.749 0.998 1.497\n")
    data = plots.temperature_table(table)
    assert data.shape == (2, 4)
    assert list(data[:, 0]) == [-40, 125]
    assert data[1, 3] == pytest.approx(1.497)
    assert data[0, 1] == pytest.approx(0.751)


@pytest.mark.parametrize("text", ["temp_c trip_low trip_norm\n-40 0.75 1.0\n125 0.75 1.0\n",
                                  "temp_c trip_low trip_norm trip_high\n-40 0.75 1.0 x\n125 0.75 1.0 1.5\n",
                                  "temp_c trip_low trip_norm trip_high\n-40 0.75 1.0\n125 0.75 1.0 1.5\n",
                                  "temp_c trip_low trip_norm trip_high\n-40 0.75 1.0 1.5\n", ""])
def test_garbled_temperature_table_fails(tmp_path, text):
    table = tmp_path / "sweep.txt"
    table.write_text(text)
    with pytest.raises(MeasureError):
        plots.temperature_table(table)
