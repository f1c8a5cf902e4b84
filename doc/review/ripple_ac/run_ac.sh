#!/usr/bin/env bash
# ==============================================================================
# run_ac.sh  Frozen-LO supply response at a few frequencies
# ==============================================================================
# Runs from the repository root after make: bash doc/review/ripple_ac/run_ac.sh
set -euo pipefail
root=$(pwd)
work=$(mktemp -d)
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
cp "$root/build/spice/mixer_core.spice" "$root/doc/review/ripple_ac/frozen_lo_ac.cir" "$work/"
(cd "$work" && PDK=ihp-sg13g2 ngspice -b frozen_lo_ac.cir > run.log 2>&1)

# wrdata writes a frequency column before each vector
printf '%10s %12s %12s %12s %12s\n' frequency if_diff vbn locm rfcm
awk 'NR % 10 == 1 { printf "%10.0e %12.4e %12.4e %12.4e %12.4e\n", $1, $2, $4, $6, $8 }' "$work/frozen_lo_ac.txt"
rm -rf "$work"
