# ------------------------------------------------------------------------------
# __init__.py    generators of the five leaf schematics
# ------------------------------------------------------------------------------
"""One module per leaf; each builds its sheet with the shared writer."""

import importlib

BLOCKS = ('sense_legs', 'ref_ladder', 'preamp', 'strongarm', 'clockgen')


def build(block):
    """The sheet of one leaf."""
    return importlib.import_module('%s.%s' % (__name__, block)).build()


def write(folder, blocks=BLOCKS):
    """Type out the given leaves into folder."""
    return [build(block).write(folder) for block in blocks]
