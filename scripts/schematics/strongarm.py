# ------------------------------------------------------------------------------
# strongarm.py    StrongARM latch with SR latch
# ------------------------------------------------------------------------------
"""Strobe chain, PMOS-input latch core, output buffers and NOR SR latch."""

from .sheet import Sheet

PORTS = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'lclk'), ('ipin', 'inp'), ('ipin', 'inn'), ('opin', 'cmp_q')]
PAIR = dict(w=24, l=0.25, ng=8)
CROSS_P = dict(w=4, l=0.3)
CROSS_N = dict(w=3, l=0.3)
RESET = dict(w=0.5, l=0.13)
BUFFER_P = dict(w=0.6, l=0.13)
BUFFER_N = dict(w=0.4, l=0.13)
NOR_P = dict(w=1, l=0.13)
NOR_N = dict(w=0.5, l=0.13)


def build():
    sheet = Sheet('strongarm', 'PMOS-input StrongARM latch and NOR SR latch')
    for kind, net in PORTS:
        sheet.port(kind, net)
    device = sheet.device

    # strobe chain
    sheet.heading(300, -120, 'strobe inverter')
    device('pmos', 'MCKP', 400, 0, 'lclk_b lclk vdd vdd', w=1, l=0.13)
    device('nmos', 'MCKN', 400, 150, 'lclk_b lclk vss vss', w=0.6, l=0.13)
    sheet.heading(300, 250, 'tail gate two stages after the resets, so the resets are off before the tail conducts')
    device('pmos', 'MCKP2', 400, 350, 'lclk_d lclk_b vdd vdd', w=0.6, l=0.13)
    device('nmos', 'MCKN2', 400, 450, 'lclk_d lclk_b vss vss', w=0.4, l=0.13)
    device('pmos', 'MCKP3', 400, 600, 'tail_g lclk_d vdd vdd', w=1.2, l=0.13)
    device('nmos', 'MCKN3', 400, 700, 'tail_g lclk_d vss vss', w=0.8, l=0.13)

    # latch core
    sheet.heading(700, -160, 'tail')
    sheet.note(700, -120, 'Weak on purpose. It keeps the input overdrive low, so gm/I and the integration gain stay high.')
    sheet.note(700, -90, 'A 2/0.13 tail gave 4 mV offset sigma.')
    device('pmos', 'MT', 800, 0, 'tail tail_g vdd vdd', w=2, l=0.5)
    sheet.heading(700, 220, 'input pair, 6 um2 each, wide and short for gm/I')
    device('pmos', 'MIP', 700, 300, 'dn1 inp tail vdd', **PAIR)
    device('pmos', 'MIN', 1000, 300, 'dn2 inn tail vdd', **PAIR)
    sheet.heading(700, 420, 'cross-coupled pairs, L 0.3 for their share of the offset')
    device('pmos', 'MCP1', 700, 500, 'outn outp dn1 vdd', **CROSS_P)
    device('pmos', 'MCP2', 1000, 500, 'outp outn dn2 vdd', **CROSS_P)
    device('nmos', 'MCN1', 700, 700, 'outn outp vss vss', **CROSS_N)
    device('nmos', 'MCN2', 1000, 700, 'outp outn vss vss', **CROSS_N)
    sheet.heading(1300, 220, 'reset to ground while lclk is low')
    device('nmos', 'MR1', 1300, 300, 'dn1 lclk_b vss vss', **RESET)
    device('nmos', 'MR2', 1550, 300, 'dn2 lclk_b vss vss', **RESET)
    device('nmos', 'MR3', 1300, 500, 'outn lclk_b vss vss', **RESET)
    device('nmos', 'MR4', 1550, 500, 'outp lclk_b vss vss', **RESET)

    # output buffers
    sheet.heading(1900, -420, 'output buffers, equal loads on outp and outn')
    device('pmos', 'MBP1', 2000, -300, 'outn_b outn vdd vdd', **BUFFER_P)
    device('nmos', 'MBN1', 2000, -200, 'outn_b outn vss vss', **BUFFER_N)
    device('pmos', 'MBP2', 2250, -300, 'reset outn_b vdd vdd', **BUFFER_P)
    device('nmos', 'MBN2', 2250, -200, 'reset outn_b vss vss', **BUFFER_N)
    device('pmos', 'MBP3', 2500, -300, 'outp_b outp vdd vdd', **BUFFER_P)
    device('nmos', 'MBN3', 2500, -200, 'outp_b outp vss vss', **BUFFER_N)
    device('pmos', 'MBP4', 2750, -300, 'set outp_b vdd vdd', **BUFFER_P)
    device('nmos', 'MBN4', 2750, -200, 'set outp_b vss vss', **BUFFER_N)

    # NOR SR latch
    sheet.heading(1900, -120, 'NOR SR latch, both inputs low holds')
    device('pmos', 'MSP1', 2000, 0, 'sq1 reset vdd vdd', **NOR_P)
    device('pmos', 'MSP2', 2000, 150, 'q qb sq1 vdd', **NOR_P)
    device('nmos', 'MSN1', 2000, 300, 'q reset vss vss', **NOR_N)
    device('nmos', 'MSN2', 2250, 300, 'q qb vss vss', **NOR_N)
    device('pmos', 'MSP3', 2500, 0, 'sq2 set vdd vdd', **NOR_P)
    device('pmos', 'MSP4', 2500, 150, 'qb q sq2 vdd', **NOR_P)
    device('nmos', 'MSN3', 2500, 300, 'qb set vss vss', **NOR_N)
    device('nmos', 'MSN4', 2750, 300, 'qb q vss vss', **NOR_N)
    sheet.heading(2000, 420, 'output buffer')
    device('pmos', 'MOP', 2000, 500, 'cmp_q qb vdd vdd', w=1, l=0.13)
    device('nmos', 'MON', 2000, 650, 'cmp_q qb vss vss', w=0.5, l=0.13)

    # wire loads
    sheet.heading(700, 880, 'wire load estimates, about 2 fF per 10 um of local routing')
    for index, (net, value) in enumerate([('tail', '2f'), ('dn1', '1f'), ('dn2', '1f'),
                                      ('outn', '3f'), ('outp', '3f'), ('lclk_b', '3f')]):
        device('cap_cpara', 'CW%d' % (index + 1), 700 + 150 * index, 1000, net + ' vss', c=value)
    return sheet
