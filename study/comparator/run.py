#!/usr/bin/env python3
# ============================================================================
#  run.py    Parallel ngspice runs and their printed results
# ============================================================================

import subprocess, re, sys, os
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))


def run1(path):
    # decks include their netlists relative to the study folder, so ngspice runs there
    deck = os.path.abspath(path)
    log = deck[:-3] + '.log'
    with open(log, 'w') as f:
        subprocess.run(['ngspice', '-b', deck], stdout=f, stderr=subprocess.STDOUT, cwd=HERE)

    # printed and measured values
    res = {}
    for line in open(log, errors='replace'):
        m = re.match(r'^\s*(\w+)\s*=\s*([-+0-9.eE]+)', line)
        if m:
            try: res[m.group(1).lower()] = float(m.group(2))
            except ValueError: pass
    return path, res


def run_all(paths, jobs=4):
    with ThreadPoolExecutor(jobs) as ex:
        return dict(ex.map(run1, paths))


if __name__ == '__main__':
    for p, r in run_all(sys.argv[1:]).items(): print(p, r)
