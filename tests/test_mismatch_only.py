# ------------------------------------------------------------------------------
# test_mismatch_only.py    leaf netlists with mismatch in one block
# ------------------------------------------------------------------------------

import pytest

from scripts import mismatch_only

LEAF = """** sch_path: leaf.sch
.subckt leaf a b vss
XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XR1 a b rppd w=0.5u l=10u b=0 m=1
XC1 a vss cap_cmim w=4u l=4u m=1
XCp a vss cparasitic C=4f
.ends
"""


def leaves(folder):
    folder.mkdir()
    for block in ('alpha', 'beta'):
        (folder / ('%s.spice' % block)).write_text(LEAF.replace('leaf', block))
    return folder


def frozen_lines(path):
    return [line.split()[0] for line in path.read_text().splitlines() if line.endswith(' mm_ok=0')]


def test_only_the_named_block_keeps_its_mismatch(tmp_path):
    source = leaves(tmp_path / 'source')
    mismatch_only.main(source, tmp_path / 'out', 'beta')
    assert frozen_lines(tmp_path / 'out' / 'alpha.spice') == ['XM1', 'XR1', 'XC1']
    assert frozen_lines(tmp_path / 'out' / 'beta.spice') == []


def test_none_freezes_every_block(tmp_path):
    source = leaves(tmp_path / 'source')
    mismatch_only.main(source, tmp_path / 'out', 'none')
    assert frozen_lines(tmp_path / 'out' / 'beta.spice') == ['XM1', 'XR1', 'XC1']


def test_unknown_block_or_empty_folder_fails(tmp_path):
    source = leaves(tmp_path / 'source')
    with pytest.raises(SystemExit, match='gamma'):
        mismatch_only.main(source, tmp_path / 'out', 'alpha,gamma')
    (tmp_path / 'empty').mkdir()
    with pytest.raises(SystemExit, match='no netlist'):
        mismatch_only.main(tmp_path / 'empty', tmp_path / 'out', 'alpha')


def test_a_device_already_frozen_is_refused():
    with pytest.raises(ValueError, match='mm_ok'):
        mismatch_only.freeze('XM1 a b c d sg13_lv_pmos w=1u l=1u mm_ok=0\n')


def test_named_devices_of_a_block_keep_their_mismatch(tmp_path):
    source = leaves(tmp_path / 'source')
    mismatch_only.main(source, tmp_path / 'out', 'beta:XM1+XC')
    assert frozen_lines(tmp_path / 'out' / 'beta.spice') == ['XR1']
    assert frozen_lines(tmp_path / 'out' / 'alpha.spice') == ['XM1', 'XR1', 'XC1']
