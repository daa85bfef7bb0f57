#!/usr/bin/env python3
# ============================================================================
#  area.py    Area estimate of a netlist from its units
# ============================================================================

import re, sys

# Every unit is given room for its contacts, spacing and heads, and the sum is
# multiplied by 1.5 for routing. The unit areas in um2 are:
#   MOS        larger of W*L*6 and (W+0.9)*(L+1.2)
#   MiM        (W+1)*(L+1)
#   xhigh_po   (W+1.0)*(L+2.5)
for f in sys.argv[1:]:
    mos = mim = res = 0.0; gates = 0.0; n = 0
    for line in open(f):
        if not line.startswith('X'): continue
        n += 1
        w = re.search(r' w=([\d.]+)', line); l = re.search(r' l=([\d.]+)', line)
        l = float(l.group(1))
        if 'fet' in line: w = float(w.group(1)); gates += w*l; mos += max(w*l*6, (w+0.9)*(l+1.2))
        elif 'cap_mim' in line: w = float(w.group(1)); mim += (w+1)*(l+1)
        else: wr = 0.35 if '0p35' in line else 0.69; res += (wr+1.0)*(l+2.5)
    tot = (mos+mim+res)*1.5
    print(f'{f}: {n} units, gate area {gates:.1f} um2, MOS {mos:.0f}, MiM {mim:.0f}, res {res:.0f}, total x1.5 = {tot:.0f} um2')
