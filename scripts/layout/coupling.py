#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# coupling.py    wiring capacitance of two mirrored nets
# ------------------------------------------------------------------------------

import argparse
import re
import sys

SCALE = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'a': 1e-18}

NUMBER = re.compile(r'^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$')


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError('not a value: %s' % text)
    number, unit = match.groups()
    unit = unit.lower()
    if unit.startswith('meg'):
        return float(number) * 1e6
    if unit[:1] in SCALE:
        return float(number) * SCALE[unit[0]]
    if unit == '':
        return float(number)
    raise NetlistError('unknown unit in %s' % text)


def capacitors(path):
    """Every two-terminal C line of a netlist as (net, net, farad)."""
    found = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or not words[0][0] in 'cC':
                continue
            if len(words) < 4:
                raise NetlistError('%s:%d: short capacitor line' % (path, number))
            try:
                farad = value(words[3])
            except NetlistError as error:
                raise NetlistError('%s:%d: %s' % (path, number, error)) from error
            found.append((words[1], words[2], farad))
    if not found:
        raise NetlistError('%s holds no capacitor' % path)
    return found


def mirror(net, nets):
    """The net of the other half: the last p or n before the end or an underscore swapped."""
    for index in range(len(net) - 1, -1, -1):
        if net[index] in 'pn' and (index == len(net) - 1 or net[index + 1] == '_'):
            other = net[:index] + ('n' if net[index] == 'p' else 'p') + net[index + 1:]
            if other in nets:
                return other
    return net


def table(path, first, second):
    """Coupling of every partner onto first and second, in fF, with the mirrored difference."""
    pairs = capacitors(path)
    nets = {net for a, b, _ in pairs for net in (a, b)}
    for net in (first, second):
        if net not in nets:
            raise NetlistError('%s has no capacitor on %s' % (path, net))
    onto = {first: {}, second: {}}
    for a, b, farad in pairs:
        for net, partner in ((a, b), (b, a)):
            if net in onto:
                onto[net][partner] = onto[net].get(partner, 0.0) + farad * 1e15
    rows = []
    for partner in sorted(set(onto[first]) | set(onto[second])):
        if partner in (first, second):
            continue
        image = mirror(partner, nets)
        on_first = onto[first].get(partner, 0.0)
        on_second = onto[second].get(image, 0.0)
        rows.append((partner, image, on_first, on_second, on_first - on_second))
    return rows, sum(onto[first].values()), sum(onto[second].values()), onto[first].get(second, 0.0)


def worst_lines(path, nodes, lines):
    """For each node, the line that couples most onto it and its sum in fF."""
    pairs = capacitors(path)
    nets = {net for a, b, _ in pairs for net in (a, b)}
    for net in nodes:
        if net not in nets:
            raise NetlistError('%s has no capacitor on %s' % (path, net))
    summed = {}
    for a, b, farad in pairs:
        for node, line in ((a, b), (b, a)):
            if node in nodes and line in lines:
                summed[node, line] = summed.get((node, line), 0.0) + farad * 1e15
    worst = {}
    for node in nodes:
        found = [(summed[node, line], line) for line in lines if (node, line) in summed]
        worst[node] = max(found) if found else (0.0, '')
    return {node: (line, femto) for node, (femto, line) in worst.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description='Wiring capacitance of two mirrored nets')
    parser.add_argument('netlist')
    parser.add_argument('first', nargs='?')
    parser.add_argument('second', nargs='?')
    parser.add_argument('--nets', default='', help='partners to list, with commas (default all)')
    parser.add_argument('--nodes', default='', help='nodes to check against --lines, with commas')
    parser.add_argument('--lines', default='', help='switching lines, with commas')
    args = parser.parse_args(argv)

    # Largest switching line onto each node
    if args.nodes or args.lines:
        nodes = [net for net in args.nodes.split(',') if net]
        lines = [net for net in args.lines.split(',') if net]
        if not nodes or not lines:
            print('coupling.py: --nodes and --lines go together', file=sys.stderr)
            return 2
        try:
            worst = worst_lines(args.netlist, nodes, lines)
        except (OSError, NetlistError) as error:
            print('coupling.py: %s' % error, file=sys.stderr)
            return 2
        print('%-12s %-12s %9s' % ('node', 'line', 'fF'))
        for node in nodes:
            line, femto = worst[node]
            print('%-12s %-12s %9.3f' % (node, line or '-', femto))
        print('worst_line_fF = %.3f' % max(femto for _, femto in worst.values()))
        return 0
    if args.second is None:
        parser.error('two nets, or --nodes and --lines')
    try:
        rows, total_first, total_second, mutual = table(args.netlist, args.first, args.second)
    except (OSError, NetlistError) as error:
        print('coupling.py: %s' % error, file=sys.stderr)
        return 2
    wanted = [net for net in args.nets.split(',') if net]
    print('%-12s %-12s %9s %9s %10s' % ('partner', 'image', args.first, args.second, 'difference'))
    for partner, image, on_first, on_second, difference in rows:
        if wanted and partner not in wanted:
            continue
        print('%-12s %-12s %9.3f %9.3f %+10.3f' % (partner, image, on_first, on_second, difference))
    print('%s_total_fF = %.3f' % (args.first, total_first))
    print('%s_total_fF = %.3f' % (args.second, total_second))
    print('%s_%s_fF = %.3f' % (args.first, args.second, mutual))
    print('total_difference_fF = %.3f' % (total_first - total_second))
    return 0


if __name__ == '__main__':
    sys.exit(main())
