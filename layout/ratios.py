#!/usr/bin/env python3
"""Ratios of the first integrator from its lean extracted netlist (make layout), by a charge model.

Usage: python3 layout/ratios.py build/pex/integrator1.spice

A wiring capacitance between a top plate (topp, topn) and a node that changes between p1 and p2
adds to the capacitor of that node's group on the same side and subtracts on the other side,
since the top plates are reset to VREF in every p1. A wiring capacitance at an OTA input (gn, gp)
counts only towards the outputs: the DAC and sampling plates come back to the same voltage in
every p1, and the OTA input keeps the charge of both edges. Prints the fractions that the wiring
adds to Ci1, Cd1 and Cs1, and the errors of a1 = Cd1/Ci1 and b1 = Cs1/Ci1 against 0.3.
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
    for line in open(path):
        t = line.split()
        if not t or t[0][0] not in 'Cc' and 'cap_cmim' not in line:
            continue
        if 'cap_cmim' in line:
            value = UNIT_FF
        else:
            m = re.match(r'([\d.eE+-]+)([a-zA-Z]*)', t[3])
            value = float(m.group(1)) * SCALE[(m.group(2).lower() + ' ')[0]]
        cap[(t[1], t[2])] += value
        cap[(t[2], t[1])] += value
    return cap


def main():
    cap = read(sys.argv[1])

    def c(nodes, other):
        return sum(cap[(n, other)] for n in nodes)

    side_p, side_n = ('topp', 'gn'), ('topn', 'gp')
    top_p, top_n = ('topp',), ('topn',)
    ci = ((c(side_p, 'outp') - c(side_n, 'outp')) - (c(side_p, 'outn') - c(side_n, 'outn'))) / 2
    cd = ((c(top_p, 'dpa') + c(top_p, 'dpb') - c(top_n, 'dpa') - c(top_n, 'dpb'))
          - (c(top_p, 'dna') + c(top_p, 'dnb') - c(top_n, 'dna') - c(top_n, 'dnb'))) / 2
    # in p2 the sampling plates bp, bnr and bng are one node, about halfway between the branches
    shared = ('bp', 'bnr', 'bng')
    cs = (c(top_p, 'bp') - c(top_n, 'bp')) - 0.5 * (sum(c(top_p, x) for x in shared) - sum(c(top_n, x) for x in shared))
    print('wiring adds Ci1 %+.3f %%, Cd1 %+.3f %%, Cs1 %+.3f %%' % (
        100 * (ci / (100 * UNIT_FF) - 1), 100 * (cd / (30 * UNIT_FF) - 1), 100 * (cs / (30 * UNIT_FF) - 1)))
    print('a1 error %+.3f %%, b1 error %+.3f %%' % (100 * (cd / ci / 0.3 - 1), 100 * (cs / ci / 0.3 - 1)))


if __name__ == '__main__':
    main()
