#!/bin/sh
# ============================================================================
# cpu_seconds.sh   CPU time of the ngspice run that calls it
# ============================================================================
# ngspice's own rusage gives its analysis time from the wall clock, which
# grows with the load of the machine; the kernel's user and system time of
# the process does not. The leading newline ends the progress line that
# ngspice leaves open on the same stream.
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm)" != ngspice ]; do
  pid=$(awk '{ print $4 }' /proc/$pid/stat)
done
[ "$(cat /proc/$pid/comm)" = ngspice ] || { echo "cpu_seconds: no ngspice above $PPID" >&2; exit 1; }
awk -v hz="$(getconf CLK_TCK)" '{ printf "\ncpu_seconds = %.2f\n", ($14 + $15) / hz }' /proc/$pid/stat
