# ------------------------------------------------------------------------------
# test_schematics.py    leaf schematic generators
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from scripts import schematics
from scripts.schematics.sheet import Sheet

XSCHEM = Path(__file__).resolve().parents[1] / 'xschem'


@pytest.mark.parametrize('block', schematics.BLOCKS)
def test_committed_sheet_is_the_generator_output(block, tmp_path):
    path, = schematics.write(tmp_path, [block])
    assert path.read_bytes() == (XSCHEM / path.name).read_bytes()


def test_unknown_symbol_or_missing_size_fails():
    sheet = Sheet('trial', 'one device')
    with pytest.raises(ValueError, match='unknown symbol'):
        sheet.device('nfet', 'M1', 0, 0, 'd g s b', w=1, l=0.13)
    with pytest.raises(ValueError, match="'l'"):
        sheet.device('nmos', 'M1', 0, 0, 'd g s b', w=1)
