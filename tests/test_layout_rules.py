# ------------------------------------------------------------------------------
# test_layout_rules.py    latch-up and wide-line figures of rules.py
# ------------------------------------------------------------------------------

import io
import math

import klayout.db as db
import pytest

from scripts.layout import rules

ACTIV  = (1, 0)
PSD    = (14, 0)
NWELL  = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOP2   = (134, 0)


def write_gds(path, boxes, name='top'):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def figures(path):
    layout, cell = rules.load(str(path))
    return layout, cell


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def test_tie_distance_along_x(tmp_path):
    # N+ 0..1 um, tie 13..14 um, so the far corner of the N+ is 13 um away
    path = write_gds(tmp_path / 'x.gds', [(ACTIV, (0, 0, 1, 1))] + tie(13, 0))
    distance, _ = rules.tie_distance(*figures(path))
    assert distance == pytest.approx(13.0, abs=0.03)


def test_tie_distance_is_euclidean(tmp_path):
    # far corner (0, 0) to the tie corner (6, 8) is 10 um, not 8 or 14
    path = write_gds(tmp_path / 'diagonal.gds', [(ACTIV, (0, 0, 1, 1))] + tie(6, 8))
    distance, _ = rules.tie_distance(*figures(path))
    assert distance == pytest.approx(10.0, abs=0.03)


def test_worst_of_two_areas_in_both_orders(tmp_path):
    near = (ACTIV, (10, 0, 11, 1))
    far = (ACTIV, (-30, 0, -29, 1))
    for order in ([near, far], [far, near]):
        path = write_gds(tmp_path / 'two.gds', order + tie(12, 0))
        distance, where = rules.tie_distance(*figures(path))
        assert distance == pytest.approx(42.0, abs=0.05)
        assert where.x < 0


def test_n_area_in_nwell_does_not_count(tmp_path):
    path = write_gds(tmp_path / 'nwell.gds', [
        (ACTIV, (0, 0, 1, 1)), (ACTIV, (-50, 0, -49, 1)), (NWELL, (-52, -2, -47, 3))] + tie(3, 0))
    distance, _ = rules.tie_distance(*figures(path))
    assert distance == pytest.approx(3.0, abs=0.03)


def test_no_tie_is_infinite(tmp_path):
    path = write_gds(tmp_path / 'untied.gds', [(ACTIV, (0, 0, 1, 1)), (METAL1, (5, 0, 6, 1))])
    distance, _ = rules.tie_distance(*figures(path))
    assert math.isinf(distance)


def test_distance_beyond_rule_is_reported(tmp_path):
    path = write_gds(tmp_path / 'far.gds', [(ACTIV, (0, 0, 1, 1))] + tie(25, 0))
    out = io.StringIO()
    assert rules.report(str(path), out=out) == 1
    assert 'VIOLATED' in out.getvalue().splitlines()[1]


# ------------------------------------------------------------------------------
# Space beside wide lines
# ------------------------------------------------------------------------------

def test_wide_lines_at_known_space(tmp_path):
    path = write_gds(tmp_path / 'wide.gds', [
        (METAL3, (0, 0, 0.5, 5)), (METAL3, (0.8, 0, 1.3, 5))])
    space, _ = rules.wide_space(*figures(path), 'Metal3', 0.39, 1.0, 0.24)
    assert space == pytest.approx(0.30, abs=0.001)


def test_narrow_neighbour_of_wide_line_counts(tmp_path):
    path = write_gds(tmp_path / 'beside.gds', [
        (METAL3, (0, 0, 0.5, 5)), (METAL3, (0.75, 0, 0.95, 5)), (METAL3, (-0.6, 0, -0.4, 5))])
    space, _ = rules.wide_space(*figures(path), 'Metal3', 0.39, 1.0, 0.24)
    assert space == pytest.approx(0.25, abs=0.001)


def test_narrow_lines_do_not_count(tmp_path):
    # 0.39 um is not wider than 0.39 um, and their 0.2 um space is no finding
    path = write_gds(tmp_path / 'narrow.gds', [
        (METAL3, (0, 0, 0.39, 5)), (METAL3, (0.59, 0, 0.98, 5))])
    space, _ = rules.wide_space(*figures(path), 'Metal3', 0.39, 1.0, 0.24)
    assert space is None


def test_short_run_does_not_count(tmp_path):
    path = write_gds(tmp_path / 'short.gds', [
        (METAL3, (0, 0, 0.5, 5)), (METAL3, (0.7, 0, 1.2, 0.9))])
    space, _ = rules.wide_space(*figures(path), 'Metal3', 0.39, 1.0, 0.24)
    assert math.isinf(space)


def test_violation_found_on_metal1(tmp_path):
    path = write_gds(tmp_path / 'tight.gds', [
        (METAL1, (0, 0, 0.4, 3)), (METAL1, (0.6, 0, 0.8, 3))] + tie(0, 5) + [(ACTIV, (2, 5, 3, 6))])
    out = io.StringIO()
    assert rules.report(str(path), out=out) == 1
    line = next(line for line in out.getvalue().splitlines() if line.startswith('M1.e'))
    assert '0.200' in line and 'VIOLATED' in line


def test_top_metal2_space(tmp_path):
    path = write_gds(tmp_path / 'top.gds', [
        (TOP2, (0, 0, 6, 60)), (TOP2, (10, 0, 16, 60))])
    space, _ = rules.wide_space(*figures(path), 'TopMetal2', 5.0, 50.0, 5.0)
    assert space == pytest.approx(4.0, abs=0.001)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    assert rules.main(['rules.py', str(tmp_path / 'absent.gds')]) != 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / 'garbled.gds'
    path.write_bytes(b'not a layout\n')
    assert rules.main(['rules.py', str(path)]) != 0


def test_empty_cell_fails(tmp_path):
    path = write_gds(tmp_path / 'empty.gds', [])
    assert rules.main(['rules.py', str(path)]) != 0


def test_missing_cell_fails(tmp_path):
    path = write_gds(tmp_path / 'named.gds', tie(0, 0))
    assert rules.main(['rules.py', str(path), 'preamp']) != 0
