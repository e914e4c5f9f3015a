#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_preamp_sch.py    types out xschem/preamp.sch
# ------------------------------------------------------------------------------
"""Write the preamplifier schematic, one device per line, every pin labelled."""

from pathlib import Path

OUT = Path(__file__).resolve().parents[1] / 'xschem' / 'preamp.sch'
Z_END, Z_MID = 0.34, 0.38
UNIT = 'model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X'
RUNIT = 'w=0.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=1'
PORTS = [('iopin', 'vdd'), ('iopin', 'vss'), ('iopin', 'ibias'), ('ipin', 'rst_n'),
         ('ipin', 'inp'), ('ipin', 'inn'), ('opin', 'outp'), ('opin', 'outn'),
         ('ipin', 'phi1'), ('ipin', 'phi1_b'), ('ipin', 'phi1a'), ('ipin', 'phi1a_b'),
         ('ipin', 'phi2'), ('ipin', 'phi2_b'), ('ipin', 'phi2a'), ('ipin', 'phi2a_b')]
LP, LC, LB = 0.5, 0.5, 1

out = []


def num(value):
    return ('%.4f' % value).rstrip('0').rstrip('.')


def junctions(w, ng):
    """Source and drain areas and perimeters of a multi-finger device."""
    wf = w / ng
    if ng == 1:
        area, perim = w * Z_END, 2 * (w + Z_END)
        return area, area, perim, perim
    inner = max(ng - 2, 0) / 2
    a_s = wf * (2 * Z_END + inner * Z_MID)
    a_d = wf * Z_MID / 2 * ng
    p_s = 2 * (wf * (2 + inner) + 2 * Z_END + inner * Z_MID)
    p_d = (wf + Z_MID) * ng
    return a_s, a_d, p_s, p_d


def label(x, y, net):
    out.append('C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}' % (x, y, len(out), net))


def text(line, x, y, size=0.15):
    out.append('T {%s} %d %d 0 0 %s %s {}' % (line, x, y, size, size))


def mos(kind, name, x, y, d, g, s, b, w, l, ng=1):
    a_s, a_d, p_s, p_d = junctions(w, ng)
    out.append('C {sym/%smos.sym} %d %d 0 0 {name=%s model=sg13_lv_%smos w=%su l=%su ng=%d '
               'as=%sp ad=%sp ps=%su pd=%su spiceprefix=X}'
               % (kind, x, y, name, kind, num(w), num(l), ng, num(a_s), num(a_d), num(p_s), num(p_d)))
    label(x + 20, y - 30, d)
    label(x - 20, y, g)
    label(x + 20, y + 30, s)
    label(x + 20, y, b)


def two(symbol, name, x, y, a, b, attrs):
    out.append('C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s %s}' % (symbol, x, y, name, attrs))
    label(x, y - 30, a)
    label(x, y + 30, b)


def cap(name, x, y, top, bottom, attrs=UNIT):
    two('cap_cmim', name, x, y, top, bottom, attrs)


def wire(name, x, y, net, value):
    two('cap_cpara', name, x, y, net, 'vss', 'model=cparasitic C=%s spiceprefix=X' % value)


def chain(prefix, x, y, nets):
    for i, (a, b) in enumerate(zip(nets, nets[1:])):
        two('rppd', '%s%d' % (prefix, i + 1), x + 100 * i, y, a, b, RUNIT)


# ------------------------------------------------------------------------------
# Bias and references
# ------------------------------------------------------------------------------

def bias(x, y):
    text('bias, every device in 2u fingers at 1 uA (NMOS) or 2 uA (PMOS) a finger', x, y - 80, 0.25)
    mos('n', 'Mbn', x, y, 'ibias', 'ibias', 'vss', 'vss', 20, 2, 10)
    text('ibias diode, 10 uA', x - 60, y + 50)
    mos('n', 'Mbm', x + 200, y, 'pbias', 'ibias', 'vss', 'vss', 3.4, 2, 2)
    mos('p', 'Mbp', x + 400, y, 'pbias', 'pbias', 'vdd', 'vdd', 2, 1)
    text('2 uA into the tail diode', x + 140, y + 50)
    mos('p', 'Mcb', x + 600, y, 'vcasc', 'pbias', 'vdd', 'vdd', 2, 1)
    chain('Rc', x + 700, y, ['vcasc', 'vc1', 'nc'])
    mos('n', 'Mcd', x + 1000, y, 'nc', 'nc', 'vss', 'vss', 2, LC)
    text('cascode gate = Vgs + 2 uA x 100k, so the', x + 560, y + 50)
    text('bottom loads keep about 0.2 V', x + 560, y + 65)

    text('summing-node reference xref = vdd - 0.3 V - Vsg', x, y + 170, 0.25)
    mos('n', 'Mnx', x, y + 250, 'xref', 'ibias', 'vss', 'vss', 6, 2, 3)
    chain('Rx', x + 100, y + 250, ['vdd', 'vx1', 'tx'])
    mos('p', 'Mpx', x + 450, y + 250, 'xref', 'xref', 'tx', 'tx', 3, LP)
    text('Mpx runs at the pair current density, so the', x - 40, y + 300)
    text('tail keeps the drop across Rx at every corner', x - 40, y + 315)

    text('output reference oref = 5/12 vdd, 2 uA', x, y + 420, 0.25)
    chain('Ro', x, y + 500, ['vdd'] + ['vo%d' % i for i in range(1, 7)] + ['oref'] + ['vo%d' % i for i in range(8, 12)] + ['vss'])
    text('drives capacitors only, so it can be high impedance', x - 40, y + 550)


def replica(x, y):
    text('replica half at 1/12, sets vbias', x, y - 80, 0.25)
    mos('p', 'Mtr', x, y, 'tailr', 'pbias', 'vdd', 'vdd', 2, 1)
    mos('p', 'Mpr', x + 200, y, 'vbias', 'xref', 'tailr', 'tailr', 2, LP)
    mos('n', 'Mcr', x + 200, y + 150, 'vbias', 'vcasc', 'nr', 'vss', 2, LC)
    mos('n', 'Mnr', x + 200, y + 300, 'nr', 'vbias', 'vss', 'vss', 2, LB)
    text('cascoded diode, so Mnr sits at the', x + 260, y + 300)
    text('drain voltage of the OTA loads', x + 260, y + 315)


def ota(x, y):
    text('OTA', x, y - 80, 0.25)
    mos('p', 'Mtail', x, y, 'tail', 'pbias', 'vdd', 'vdd', 48, 1, 24)
    text('48 uA, L = 1u for a low vdsat', x - 40, y + 50)
    mos('p', 'M1', x + 200, y, 'outp', 'xp', 'tail', 'tail', 24, LP, 12)
    mos('p', 'M2', x + 400, y, 'outn', 'xn', 'tail', 'tail', 24, LP, 12)
    text('pair in its own well, weak inversion', x + 160, y + 50)
    mos('n', 'M7', x + 200, y + 150, 'outp', 'vcasc', 'sp', 'vss', 24, LC, 12)
    mos('n', 'M8', x + 400, y + 150, 'outn', 'vcasc', 'sn', 'vss', 24, LC, 12)
    text('cascodes lift the load output resistance', x + 160, y + 200)
    text('far above that of the pair', x + 160, y + 215)
    mos('n', 'M3', x + 200, y + 300, 'sp', 'vbias', 'vss', 'vss', 12, LB, 6)
    mos('n', 'M4', x + 400, y + 300, 'sn', 'vbias', 'vss', 'vss', 12, LB, 6)
    mos('n', 'M5', x + 600, y + 300, 'sp', 'cmfb', 'vss', 'vss', 12, LB, 6)
    mos('n', 'M6', x + 800, y + 300, 'sn', 'cmfb', 'vss', 'vss', 12, LB, 6)
    text('fixed and CMFB loads share the current equally', x + 160, y + 350)
    mos('p', 'Mrp', x + 1000, y, 'rst', 'rst_n', 'vdd', 'vdd', 0.5, 0.13)
    mos('n', 'Mrn', x + 1000, y + 150, 'rst', 'rst_n', 'vss', 'vss', 0.3, 0.13)
    mos('p', 'Mrp2', x + 1100, y, 'rst_d_n', 'rst', 'vdd', 'vdd', 0.5, 0.13)
    mos('n', 'Mrn2', x + 1100, y + 150, 'rst_d_n', 'rst', 'vss', 'vss', 0.3, 0.13)
    text('reset inverters, the second one late so the', x + 960, y - 80)
    text('diode opens before Cc returns to the output', x + 960, y - 65)
    mos('n', 'R5n', x + 1300, y, 'outp', 'rst', 'outn', 'vss', 1, 0.13)
    mos('p', 'R5p', x + 1300, y + 150, 'outp', 'rst_n', 'outn', 'vdd', 1, 0.13)
    mos('n', 'R4', x + 1450, y, 'outp', 'rst', 'cmfb', 'vss', 1, 0.13)
    text('in reset the outputs are shorted onto the CMFB gate, so the', x + 1240, y + 200)
    text('OTA balances itself and no current reaches a reference', x + 1240, y + 215)


# ------------------------------------------------------------------------------
# Half circuits and capacitor array
# ------------------------------------------------------------------------------

def half(side, first, second, o, x, y):
    xs, h, a, b = 'x' + side, 'h' + side, 'a' + side, 'b' + side
    top, bottom = 's%s_t' % side, 's%s_b' % side
    text('%s half' % side, x, y - 80, 0.25)
    mos('n', 'S1' + side, x, y, first, 'phi1', a, 'vss', 1, 0.13)
    mos('n', 'S2' + side, x + 150, y, second, 'phi2', a, 'vss', 1, 0.13)
    text('input switches open after the summing-node switches', x - 40, y + 50)
    for i in range(8):
        cap('C1%s%d' % (side, i), x + 300 + 80 * i, y, xs, a)
    mos('n', 'S3' + side, x, y + 200, 'oref', 'phi1', b, 'vss', 0.5, 0.13)
    mos('n', 'S4' + side, x + 150, y + 200, o, 'phi2', b, 'vss', 0.5, 0.13)
    mos('p', 'S5' + side, x + 300, y + 200, o, 'phi2_b', b, 'vdd', 1, 0.13)
    text('full-swing feedback switch', x + 110, y + 250)
    cap('C2' + side, x + 450, y + 200, xs, b)
    cap('Ch%s0' % side, x + 550, y + 200, h, o)
    cap('Ch%s1' % side, x + 630, y + 200, h, o)
    mos('n', 'S6' + side, x + 800, y + 200, h, 'phi1a', xs, 'vss', 1, 0.13)
    text('1u for a pole above 1 GHz', x + 740, y + 250)
    mos('n', 'S7' + side, x + 950, y + 200, 'xref', 'phi2a', h, 'vss', 0.5, 0.13)
    text('precharge sets the summing-node level', x + 900, y + 250)

    text('switched-capacitor CMFB, Cs = 2 Cc so a refresh removes 2/3 of the error', x - 40, y + 330)
    cc = 'c' + side
    cap('Cc%s0' % side, x, y + 400, 'cmfb', cc)
    mos('n', 'R6n' + side, x - 300, y + 400, o, 'rst_d_n', cc, 'vss', 1, 0.13)
    mos('p', 'R6p' + side, x - 300, y + 550, o, 'rst', cc, 'vdd', 1, 0.13)
    mos('n', 'R2' + side, x - 150, y + 400, 'oref', 'rst', cc, 'vss', 0.5, 0.13)
    text('Cc leaves the output in reset and', x - 340, y + 600)
    text('is preset to oref - cmfb', x - 340, y + 615)
    cap('Cs%s0' % side, x + 100, y + 400, bottom, top)
    cap('Cs%s1' % side, x + 180, y + 400, bottom, top)
    mos('n', 'S8' + side, x + 300, y + 400, 'oref', 'phi1', top, 'vss', 0.5, 0.13)
    mos('n', 'S9' + side, x + 450, y + 400, 'vbias', 'phi1', bottom, 'vss', 0.5, 0.13)
    mos('n', 'S10' + side, x + 600, y + 400, cc, 'phi2', top, 'vss', 0.5, 0.13)
    mos('n', 'S11' + side, x + 750, y + 400, 'cmfb', 'phi2', bottom, 'vss', 0.5, 0.13)
    mos('n', 'R1' + side, x + 900, y + 400, 'xref', 'rst', xs, 'vss', 0.5, 0.13)
    mos('n', 'R3' + side, x + 1050, y + 400, 'xref', 'rst', h, 'vss', 0.5, 0.13)
    text('reset presets the hold island', x + 860, y + 450)

    wire('Cpx' + side, x + 1300, y, xs, '4f')
    wire('Cpa' + side, x + 1380, y, a, '6f')
    wire('Cpo' + side, x + 1300, y + 200, o, '6f')
    wire('Cph' + side, x + 1380, y + 200, h, '2f')
    text('wire estimates', x + 1260, y + 50)


def dummies(x, y, count):
    text('dummy ring of the C1 and C2 array, both plates on vss', x - 40, y - 80, 0.25)
    for i in range(count):
        cap('Cd%d' % i, x + 80 * (i % 11), y + 100 * (i // 11), 'vss', 'vss')


# ------------------------------------------------------------------------------
# Sheet
# ------------------------------------------------------------------------------

def main():
    text('preamp.sch    capacitive-reset CDS preamplifier', -40, -260, 0.4)
    text('generated by scripts/gen_preamp_sch.py', -40, -210, 0.25)
    for i, (kind, net) in enumerate(PORTS):
        out.append('C {%s.sym} -40 %d 0 0 {name=p%d lab=%s}' % (kind, -140 + 20 * i, i + 1, net))
    bias(200, -100)
    replica(1600, -100)
    ota(2200, -100)
    half('p', 'inp', 'inn', 'outp', 200, 900)
    half('n', 'inn', 'inp', 'outn', 200, 1600)
    dummies(200, 2300, 22)
    wire('Cpt', 3600, -100, 'tail', '3f')
    wire('Cpc', 3700, -100, 'cmfb', '3f')
    wire('Cpr', 3800, -100, 'oref', '5f')
    wire('Cps', 3600, 100, 'sp', '2f')
    wire('Cpn', 3700, 100, 'sn', '2f')
    wire('Cpq', 3800, 100, 'xref', '5f')
    head = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    OUT.write_text('\n'.join(head + out) + '\n')


if __name__ == '__main__':
    main()
