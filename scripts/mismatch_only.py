# ------------------------------------------------------------------------------
# mismatch_only.py    leaf netlists with mismatch left in one block
# ------------------------------------------------------------------------------
"""Usage: python3 scripts/mismatch_only.py SOURCE_FOLDER TARGET_FOLDER BLOCK[,BLOCK...]

Copies every leaf netlist and sets mm_ok=0 on each kit device of every
block but the named ones, so that a mismatch run draws only their devices.
BLOCK none freezes every block, which gives the systematic part alone, and
BLOCK:XM1+XC1 keeps the mismatch of the devices whose names start so.
"""

import re
import sys
from pathlib import Path

KIT_DEVICES = ('sg13_lv_nmos', 'sg13_lv_pmos', 'rppd', 'cap_cmim')
DEVICE = re.compile(r'^X\S+(\s+\S+)+?\s+(%s)\s' % '|'.join(KIT_DEVICES))


def freeze(text, keep=()):
    """The netlist text with mm_ok=0 on every kit device but those kept."""
    lines = []
    for line in text.splitlines():
        if DEVICE.match(line) and not line.split()[0].startswith(tuple(keep) or ('\0',)):
            if 'mm_ok=' in line:
                raise ValueError('mm_ok already set: %s' % line)
            line += ' mm_ok=0'
        lines.append(line)
    return '\n'.join(lines) + '\n'


def selection(blocks):
    """Block name to the device prefixes it keeps, () for the whole block."""
    if blocks == 'none':
        return {}
    chosen = {}
    for item in blocks.split(','):
        block, _, devices = item.partition(':')
        chosen[block] = tuple(devices.split('+')) if devices else ()
    return chosen


def main(source, target, blocks):
    netlists = sorted(Path(source).glob('*.spice'))
    chosen = selection(blocks)
    missing = sorted(set(chosen) - {path.stem for path in netlists})
    if missing:
        raise SystemExit('mismatch_only: no netlist of %s in %s' % (', '.join(missing), source))
    Path(target).mkdir(parents=True, exist_ok=True)
    for path in netlists:
        text = path.read_text()
        if path.stem not in chosen:
            text = freeze(text)
        elif chosen[path.stem]:
            text = freeze(text, chosen[path.stem])
        (Path(target) / path.name).write_text(text)


if __name__ == '__main__':
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
