#!/usr/bin/env bash
# ==============================================================================
# run_compare.sh  Short form against the full 1 us ripple transient
# ==============================================================================
# Runs from the repository root after make: bash doc/review/ripple_ac/run_compare.sh
# The full transient takes about 2.5 minutes on one core.
set -euo pipefail
root=$(pwd)
fft="$root/.venv/bin/python -m flowquad.fft"
work=$(mktemp -d)
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$root/build/spice/mixer_core.spice" "$work/"
cp "$root/doc/review/ripple_ac/full_transient.cir" "$root/doc/review/ripple_ac/short_form.cir" "$work/"
cd "$work"

PDK=ihp-sg13g2 ngspice -b full_transient.cir > full.log 2>&1
$fft full1m.txt --window 1e-6 2e-6 --tones 2e9,1e6 --db full_psrr_db=vsup@1e6/vif@1e6

PDK=ihp-sg13g2 ngspice -b short_form.cir > short.log 2>&1
high=$($fft static_hi.txt --window 3e-9 8e-9 --tones 2e9 --mean vif=vif | awk '{print $3}')
low=$($fft static_lo.txt --window 3e-9 8e-9 --tones 2e9 --mean vif=vif | awk '{print $3}')
awk -v high="$high" -v low="$low" 'BEGIN {
    delta = high - low; if (delta < 0) delta = -delta
    printf "short_psrr_db = %.4f\n", 20 * log(0.02 / delta) / log(10) }'
rm -rf "$work"
