# ------------------------------------------------------------------------------
# sense_legs.py    fuse and reference clamp legs
# ------------------------------------------------------------------------------
"""Clamps and replica, gate buffer, leg enable and wire loads."""

from .sheet import Sheet

PORTS = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'leg_en'), ('iopin', 'iread'),
         ('iopin', 'iref'), ('iopin', 'iclamp'), ('iopin', 'fuse'), ('iopin', 'ref_top'),
         ('opin', 'drive'), ('ipin', 'sense')]
CLAMP = dict(w=80, l=1, ng=8)


def build():
    sheet = Sheet('sense_legs', 'fuse and reference clamps with their replica')
    for kind, net in PORTS:
        sheet.port(kind, net)

    # clamps and replica
    sheet.heading(300, -20, 'clamps and replica, matched')
    sheet.note(300, 0, 'W/L 80/1, inversion coefficient 0.2 at 20 uA, ff 125 C')
    sheet.device('nmos', 'MFUSE', 400, 120, 'iread clamp_gate fuse vss', **CLAMP)
    sheet.device('nmos', 'MREF', 600, 120, 'iref clamp_gate ref_top vss', **CLAMP)
    sheet.device('nmos', 'MREPLICA', 800, 120, 'iclamp iclamp knee vss', **CLAMP)
    sheet.device('rppd', 'RX', 800, 260, 'knee vss', w=3, l=78.35)
    sheet.note(830, 250, 'R_x 6.8 k, knee 1.7 V_T')
    sheet.device('cap_cmim', 'CREPLICA', 1000, 260, 'iclamp vss', w=26, l=26)
    sheet.note(1030, 250, 'holds the replica gate against kickback')

    # gate buffer
    sheet.heading(300, 380, 'gate buffer')
    sheet.device('nmos', 'MPLUS', 400, 520, 'first iclamp tail vss', w=8, l=1)
    sheet.device('nmos', 'MMINUS', 600, 520, 'mirror sense tail vss', w=8, l=1)
    sheet.note(300, 450, 'Feedback input sense is tied to drive one level up, so a bench can break the loop.')
    sheet.device('rppd', 'RTAIL', 500, 640, 'tail vss', w=1, l=131.3)
    sheet.note(300, 410, 'Pair at the replica current density on a tail resistor: the tail sits at the')
    sheet.note(300, 430, 'knee, so the tail current is V_K / R_tail without a bias input.')
    sheet.device('pmos', 'MLOAD1', 400, 400, 'first mirror vdd vdd', w=2, l=0.5)
    sheet.device('pmos', 'MLOAD2', 600, 400, 'mirror mirror vdd vdd', w=2, l=0.5)
    sheet.note(880, 380, 'output stage, about 17 uA at tt')
    sheet.device('pmos', 'MOUT', 900, 480, 'drive first vdd vdd', w=16, l=0.5, ng=2)
    sheet.device('rppd', 'RLOAD', 920, 620, 'drive vss', w=1, l=84.85)
    sheet.note(1080, 380, 'Miller 0.38 pF, 12 k nulling resistor: its zero takes the gate line pole')
    sheet.device('cap_cmim', 'CMILLER', 1100, 480, 'first zero', w=16, l=16)
    sheet.device('rppd', 'RZERO', 1100, 600, 'zero drive', w=1, l=47)

    # leg enable
    sheet.heading(300, 760, 'leg enable')
    sheet.device('pmos', 'MINVP', 400, 880, 'leg_off leg_en vdd vdd', w=1, l=0.13)
    sheet.device('nmos', 'MINVN', 400, 1000, 'leg_off leg_en vss vss', w=0.5, l=0.13)
    sheet.note(580, 780, 'Transmission gate, so the gates see the buffer at every corner.')
    sheet.device('nmos', 'MPASSN', 600, 880, 'drive leg_en clamp_gate vss', w=4, l=0.13)
    sheet.device('pmos', 'MPASSP', 600, 1000, 'drive leg_off clamp_gate vdd', w=8, l=0.13)
    sheet.note(780, 780, 'grounds the clamp gates')
    sheet.device('nmos', 'MGROUND', 800, 880, 'clamp_gate leg_off vss vss', w=2, l=0.13)

    # wire loads
    sheet.heading(300, 1100, 'wiring')
    sheet.device('cap_cpara', 'CWGATE', 400, 1200, 'clamp_gate vss', c='20f')
    sheet.device('cap_cpara', 'CWDRIVE', 500, 1200, 'drive vss', c='5f')
    sheet.device('cap_cpara', 'CWFIRST', 600, 1200, 'first vss', c='3f')
    sheet.device('cap_cpara', 'CWREPLICA', 700, 1200, 'iclamp vss', c='10f')
    sheet.note(380, 1260, 'gate line runs across both clamps, about 150 um')
    return sheet
