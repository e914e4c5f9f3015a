# ------------------------------------------------------------------------------
# test_layout_scripts.py    EXTBlock step of the layout build
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from scripts.layout import extblock


def write_gds(path, boxes, name='top'):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for (layer, datatype), box in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))


def read_layer(path, layer, datatype, name='top'):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    region = db.Region(cell.begin_shapes_rec(layout.layer(layer, datatype))).merged()
    return [box.to_dtype(layout.dbu) for box in (polygon.bbox() for polygon in region.each())]


def test_body_grown_by_180_nm(tmp_path):
    path = tmp_path / 'one.gds'
    write_gds(path, [((128, 0), (0, 0, 0.5, 96)), ((5, 0), (-1, -1, 2, 97))])
    extblock.main(str(path), 'top')
    assert read_layer(path, 111, 0) == [db.DBox(-0.18, -0.18, 0.68, 96.18)]


def test_bodies_apart_stay_apart(tmp_path):
    path = tmp_path / 'two.gds'
    write_gds(path, [((128, 0), (0, 0, 0.5, 10)), ((128, 0), (1.5, 0, 2.0, 10))])
    extblock.main(str(path), 'top')
    assert sorted(box.left for box in read_layer(path, 111, 0)) == [-0.18, 1.32]


def test_no_resistor_fails(tmp_path):
    path = tmp_path / 'none.gds'
    write_gds(path, [((5, 0), (0, 0, 1, 1))])
    with pytest.raises(SystemExit):
        extblock.main(str(path), 'top')


def test_missing_cell_fails(tmp_path):
    path = tmp_path / 'other.gds'
    write_gds(path, [((128, 0), (0, 0, 0.5, 10))], name='other')
    with pytest.raises(SystemExit):
        extblock.main(str(path), 'top')
