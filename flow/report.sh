#!/bin/sh
set -eu
project=$(cd "$(dirname "$0")/.." && pwd)
work=$project/build/flow
results=$work/results/sky130hd/bpsk_modulator/base
reports=$work/reports/sky130hd/bpsk_modulator/base
logs=${SIGNOFF_DIR:-$work}
if [ ! -f "$results/6_final.odb" ]; then
    echo "error: no routed logic in $results; run make flow first" >&2
    exit 1
fi

for corner in slow fast; do
    CORNER=$corner RESULTS="$results" PROJECT="$project" \
        openroad -exit -no_init -threads 1 "$project/flow/timing.tcl" >"$logs/timing_$corner.log" 2>&1 || {
        tail -20 "$logs/timing_$corner.log"
        echo "error: timing at the $corner corner failed" >&2
        exit 1
    }
    grep -E '^(setup|hold)_' "$logs/timing_$corner.log"
done
grep '^cells ' "$logs/timing_slow.log"

# the detailed router writes its marker file empty when it leaves no violation
log=$work/logs/sky130hd/bpsk_modulator/base/5_2_route.log
if [ ! -f "$reports/5_route_drc.rpt" ] || [ ! -f "$reports/drt_antennas.log" ]; then
    echo "error: a routing report is missing in $reports" >&2
    exit 1
fi
drc=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
routed=$(sed -n 's/.*Number of violations = \([0-9]*\).*/\1/p' "$log" | tail -1)
nets=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations.*/\1/p' "$log" | tail -1)
pins=$(sed -n 's/.*ANT-0001\] Found \([0-9]*\) pin violations.*/\1/p' "$log" | tail -1)
if [ -z "$routed" ] || [ -z "$nets" ] || [ -z "$pins" ]; then
    echo "error: no violation counts in $log" >&2
    exit 1
fi
if [ "$routed" -ne "$drc" ]; then
    echo "error: the router counted $routed violations and its report holds $drc" >&2
    exit 1
fi

awk '/^(setup|hold)_slack_/ { found++; if (found == 1 || $3 < worst) worst = $3 } END {
    if (found != 4) exit 1
    print "worst_slack_ns = " worst
}' "$logs"/timing_slow.log "$logs"/timing_fast.log
echo "drc_violations = $drc"
echo "antenna_violations = $nets"
echo "violations = $((drc + nets))"
