#!/usr/bin/env python3
# ============================================================================
#  report.py    Result tables of the comparator study
# ============================================================================

import json, os, statistics as st

r = json.load(open(os.path.join(os.path.dirname(os.path.abspath(__file__)), 'results.json')))


def g(k, a, scale=1.0, fmt='{:.3g}'):
    v = r.get(k, {}).get(a)
    return 'none' if v is None else fmt.format(v*scale)


for sc in 'BA':
    print(f'\n## scheme {sc}')
    vals = [r[f'mc_{sc}_{s}']['vd_mv'] for s in range(1, 41) if 'vd_mv' in r.get(f'mc_{sc}_{s}', {})]
    if vals: print(f'offset tt_mm seeds 1..40: n={len(vals)} mean {st.mean(vals):.2f} mV sigma {st.stdev(vals):.2f} mV min {min(vals):.2f} max {max(vals):.2f}')
    print('nominal trip vd (mV) at 4 and 1 mV/us:', g(f'nom_{sc}_4','vd_mv'), g(f'nom_{sc}_1','vd_mv'), ' lat us', g(f'nom_{sc}_4','lat',1e6), g(f'nom_{sc}_1','lat',1e6))
    print('load fF at 1.0 0.8 0.5 0.3 0.1 V:', [g(f'load_{sc}', f'c{k}_ff', -1) for k in ('10','08','05','03','01')])
    for c in ('tt','ss','ff'):
        print(c, 'latency us 10n/100n/1u:', [g(f'lat_{sc}_{c}_{i}n','lat',1e6) for i in (10,100,1000)],
              'delay us:', [g(f'lat_{sc}_{c}_{i}n','dly',1e6) for i in (10,100,1000)],
              'idd uA:', [g(f'lat_{sc}_{c}_{i}n','idd',-1e6) for i in (10,100,1000)])
    for c in ('tt','ss','ff'):
        print(c, 'trip vd mV at 5m 10m .1 .5 1 1.4:', [g(f'trip_{sc}_{c}_{v}m','vd_mv') for v in (5,10,100,500,1000,1400)],
              'lat us:', [g(f'trip_{sc}_{c}_{v}m','lat',1e6) for v in (5,10,100,500,1000,1400)])
    cl = r.get(f'rip_{sc}_clean', {}).get('dly')
    sh = []
    for k in sorted(x for x in r if x.startswith(f'rip_{sc}_') and 'clean' not in x):
        d = r[k].get('dly'); sh.append(None if (d is None or cl is None) else round((d-cl)*1e9, 1))
    print('ripple: clean delay us', cl and cl*1e6, 'shift ns per phase:', sh)
    print('VW pp mV clean/ripple:', g(f'rip_{sc}_clean','vwpp',1e3), [g(k,'vwpp',1e3) for k in sorted(x for x in r if x.startswith(f'rip_{sc}_0'))][:3], 'IIN pp mV ripple:', [g(k,'iinpp',1e3) for k in sorted(x for x in r if x.startswith(f'rip_{sc}_0'))][:3])
