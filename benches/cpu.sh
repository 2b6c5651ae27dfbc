#!/bin/sh
# CPU seconds of the ngspice run that calls this, from /proc, since ngspice prints only elapsed time.
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm)" != ngspice ]; do
    pid=$(awk '{ print $4 }' /proc/$pid/stat)
done
[ "$pid" -gt 1 ] || { echo "cpu.sh: no ngspice above this shell" >&2; exit 1; }
awk -v tick="$(getconf CLK_TCK)" '{ printf "cpu_s = %.1f\n", ($14 + $15) / tick }' /proc/$pid/stat
