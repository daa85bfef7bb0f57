#!/usr/bin/env python3
# ============================================================================
#  run_all.py    Writes and runs the decks, collects results.json
# ============================================================================

import json, sys, os, benchgen as b, run

HERE = os.path.dirname(os.path.abspath(__file__))
DECKS = os.path.join(HERE, 'decks')
RESULTS = os.path.join(HERE, 'results.json')
os.makedirs(DECKS, exist_ok=True)

SUBS = {'B': 'comparator', 'A': 'comparator_area'}


def decks(groups):
    D = {}
    def add(key, text):
        p = os.path.join(DECKS, f'{key}.sp'); open(p, 'w').write(text); D[key] = p
    if 'mc' in groups:
        for sc, sub in SUBS.items():
            for seed in range(1, 41):
                add(f'mc_{sc}_{seed}', b.ramp(f'offset sample seed {seed} scheme {sc} tt_mm 10 mV', corner='tt_mm', sub=sub, seed=seed))
    if 'nom' in groups:
        for sc, sub in SUBS.items():
            for sl in (4e3, 1e3):
                add(f'nom_{sc}_{int(sl/1e3)}', b.ramp(f'nominal offset scheme {sc} slope {sl/1e3} mV/us', sub=sub, slope=sl))
    if 'lat' in groups:
        for sc, sub in SUBS.items():
            for c in ('tt', 'ss', 'ff'):
                for i in (10e-9, 100e-9, 1e-6):
                    add(f'lat_{sc}_{c}_{int(i*1e9)}n', b.enc(f'encoder {c} {i*1e9:.0f} nA scheme {sc}', corner=c, iin=i, sub=sub))
    if 'trip' in groups:
        for sc, sub in SUBS.items():
            for c in ('tt', 'ss', 'ff'):
                for v in (0.005, 0.01, 0.1, 0.5, 1.0, 1.4):
                    add(f'trip_{sc}_{c}_{int(v*1000)}m', b.ramp(f'trip point {c} {v} V scheme {sc}', corner=c, vcm=v, sub=sub))
    if 'load' in groups:
        for sc, sub in SUBS.items():
            add(f'load_{sc}', b.load(f'load on CT scheme {sc}', sub=sub))
    if 'rip' in groups:
        for sc, sub in SUBS.items():
            for ph in [None] + [k * 6.25 for k in range(8)]:
                key = f'rip_{sc}_' + ('clean' if ph is None else f'{ph:05.2f}')
                add(key, b.enc(f'ripple 100 nA phase {ph} ns scheme {sc}', iin=100e-9, sub=sub, ripple=ph))
    return D


if __name__ == '__main__':
    # groups named on the command line, all of them by default
    groups = sys.argv[1:] or ['nom', 'lat', 'load', 'trip', 'rip', 'mc']
    D = decks(groups)
    res = json.load(open(RESULTS)) if os.path.exists(RESULTS) else {}
    out = run.run_all(list(D.values()))
    for k, p in D.items(): res[k] = out[p]
    json.dump(res, open(RESULTS, 'w'), indent=1, sort_keys=True)
    print('done', len(D))
