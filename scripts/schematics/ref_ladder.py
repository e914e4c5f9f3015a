# ------------------------------------------------------------------------------
# ref_ladder.py    reference ladder, tap switches and bleeder
# ------------------------------------------------------------------------------
"""Six rppd units with dummies, three tap switches, bleeder and wire loads."""

from .sheet import Sheet

PORTS = [('iopin', 'vdd'), ('iopin', 'vss'), ('iopin', 'ref_top'), ('iopin', 'fuse'),
         ('ipin', 'tap_low'), ('ipin', 'tap_norm'), ('ipin', 'tap_high'), ('iopin', 'sel')]
UNIT = dict(w=3, l=11.29)
SWITCH = dict(w=2, l=0.5)
NODES = ['ref_top', 'ladder5', 'ladder4', 'ladder3', 'ladder2', 'ladder1', 'vss']


def build():
    sheet = Sheet('ref_ladder', 'rppd reference ladder, tap switches and bleeder')
    for kind, net in PORTS:
        sheet.port(kind, net)

    # ladder
    sheet.heading(300, -20, 'ladder, 6 units of 1 k, R_ref = 4 units')
    sheet.note(300, 0, 'unit 3u x 11.29u, 33.9 um2')
    sheet.device('rppd', 'RDUMMYTOP', 300, 100, 'vss vss', **UNIT)
    for index in range(6):
        sheet.device('rppd', 'RUNIT%d' % (6 - index), 400 + 100 * index, 100,
                     '%s %s' % (NODES[index], NODES[index + 1]), **UNIT)
    sheet.device('rppd', 'RDUMMYBOTTOM', 1000, 100, 'vss vss', **UNIT)
    sheet.note(300, 160, 'high tap at 6 units, normal at 4, low at 3')

    # tap switches
    sheet.heading(300, 240, 'tap switches')
    sheet.note(300, 260, 'Long channel to keep the 125 C leakage of the two open switches off the taps.')
    sheet.device('nmos', 'MTAPLOW', 400, 380, 'ladder3 tap_low sel vss', **SWITCH)
    sheet.device('nmos', 'MTAPNORM', 600, 380, 'ladder4 tap_norm sel vss', **SWITCH)
    sheet.device('nmos', 'MTAPHIGH', 800, 380, 'ref_top tap_high sel vss', **SWITCH)

    # bleeder
    sheet.heading(300, 480, 'bleeder, 4 R_ref')
    sheet.device('rppd', 'RBLEED', 400, 580, 'fuse sel', w=2, l=123.2)

    # wire loads
    sheet.heading(300, 680, 'wiring')
    sheet.device('cap_cpara', 'CWSEL', 400, 780, 'sel vss', c='10f')
    sheet.device('cap_cpara', 'CWTOP', 500, 780, 'ref_top vss', c='5f')
    sheet.device('cap_cpara', 'CWNORM', 600, 780, 'ladder4 vss', c='5f')
    sheet.device('cap_cpara', 'CWLOW', 700, 780, 'ladder3 vss', c='5f')
    sheet.note(380, 840, 'sel joins three switches and the bleeder, about 80 um')
    return sheet
