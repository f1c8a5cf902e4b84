#!/usr/bin/env bash
# ==============================================================================
# run_full.sh  Full 1 us ripple transient of ripple bench runs
# ==============================================================================
# Takes run folders of the ripple bench at 1 MHz, as signoff sim leaves them,
# and prints each run's rejection from a 10 mV ripple over the window from
# 1 us to 2 us beside the bench's own figure. Exits 1 if any full figure lies
# below the bench's. One run takes about 5 minutes on one core.
#   bash doc/review/ripple_ac/run_full.sh build/signoff/mixer.sim.ripple/spec/ripple/tt_ripple_hz_1000000.0_sample_4
set -euo pipefail
root=$(cd "$(dirname "$0")/../../.." && pwd)
fft="$root/.venv/bin/python -m flowquad.fft"
status=0

for run in "$@"; do
    bench=$(sed -n 's/^psrr_db = //p' "$run/post.log")
    [ -n "$bench" ] || { echo "$run: no psrr_db in post.log"; exit 2; }

    work=$(mktemp -d)
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/cells.spice" "$work/"

    # The bench's own netlist and seed, with the full transient as its control
    sed '/^\.control/,$d' "$run/run.sp" > "$work/full.sp"
    cat >> "$work/full.sp" <<'DECK'
.control
set num_threads=1
alterparam ripple_amp = 10m
reset
tran 5p 2u 1u 5p
linearize
set wr_singlescale
set wr_vecnames
let vif  = v(ifp) - v(ifn)
let vsup = v(vcc)
wrdata full.txt vif vsup
.endc
.end
DECK
    (cd "$work" && PDK=ihp-sg13g2 ngspice -b full.sp > full.log 2>&1)
    full=$($fft "$work/full.txt" --window 1e-6 2e-6 --tones 2e9,1e6 --db full=vsup@1e6/vif@1e6 | sed -n 's/^full = //p')
    rm -rf "$work"
    [ -n "$full" ] || { echo "$run: the full transient gave no figure"; exit 2; }

    verdict=$(awk -v full="$full" -v bench="$bench" 'BEGIN { print (full + 0 >= bench + 0) ? "below" : "ABOVE" }')
    printf '%s bench %.2f full %.2f bench %s full\n' "$(basename "$run")" "$bench" "$full" "$verdict"
    [ "$verdict" = below ] || status=1
done
exit $status
