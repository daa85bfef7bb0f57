#!/bin/sh
# ============================================================================
#  run_cpu.sh    CPU time of the calling ngspice run
# ============================================================================

# Called from a deck by the shell command, so the ngspice process is found
# by walking up from this shell's parent. Prints nan when there is none.
pid=$PPID
while [ "$pid" -gt 1 ]; do
    set -- $(sed 's/^.*) //' "/proc/$pid/stat")
    if [ "$(cat "/proc/$pid/comm")" = ngspice ]; then
        awk -v used="${12}" -v kernel="${13}" -v tick="$(getconf CLK_TCK)" \
            'BEGIN { printf "run_cpu_s = %.2f\n", (used + kernel) / tick }'
        exit 0
    fi
    pid=$2
done
echo "run_cpu_s = nan"
