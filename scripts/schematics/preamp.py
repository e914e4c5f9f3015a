# ------------------------------------------------------------------------------
# preamp.py    capacitive-reset CDS preamplifier
# ------------------------------------------------------------------------------
"""Bias, replica, OTA, two half circuits and the dummy capacitor ring."""

from .sheet import Sheet

PORTS = [('iopin', 'vdd'), ('iopin', 'vss'), ('iopin', 'ibias'), ('ipin', 'rst_n'),
         ('ipin', 'inp'), ('ipin', 'inn'), ('opin', 'outp'), ('opin', 'outn'),
         ('ipin', 'phi1'), ('ipin', 'phi1_b'), ('ipin', 'phi1a'), ('ipin', 'phi1a_b'),
         ('ipin', 'phi2'), ('ipin', 'phi2_b'), ('ipin', 'phi2a'), ('ipin', 'phi2a_b'),
         ('iopin', 'hold_outp'), ('iopin', 'hold_outn'), ('iopin', 'cmfb'), ('iopin', 'cc_cmfb'),
         ('iopin', 'rst_cmfb')]
PAIR_L, CASCODE_L, LOAD_L = 0.5, 0.5, 1
UNIT_CAP = dict(w=4.03, l=4.03)
UNIT_RESISTOR = dict(w=0.5, l=96)       # 50 kOhm bias resistors
DIVIDER_RESISTOR = dict(w=0.5, l=12)   # 6.25 kOhm: oref settles within the first SETTLE


def cap(sheet, name, x, y, top, bottom):
    sheet.device('cap_cmim', name, x, y, '%s %s' % (top, bottom), **UNIT_CAP)


def chain(sheet, prefix, x, y, nets, unit=UNIT_RESISTOR):
    for index, (upper, lower) in enumerate(zip(nets, nets[1:])):
        sheet.device('rppd', '%s%d' % (prefix, index + 1), x + 100 * index, y, '%s %s' % (upper, lower), **unit)


def bias(sheet, x, y):
    sheet.heading(x, y - 80, 'bias, every device in 2u fingers at 1 uA (NMOS) or 2 uA (PMOS) a finger')
    sheet.device('nmos', 'Mbn', x, y, 'ibias ibias vss vss', w=20, l=2, ng=10)
    sheet.note(x - 60, y + 50, 'ibias diode, 10 uA')
    sheet.device('nmos', 'Mbm', x + 200, y, 'pbias ibias vss vss', w=3.4, l=2, ng=2)
    sheet.device('pmos', 'Mbp', x + 400, y, 'pbias pbias vdd vdd', w=2, l=1)
    sheet.note(x + 140, y + 50, '2 uA into the tail diode')
    sheet.device('pmos', 'Mcb', x + 600, y, 'vcasc pbias vdd vdd', w=2, l=1)
    chain(sheet, 'Rc', x + 700, y, ['vcasc', 'vc1', 'nc'])
    sheet.device('nmos', 'Mcd', x + 1000, y, 'nc nc vss vss', w=2, l=CASCODE_L)
    sheet.note(x + 560, y + 50, 'cascode gate = Vgs + 2 uA x 100k, so the')
    sheet.note(x + 560, y + 65, 'bottom loads keep about 0.2 V')

    sheet.heading(x, y + 170, 'summing-node reference xref = vdd - 0.3 V - Vsg')
    sheet.device('nmos', 'Mnx', x, y + 250, 'xref ibias vss vss', w=6, l=2, ng=3)
    chain(sheet, 'Rx', x + 100, y + 250, ['vdd', 'vx1', 'tx'])
    sheet.device('pmos', 'Mpx', x + 450, y + 250, 'xref xref tx tx', w=3, l=PAIR_L)
    sheet.note(x - 40, y + 300, 'Mpx runs at the pair current density, so the')
    sheet.note(x - 40, y + 315, 'tail keeps the drop across Rx at every corner')

    sheet.heading(x, y + 420, 'output reference oref = 5/12 vdd, 16 uA')
    taps = ['vo%d' % index for index in range(1, 12)]
    taps[6] = 'oref'
    chain(sheet, 'Ro', x, y + 500, ['vdd'] + taps + ['vss'], DIVIDER_RESISTOR)
    sheet.note(x - 40, y + 550, 'drives capacitors only, but recharges the Cs and C2 plates every cycle')
    sheet.note(x - 40, y + 565, 'and must settle before the first reset ends: 18 kOhm source')


def replica(sheet, x, y):
    sheet.heading(x, y - 80, 'replica half at 1/12, sets vbias')
    sheet.device('pmos', 'Mtr', x, y, 'tailr pbias vdd vdd', w=2, l=1)
    sheet.device('pmos', 'Mpr', x + 200, y, 'vbias xref tailr tailr', w=2, l=PAIR_L)
    sheet.device('nmos', 'Mcr', x + 200, y + 150, 'vbias vcasc nr vss', w=2, l=CASCODE_L)
    sheet.device('nmos', 'Mnr', x + 200, y + 300, 'nr vbias vss vss', w=2, l=LOAD_L)
    sheet.note(x + 260, y + 300, 'cascoded diode, so Mnr sits at the')
    sheet.note(x + 260, y + 315, 'drain voltage of the OTA loads')


def ota(sheet, x, y):
    sheet.heading(x, y - 80, 'OTA')
    sheet.device('pmos', 'Mtail', x, y, 'tail pbias vdd vdd', w=48, l=1, ng=24)
    sheet.note(x - 40, y + 50, '48 uA, L = 1u for a low vdsat')
    sheet.device('pmos', 'M1', x + 200, y, 'outp xp tail tail', w=24, l=PAIR_L, ng=12)
    sheet.device('pmos', 'M2', x + 400, y, 'outn xn tail tail', w=24, l=PAIR_L, ng=12)
    sheet.note(x + 160, y + 50, 'pair in its own well, weak inversion')
    sheet.device('nmos', 'M7', x + 200, y + 150, 'outp vcasc sp vss', w=24, l=CASCODE_L, ng=12)
    sheet.device('nmos', 'M8', x + 400, y + 150, 'outn vcasc sn vss', w=24, l=CASCODE_L, ng=12)
    sheet.note(x + 160, y + 200, 'cascodes lift the load output resistance')
    sheet.note(x + 160, y + 215, 'far above that of the pair')
    sheet.device('nmos', 'M3', x + 200, y + 300, 'sp vbias vss vss', w=12, l=LOAD_L, ng=6)
    sheet.device('nmos', 'M4', x + 400, y + 300, 'sn vbias vss vss', w=12, l=LOAD_L, ng=6)
    sheet.device('nmos', 'M5', x + 600, y + 300, 'sp cmfb vss vss', w=12, l=LOAD_L, ng=6)
    sheet.device('nmos', 'M6', x + 800, y + 300, 'sn cmfb vss vss', w=12, l=LOAD_L, ng=6)
    sheet.note(x + 160, y + 350, 'fixed and CMFB loads share the current equally')
    sheet.device('pmos', 'Mrp', x + 1000, y, 'rst rst_n vdd vdd', w=0.5, l=0.13)
    sheet.device('nmos', 'Mrn', x + 1000, y + 150, 'rst rst_n vss vss', w=0.3, l=0.13)
    sheet.device('pmos', 'Mrp2', x + 1100, y, 'rst_d_n rst vdd vdd', w=0.5, l=0.13)
    sheet.device('nmos', 'Mrn2', x + 1100, y + 150, 'rst_d_n rst vss vss', w=0.3, l=0.13)
    sheet.note(x + 960, y - 80, 'reset inverters, the second one late so the')
    sheet.note(x + 960, y - 65, 'diode opens before Cc returns to the output')
    sheet.device('nmos', 'R5n', x + 1300, y, 'outp rst outn vss', w=1, l=0.13)
    sheet.device('pmos', 'R5p', x + 1300, y + 150, 'outp rst_n outn vdd', w=1, l=0.13)
    sheet.device('nmos', 'R4', x + 1450, y, 'outp rst rst_cmfb vss', w=2, l=0.13)
    sheet.note(x + 1240, y + 200, 'in reset the outputs are shorted onto the CMFB gate, so the')
    sheet.note(x + 1240, y + 215, 'OTA balances itself and no current reaches a reference')
    sheet.note(x + 1240, y + 245, 'rst_cmfb is tied to cmfb outside, a loop break for the bench')


def half(sheet, side, first, second, output, x, y):
    """One half circuit with its switched-capacitor CMFB."""
    summing, hold, sampled, feedback = 'x' + side, 'h' + side, 'a' + side, 'b' + side
    hold_output = 'hold_out' + side
    top, bottom, cmfb = 's%s_t' % side, 's%s_b' % side, 'c' + side
    sheet.heading(x, y - 80, '%s half' % side)
    sheet.device('nmos', 'S1' + side, x, y, f'{first} phi1 {sampled} vss', w=1, l=0.13)
    sheet.device('nmos', 'S2' + side, x + 150, y, f'{second} phi2 {sampled} vss', w=1, l=0.13)
    sheet.note(x - 40, y + 50, 'input switches open after the summing-node switches')
    for index in range(8):
        cap(sheet, 'C1%s%d' % (side, index), x + 300 + 80 * index, y, summing, sampled)
    sheet.device('nmos', 'S3' + side, x, y + 200, f'oref phi1 {feedback} vss', w=0.5, l=0.13)
    sheet.device('nmos', 'S4' + side, x + 150, y + 200, f'{output} phi2 {feedback} vss', w=0.5, l=0.13)
    sheet.device('pmos', 'S5' + side, x + 300, y + 200, f'{output} phi2_b {feedback} vdd', w=1, l=0.13)
    sheet.note(x + 110, y + 250, 'full-swing feedback switch')
    cap(sheet, 'C2' + side, x + 450, y + 200, summing, feedback)
    cap(sheet, 'Ch%s0' % side, x + 550, y + 200, hold, hold_output)
    cap(sheet, 'Ch%s1' % side, x + 630, y + 200, hold, hold_output)
    sheet.note(x + 510, y + 250, 'output plates tied to the output outside')
    sheet.device('nmos', 'S6' + side, x + 800, y + 200, f'{hold} phi1a {summing} vss', w=1, l=0.13)
    sheet.note(x + 740, y + 250, '1u for a pole above 1 GHz')
    sheet.device('nmos', 'S7' + side, x + 950, y + 200, f'xref phi2a {hold} vss', w=0.5, l=0.13)
    sheet.note(x + 900, y + 250, 'precharge sets the summing-node level')

    sheet.note(x - 40, y + 330, 'switched-capacitor CMFB, Cs = 2 Cc so a refresh removes 2/3 of the error')
    cap(sheet, 'Cc%s0' % side, x, y + 400, 'cc_cmfb', cmfb)
    sheet.device('nmos', 'R6n' + side, x - 300, y + 400, f'{output} rst_d_n {cmfb} vss', w=1, l=0.13)
    sheet.device('pmos', 'R6p' + side, x - 300, y + 550, f'{output} rst {cmfb} vdd', w=1, l=0.13)
    sheet.device('nmos', 'R2' + side, x - 150, y + 400, f'oref rst {cmfb} vss', w=0.5, l=0.13)
    sheet.note(x - 340, y + 600, 'Cc leaves the output in reset and')
    sheet.note(x - 340, y + 615, 'is preset to oref - cmfb')
    cap(sheet, 'Cs%s0' % side, x + 100, y + 400, bottom, top)
    cap(sheet, 'Cs%s1' % side, x + 180, y + 400, bottom, top)
    sheet.device('nmos', 'S8' + side, x + 300, y + 400, f'oref phi1 {top} vss', w=0.5, l=0.13)
    sheet.device('nmos', 'S9' + side, x + 450, y + 400, f'vbias phi1 {bottom} vss', w=0.5, l=0.13)
    sheet.device('nmos', 'S10' + side, x + 600, y + 400, f'{cmfb} phi2 {top} vss', w=0.5, l=0.13)
    sheet.device('nmos', 'S11' + side, x + 750, y + 400, f'cmfb phi2 {bottom} vss', w=0.5, l=0.13)
    sheet.device('nmos', 'R1' + side, x + 900, y + 400, f'xref rst {summing} vss', w=0.5, l=0.13)
    sheet.device('nmos', 'R3' + side, x + 1050, y + 400, f'xref rst {hold} vss', w=0.5, l=0.13)
    sheet.note(x + 860, y + 450, 'reset presets the hold island')


def dummies(sheet, x, y, count):
    sheet.heading(x - 40, y - 80, 'dummies of the C1, C2 and hold array, both plates on vss')
    for index in range(count):
        cap(sheet, 'Cd%d' % index, x + 80 * (index % 11), y + 100 * (index // 11), 'vss', 'vss')


def build():
    sheet = Sheet('preamp', 'capacitive-reset CDS preamplifier', heading=0.25, note=0.15)
    for kind, net in PORTS:
        sheet.port(kind, net)
    bias(sheet, 200, -100)
    replica(sheet, 1600, -100)
    ota(sheet, 2200, -100)
    half(sheet, 'p', 'inp', 'inn', 'outp', 200, 900)
    half(sheet, 'n', 'inn', 'inp', 'outn', 200, 1600)
    dummies(sheet, 200, 2300, 26)
    return sheet
