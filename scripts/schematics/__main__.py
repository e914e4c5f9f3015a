# ------------------------------------------------------------------------------
# __main__.py    rewrites the leaf schematics
# ------------------------------------------------------------------------------
"""Usage: python3 -m scripts.schematics FOLDER [BLOCK ...]"""

import argparse

from . import BLOCKS, write

parser = argparse.ArgumentParser(prog='python3 -m scripts.schematics', description=__doc__)
parser.add_argument('folder', help='where the .sch files go, normally xschem')
parser.add_argument('blocks', nargs='*', metavar='BLOCK', help='default all of %s' % ', '.join(BLOCKS))
arguments = parser.parse_args()
unknown = sorted(set(arguments.blocks) - set(BLOCKS))
if unknown:
    parser.error('unknown block %s' % ', '.join(unknown))
for path in write(arguments.folder, arguments.blocks or BLOCKS):
    print(path)
