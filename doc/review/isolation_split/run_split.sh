#!/usr/bin/env bash
# ==============================================================================
# run_split.sh  LO feedthrough with MOS-only and HBT-only mismatch
# ==============================================================================
# Runs from the repository root after make: bash doc/review/isolation_split/run_split.sh
set -euo pipefail
root=$(pwd)
work=$(mktemp -d)
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"

deck() {
    local mos=$1 hbt=$2 seed=$3
    sed -e "s|@MOS@|$mos|" -e "s|@HBT@|$hbt|" -e "s|@SEED@|$seed|" \
        -e "s|@NETLIST@|$root/build/spice/mixer_core.spice|" \
        "$root/doc/review/isolation_split/feedthrough_tt.cir"
}

for split in "all mos_tt_mismatch hbt_typ_mismatch" "mos mos_tt_mismatch hbt_typ" "hbt mos_tt hbt_typ_mismatch"; do
    set -- $split
    printf '%-4s' "$1"
    for seed in $(seq 1 12); do
        deck "$2" "$3" "$seed" > "$work/run.cir"
        (cd "$work" && PDK=ihp-sg13g2 ngspice -b run.cir > run.log 2>&1)
        "$root/.venv/bin/python" -m flowquad.fft "$work/feedthrough.txt" --window 3e-9 8e-9 \
            --tones 2e9 --db lo_if_db=vlo@2e9/vif@2e9 | awk '{printf " %5.1f", $3}'
    done
    echo
done
rm -rf "$work"
