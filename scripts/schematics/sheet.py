# ------------------------------------------------------------------------------
# sheet.py    xschem text writer shared by the leaves
# ------------------------------------------------------------------------------
"""Place ports, devices with a net label on every pin, and notes."""

import inspect
from pathlib import Path

HEADER = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
END_STRIP, INNER_STRIP = 0.34, 0.38
MIN_FINGER = 0.15
PORT_KINDS = ('ipin', 'opin', 'iopin')
PORT_MARGIN, BANNER_GAP = 240, 160

# pin offset, label side
MOS_PINS = ((20, -30, 1), (-20, 0, 0), (20, 30, 1), (20, 0, 1))
TWO_PINS = ((0, -30, 1), (0, 30, 1))


def number(value):
    """Up to four decimals, no trailing zeros."""
    return ('%.4f' % value).rstrip('0').rstrip('.')


def junctions(w, ng):
    """Source and drain areas (um2) and perimeters (um) of a finger array.

    An even finger count puts both outer strips on the source.
    """
    finger = w / ng
    if finger < MIN_FINGER:
        raise ValueError('finger width %su below %su' % (number(finger), MIN_FINGER))
    if ng % 2:
        inner = (ng - 1) / 2
        area = finger * (END_STRIP + inner * INNER_STRIP)
        perimeter = 2 * (finger * (inner + 1) + END_STRIP + inner * INNER_STRIP)
        return area, area, perimeter, perimeter
    inner = (ng - 2) / 2
    source_area = finger * (2 * END_STRIP + inner * INNER_STRIP)
    drain_area = finger * INNER_STRIP / 2 * ng
    source_perimeter = 2 * (finger * (2 + inner) + 2 * END_STRIP + inner * INNER_STRIP)
    drain_perimeter = (finger + INNER_STRIP) * ng
    return source_area, drain_area, source_perimeter, drain_perimeter


def transistor(kind):
    """Attribute writer of a low-voltage MOS device."""
    def attributes(w, l, ng=1, junction=None):
        areas = [number(value) for value in junction or junctions(w, ng)]
        return ('model=sg13_lv_%s w=%su l=%su ng=%d as=%sp ad=%sp ps=%su pd=%su spiceprefix=X'
                % (kind, number(w), number(l), ng, *areas))
    return attributes


def rppd(w, l, body='vss'):
    return 'w=%su l=%su model=rppd body=%s spiceprefix=X b=0 m=1' % (number(w), number(l), body)


def cap_cmim(w, l):
    return 'model=cap_cmim w=%su l=%su m=1 spiceprefix=X' % (number(w), number(l))


def cap_cpara(c):
    return 'model=cparasitic C=%s spiceprefix=X' % c


SYMBOLS = {
    'nmos': ('sym/nmos.sym', MOS_PINS, transistor('nmos')),
    'pmos': ('sym/pmos.sym', MOS_PINS, transistor('pmos')),
    'rppd': ('sg13g2_pr/rppd.sym', TWO_PINS, rppd),
    'cap_cmim': ('sg13g2_pr/cap_cmim.sym', TWO_PINS, cap_cmim),
    'cap_cpara': ('sg13g2_pr/cap_cpara.sym', TWO_PINS, cap_cpara),
}


class Sheet:
    """One leaf schematic, typed out as xschem text."""

    def __init__(self, block, description, heading=0.3, note=0.2):
        if len(description.split()) >= 10:
            raise ValueError('description of %s too long' % block)
        self.block, self.description = block, description
        self.heading_size, self.note_size = heading, note
        self.ports, self.items, self.names = [], [], set()
        self.labels = 0

    def port(self, kind, net):
        if kind not in PORT_KINDS:
            raise ValueError('unknown port kind %s' % kind)
        self.ports.append((kind, net))

    def heading(self, x, y, line):
        self.text(x, y, line, self.heading_size)

    def note(self, x, y, line):
        self.text(x, y, line, self.note_size)

    def text(self, x, y, line, size):
        self.items.append((x, y, 'T {%s} %d %d 0 0 %s %s {}' % (line, x, y, size, size)))

    def label(self, x, y, net, side):
        self.labels += 1
        self.items.append((x, y, 'C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x, y, side, self.labels, net)))

    def device(self, symbol, name, x, y, nets, **sizes):
        """Place one device; nets in symbol pin order, sizes as keywords."""
        if symbol not in SYMBOLS:
            raise ValueError('%s: unknown symbol %s' % (name, symbol))
        path, pins, attributes = SYMBOLS[symbol]
        try:
            inspect.signature(attributes).bind(**sizes)
        except TypeError as error:
            raise ValueError('%s: %s' % (name, error)) from None
        nets = nets.split()
        if len(nets) != len(pins):
            raise ValueError('%s: %d nets for %d pins' % (name, len(nets), len(pins)))
        if name in self.names:
            raise ValueError('%s placed twice' % name)
        self.names.add(name)
        self.items.append((x, y, 'C {%s} %d %d 0 0 {name=%s %s}' % (path, x, y, name, attributes(**sizes))))
        for (dx, dy, side), net in zip(pins, nets):
            self.label(x + dx, y + dy, net, side)

    def render(self):
        """The sheet text: banner and ports left of and above the devices."""
        left = min(x for x, _, _ in self.items) - PORT_MARGIN
        top = min(y for _, y, _ in self.items)
        banner = ('T {%s.sch    %s\ntyped out by scripts/schematics/%s.py, edit the script and not this file}'
                  ' %d %d 0 0 0.4 0.4 {}' % (self.block, self.description, self.block, left, top - BANNER_GAP))
        ports = ['C {%s.sym} %d %d 0 0 {name=p%d lab=%s}' % (kind, left, top + 20 * index, index + 1, net)
                 for index, (kind, net) in enumerate(self.ports)]
        return '\n'.join(HEADER + [banner] + ports + [line for _, _, line in self.items]) + '\n'

    def write(self, folder):
        path = Path(folder) / ('%s.sch' % self.block)
        path.write_text(self.render())
        return path
