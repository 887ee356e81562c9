#!/usr/bin/env python3
"""Ratios of an integrator from its lean extracted netlist (make layout), by a charge model.

Usage: python3 layout/ratios.py build/pex/integrator1.spice (or integrator2.spice)

A wiring capacitance between a top plate (topp, topn) and a node that changes between p1 and p2
adds to the capacitor of that node's group on the same side and subtracts on the other side,
since the top plates are reset to VREF in every p1. A wiring capacitance at an OTA input (gn, gp)
counts only towards the outputs: the DAC and sampling plates come back to the same voltage in
every p1, and the OTA input keeps the charge of both edges. Prints the fractions that the wiring
adds to Ci, Cd and Cs, and the errors of Cd/Ci and Cs/Ci against their unit ratios (a1 and b1 of
integrator1, a2 and c1 of integrator2).
On the first layout it gave +0.279 % and +0.318 %, where a fit of the steps deck gave +0.240 %
and +0.278 % (the layout note).
"""
import collections
import re
import sys

UNIT_FF = 13.98  # 3 um by 3 um cap_cmim at typical: 1.5 fF/um^2 and 0.04 fF/um of edge (kit model)
SCALE = {'f': 1.0, 'a': 1e-3, 'p': 1e3, ' ': 1e15}


def read(path):
    cap = collections.Counter()
    units = collections.Counter()
    for line in open(path):
        t = line.split()
        if not t or t[0][0] not in 'Cc' and 'cap_cmim' not in line:
            continue
        if 'cap_cmim' in line:
            value = UNIT_FF
            units[(t[1], t[2])] += 1
        else:
            m = re.match(r'([\d.eE+-]+)([a-zA-Z]*)', t[3])
            value = float(m.group(1)) * SCALE[(m.group(2).lower() + ' ')[0]]
        cap[(t[1], t[2])] += value
        cap[(t[2], t[1])] += value
    return cap, units


def main():
    cap, units = read(sys.argv[1])

    def c(nodes, other):
        return sum(cap[(n, other)] for n in nodes)

    # integrator1 splits Cs N in bnr and bng, integrator2 has one bn
    first = units[('topn', 'bnr')] > 0
    sampling_n = ('bnr', 'bng') if first else ('bn',)
    names = ('Ci1', 'Cd1', 'Cs1', 'a1', 'b1') if first else ('Ci2', 'Cd2', 'Cs2', 'a2', 'c1')
    units_ci = units[('gn', 'outp')]
    units_cd = units[('topp', 'dpa')] + units[('topp', 'dpb')]
    units_cs = units[('topp', 'bp')]

    side_p, side_n = ('topp', 'gn'), ('topn', 'gp')
    top_p, top_n = ('topp',), ('topn',)
    ci = ((c(side_p, 'outp') - c(side_n, 'outp')) - (c(side_p, 'outn') - c(side_n, 'outn'))) / 2
    cd = ((c(top_p, 'dpa') + c(top_p, 'dpb') - c(top_n, 'dpa') - c(top_n, 'dpb'))
          - (c(top_p, 'dna') + c(top_p, 'dnb') - c(top_n, 'dna') - c(top_n, 'dnb'))) / 2
    # in p2 the sampling plates are one node, about halfway between the branches
    shared = ('bp',) + sampling_n
    cs = (c(top_p, 'bp') - c(top_n, 'bp')) - 0.5 * (sum(c(top_p, x) for x in shared) - sum(c(top_n, x) for x in shared))
    print('wiring adds %s %+.3f %%, %s %+.3f %%, %s %+.3f %%' % (
        names[0], 100 * (ci / (units_ci * UNIT_FF) - 1), names[1], 100 * (cd / (units_cd * UNIT_FF) - 1),
        names[2], 100 * (cs / (units_cs * UNIT_FF) - 1)))
    print('%s error %+.3f %%, %s error %+.3f %%' % (
        names[3], 100 * (cd / ci * units_ci / units_cd - 1), names[4], 100 * (cs / ci * units_ci / units_cs - 1)))


if __name__ == '__main__':
    main()
