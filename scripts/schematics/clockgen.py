# ------------------------------------------------------------------------------
# clockgen.py    nonoverlapping clock phases and latch strobe
# ------------------------------------------------------------------------------
"""Input buffers, strobe gate and two nonoverlapping phase sides."""

from .sheet import Sheet

PORTS = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'clk'), ('ipin', 'cds_en'),
         ('opin', 'phi1'), ('opin', 'phi1_b'), ('opin', 'phi1a'), ('opin', 'phi1a_b'),
         ('opin', 'phi2'), ('opin', 'phi2_b'), ('opin', 'phi2a'), ('opin', 'phi2a_b'), ('opin', 'lclk')]
WIRES = [('clk_b', '2f'), ('clk_d', '2f'), ('n1', '1f'), ('n2', '1f'), ('e1', '2f'), ('e2', '2f'),
         ('l1', '2f'), ('l2', '2f'), ('lclk_n', '1f')]
SHORT = 0.13


def inverter(sheet, name, x, y, source, output, n_width, p_width, length=SHORT):
    sheet.device('pmos', 'MP' + name, x, y, '%s %s vdd vdd' % (output, source), w=p_width, l=length)
    sheet.device('nmos', 'MN' + name, x, y + 100, '%s %s vss vss' % (output, source), w=n_width, l=length)


def nand(sheet, name, x, y, first, second, output, n_width, p_width):
    stack = 's' + name.lower()
    sheet.device('pmos', 'MP%sA' % name, x, y, '%s %s vdd vdd' % (output, first), w=p_width, l=SHORT)
    sheet.device('pmos', 'MP%sB' % name, x + 200, y, '%s %s vdd vdd' % (output, second), w=p_width, l=SHORT)
    sheet.device('nmos', 'MN%sA' % name, x, y + 100, '%s %s %s vss' % (output, first, stack), w=n_width, l=SHORT)
    sheet.device('nmos', 'MN%sB' % name, x, y + 200, '%s %s vss vss' % (stack, second), w=n_width, l=SHORT)


def nor(sheet, name, x, y, first, second, output, n_width, p_width):
    stack = 's' + name.lower()
    sheet.device('pmos', 'MP%sA' % name, x, y, '%s %s vdd vdd' % (stack, first), w=p_width, l=SHORT)
    sheet.device('pmos', 'MP%sB' % name, x, y + 100, '%s %s %s vdd' % (output, second, stack), w=p_width, l=SHORT)
    sheet.device('nmos', 'MN%sA' % name, x, y + 200, '%s %s vss vss' % (output, first), w=n_width, l=SHORT)
    sheet.device('nmos', 'MN%sB' % name, x + 200, y + 200, '%s %s vss vss' % (output, second), w=n_width, l=SHORT)


def pass_gate(sheet, name, x, y, source, output, n_width, p_width):
    sheet.device('nmos', 'MN' + name, x, y, '%s vdd %s vss' % (output, source), w=n_width, l=SHORT)
    sheet.device('pmos', 'MP' + name, x, y + 100, '%s vss %s vdd' % (output, source), w=p_width, l=SHORT)


def side(sheet, number, x, y, clock, feedback):
    """One phase: nonoverlap gate, delay line, phase gates and drivers."""
    sheet.heading(x, y - 120, 'phase %d nonoverlap gate, fed back from the other phase output' % number)
    nor(sheet, 'NR%d' % number, x, y, clock, feedback, 'n%d' % number, 0.3, 0.9)
    sheet.heading(x + 500, y - 120, 'delay to the advanced tap, L 0.3')
    inverter(sheet, 'D%d1' % number, x + 500, y, 'n%d' % number, 'd%d1' % number, 0.3, 0.45, 0.3)
    inverter(sheet, 'D%d2' % number, x + 750, y, 'd%d1' % number, 'e%d' % number, 0.3, 0.45, 0.3)
    sheet.heading(x + 1000, y - 120, 'advance, L 0.6, about 0.45 ns at every corner')
    inverter(sheet, 'D%d3' % number, x + 1000, y, 'e%d' % number, 'd%d3' % number, 0.3, 0.45, 0.6)
    inverter(sheet, 'D%d4' % number, x + 1250, y, 'd%d3' % number, 'l%d' % number, 0.3, 0.45, 0.6)
    sheet.heading(x + 1500, y - 120, 'phase gates, the same stack in both so rising edges match')
    nand(sheet, 'GA%d' % number, x + 1500, y, 'e%d' % number, 'l%d' % number, 'pa%d_n' % number, 0.4, 0.4)
    nand(sheet, 'GL%d' % number, x + 1500, y + 350, 'vdd', 'l%d' % number, 'pl%d_n' % number, 0.4, 0.4)
    sheet.heading(x + 2000, y - 120, 'true and complement drivers, pass gate matches the inverter')
    sheet.note(x + 2500, y - 80, 'drivers 0.6/1.2 for 60 fF of switch gates')
    for row, (source, phase) in enumerate([('pa%d_n' % number, 'phi%da' % number), ('pl%d_n' % number, 'phi%d' % number)]):
        top, name = y + 350 * row, phase.upper()
        pass_gate(sheet, 'T' + name, x + 2000, top, source, phase + '_t', 0.3, 0.6)
        inverter(sheet, 'I' + name, x + 2250, top, source, phase + '_c', 0.3, 0.6)
        inverter(sheet, 'O' + name, x + 2500, top, phase + '_t', phase, 0.6, 1.2)
        inverter(sheet, 'O%sB' % name, x + 2750, top, phase + '_c', phase + '_b', 0.6, 1.2)


def build():
    sheet = Sheet('clockgen', 'nonoverlapping phases and latch strobe')
    for kind, net in PORTS:
        sheet.port(kind, net)

    # clock input
    sheet.heading(400, -220, 'clock input buffers, L 0.8 to delay the phases behind lclk')
    inverter(sheet, 'CB', 400, -100, 'clk', 'clk_b', 0.3, 0.45, 0.8)
    inverter(sheet, 'CD', 650, -100, 'clk_b', 'clk_d', 0.3, 0.45, 0.8)

    # strobe
    sheet.heading(1000, -220, 'strobe, clk and cds_en, two gates from clk so it leads phi2')
    nand(sheet, 'LK', 1000, -100, 'clk', 'cds_en', 'lclk_n', 0.5, 0.4)
    inverter(sheet, 'LK', 1400, -100, 'lclk_n', 'lclk', 0.5, 1)

    side(sheet, 1, 400, 300, 'clk_b', 'phi2')
    side(sheet, 2, 400, 1200, 'clk_d', 'phi1')

    # wire loads
    sheet.heading(400, 2100, 'wire load estimates, about 2 fF per 10 um of local routing')
    for index, (net, value) in enumerate(WIRES):
        sheet.device('cap_cpara', 'CW%d' % (index + 1), 400 + 150 * index, 2200, net + ' vss', c=value)
    return sheet
