# ------------------------------------------------------------------------------
# test_layout_coupling.py    summing-node coupling table of coupling.py
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from scripts.layout import coupling

CASE = Path(__file__).parent / 'cases' / 'coupling_mirror.spice'


def rows_by_partner(first='xp', second='xn'):
    rows, total_first, total_second, mutual = coupling.table(CASE, first, second)
    return {row[0]: row for row in rows}, total_first, total_second, mutual


def test_phase_line_summed_and_compared():
    rows, *_ = rows_by_partner()
    _, image, on_xp, on_xn, difference = rows['phi1']
    assert image == 'phi1'
    assert on_xp == pytest.approx(0.30)
    assert on_xn == pytest.approx(0.05)
    assert difference == pytest.approx(0.25)


def test_outputs_compared_with_their_mirror():
    rows, *_ = rows_by_partner()
    assert rows['outp'][1] == 'outn'
    assert rows['outp'][4] == pytest.approx(1.5 - 1.0)
    assert rows['outn'][4] == pytest.approx(0.0 - 0.2)


def test_totals_and_mutual():
    _, total_xp, total_xn, mutual = rows_by_partner()
    assert total_xp == pytest.approx(10 + 3 + 0.3 + 1.5)
    assert total_xn == pytest.approx(12 + 3 + 0.05 + 1.0 + 0.2)
    assert mutual == pytest.approx(3.0)


def test_order_of_nets_flips_the_sign():
    rows, total_xn, total_xp, _ = rows_by_partner('xn', 'xp')
    assert rows['phi1'][4] == pytest.approx(-0.25)
    assert total_xn - total_xp == pytest.approx(16.25 - 14.8)


def test_mirror_names():
    nets = {'xp', 'xn', 'sp_t', 'sn_t', 'rst_n', 'phi1'}
    assert coupling.mirror('sp_t', nets) == 'sn_t'
    assert coupling.mirror('xn', nets) == 'xp'
    assert coupling.mirror('rst_n', nets) == 'rst_n'
    assert coupling.mirror('phi1', nets) == 'phi1'


def test_units():
    assert coupling.value('2.5f') == pytest.approx(2.5e-15)
    assert coupling.value('1e-14') == pytest.approx(1e-14)
    assert coupling.value('30a') == pytest.approx(30e-18)


def test_missing_net_fails():
    with pytest.raises(coupling.NetlistError):
        coupling.table(CASE, 'xp', 'hn')


def test_garbled_value_fails(tmp_path):
    path = tmp_path / 'garbled.spice'
    path.write_text('Cw0 xp xn 1.2.3f\n')
    with pytest.raises(coupling.NetlistError):
        coupling.table(path, 'xp', 'xn')


def test_missing_or_empty_file_fails(tmp_path):
    assert coupling.main([str(tmp_path / 'absent.spice'), 'xp', 'xn']) != 0
    empty = tmp_path / 'empty.spice'
    empty.write_text('')
    assert coupling.main([str(empty), 'xp', 'xn']) != 0


def test_worst_line_summed_per_node():
    worst = coupling.worst_lines(CASE, ['xp', 'xn'], ['phi1', 'outp'])
    assert worst['xp'][0] == 'outp'
    assert worst['xp'][1] == pytest.approx(1.5)
    assert worst['xn'][0] == 'outp'
    assert worst['xn'][1] == pytest.approx(0.2)


def test_worst_line_sums_both_orders():
    worst = coupling.worst_lines(CASE, ['xp', 'xn'], ['phi1'])
    assert worst['xp'] == ('phi1', pytest.approx(0.30))
    assert worst['xn'] == ('phi1', pytest.approx(0.05))


def test_worst_line_without_coupling_is_zero():
    assert coupling.worst_lines(CASE, ['outn'], ['phi1']) == {'outn': ('', 0.0)}


def test_worst_line_missing_node_fails(tmp_path):
    with pytest.raises(coupling.NetlistError):
        coupling.worst_lines(CASE, ['cmfb'], ['phi1'])
    assert coupling.main([str(CASE), '--nodes', 'cmfb', '--lines', 'phi1']) != 0
    assert coupling.main([str(CASE), '--nodes', 'xp']) != 0


def test_worst_line_printed(capsys):
    assert coupling.main([str(CASE), '--nodes', 'xp,xn', '--lines', 'phi1']) == 0
    assert 'worst_line_fF = 0.300' in capsys.readouterr().out
