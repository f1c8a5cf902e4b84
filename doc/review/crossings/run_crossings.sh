#!/usr/bin/env bash
# ==============================================================================
# run_crossings.sh  Benches once at the corner crossings, outside CI
# ==============================================================================
# Runs from the repository root after make: bash doc/review/crossings/run_crossings.sh
# The deck is built as signoff builds it: model sections, .temp, .param vdd and
# the schematic netlist ahead of the bench, with $ROOT pointing at a scratch copy.
set -euo pipefail
root=$(pwd)
python=$root/.venv/bin/python
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

run() {
    local bench=$1 mos=$2 passives=$3 temp=$4 vdd=$5 seed=${6:-} work suffix=""
    [ -n "$seed" ] && suffix=_mismatch
    work=$(mktemp -d)
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
    mkdir -p "$work/build/benches"
    cp "$root/build/benches/headroom_probes.inc" "$work/build/benches/"
    {
        head -n 1 "$root/benches/$bench.sp"
        echo ".lib $models/cornerMOShv.lib mos_$mos$suffix"
        echo ".lib $models/cornerRES.lib res_$passives$suffix"
        echo ".lib $models/cornerCAP.lib cap_$passives$suffix"
        echo ".lib $models/cornerHBT.lib hbt_$passives$suffix"
        [ -n "$seed" ] && echo ".option seed=$seed"
        echo ".temp $temp"
        echo ".param vdd=$vdd"
        echo ".include $root/build/spice/mixer_core.spice"
        tail -n +2 "$root/benches/$bench.sp" | sed "s|\$ROOT|$work|g"
    } > "$work/run.sp"
    (cd "$work" && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1)
    printf '%-16s %-3s %-4s %5s C %4s V %3s ' "$bench" "$mos" "$passives" "$temp" "$vdd" "$seed"
    { grep -E '^[a-z_]+ = [-+0-9.eE]+$' "$work/run.log" || true; } | awk '{printf " %s=%s", $1, $3}'
    if [ "$bench" = conversion ]; then
        "$python" -m flowquad.fft "$work/conversion.txt" --window 5e-9 10e-9 --tones 2e9,2.4e9 \
            --db gain_db=vif@4e8/vrf@2.4e9 --mean icore_ma=icore_ma | awk '{printf " %s=%.4g", $1, $3}'
    fi
    echo
    rm -rf "$work"
}

# slow and cold, fast and hot at low supply, then passives against transistors
crossings="ss wcs -40 2.97
ff bcs 125 2.97
ss bcs 125 2.97
ss bcs 125 3.63
ss bcs -40 2.97
ss bcs -40 3.63
ff wcs -40 2.97
ff wcs -40 3.63
ff wcs 125 2.97
ff wcs 125 3.63"

for bench in headroom conversion; do
    while read -r mos passives temp vdd; do
        run "$bench" "$mos" "$passives" "$temp" "$vdd"
    done <<< "$crossings"
done

# tail drain under mismatch where it is least, 30 samples each
for condition in "ss wcs 125 2.97" "ss bcs 125 2.97"; do
    for seed in $(seq 1 30); do
        run headroom $condition "$seed"
    done
done
