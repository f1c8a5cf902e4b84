#!/usr/bin/env bash
# ==============================================================================
# run_vbn_path.sh  Where the supply reaches the tail gate line
# ==============================================================================
# Runs the frozen-LO AC deck three times from the repository root after make:
# as drawn, with the bias block on a clean supply of its own, and with that and
# MT3's gate fed from a copy of vbn.
#   bash doc/review/ripple_ac/run_vbn_path.sh
set -euo pipefail
root=$(pwd)
work=$(mktemp -d)
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$root/doc/review/ripple_ac/frozen_lo_ac.cir" "$work/"
cd "$work"

netlist="$root/build/spice/mixer_core.spice"
cp "$netlist" drawn.spice
sed 's/^XB vcc gnd vbn locm rfcm mixer_bias$/XB vccb gnd vbn locm rfcm mixer_bias\nVb vccb gnd dc 3.3/' "$netlist" > clean_bias.spice
sed 's/^XMT3 et vbn gnd gnd \(.*\)$/XMT3 et vbn3 gnd gnd \1\nEb3 vbn3 gnd vbn gnd 1/' clean_bias.spice > clean_bias_mt3.spice
grep -q '^Vb vccb' clean_bias.spice && grep -q '^Eb3 vbn3' clean_bias_mt3.spice

printf '%-16s %10s %12s %12s\n' netlist frequency if_diff vbn
for name in drawn clean_bias clean_bias_mt3; do
    sed "s/mixer_core.spice/$name.spice/; s/frozen_lo_ac.txt/$name.txt/" frozen_lo_ac.cir > $name.cir
    PDK=ihp-sg13g2 ngspice -b $name.cir > $name.log 2>&1

    # No header line, ten points a decade from 1 Hz
    awk -v name=$name 'NR % 10 == 1 { printf "%-16s %10.0e %12.4e %12.4e\n", name, $1, $2, $4 }' $name.txt
done
rm -rf "$work"
