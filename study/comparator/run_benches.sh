#!/bin/sh
# ============================================================================
#  run_benches.sh    Regenerates the netlists and runs every bench
# ============================================================================

# ngspice takes timing_core and rows_reset from ../../build/spice, which
# `make views` in the repository root writes
cd "$(dirname "$0")"
python3 gen.py
rm -f results.json
python3 run_all.py nom lat load trip rip
python3 run_all.py mc
python3 report.py
