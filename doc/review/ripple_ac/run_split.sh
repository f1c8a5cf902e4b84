#!/usr/bin/env bash
# ==============================================================================
# run_split.sh  Ripple figure with one kind of mismatch at a time
# ==============================================================================
# Takes one run folder of the ripple bench, as signoff sim leaves it, and runs
# it again with the mismatch of all devices, then of the MOS, HBT, resistor and
# capacitor models alone. Runs from the repository root.
#   bash doc/review/ripple_ac/run_split.sh build/signoff/mixer.sim.ripple/spec/ripple/slow_hot_ripple_hz_100000000.0_sample_4
set -euo pipefail
root=$(pwd)
run=$1
ripple_hz=$(sed -n 's/^\.param ripple_hz=//p' "$run/run.sp" | head -1)

for kept in all mos hbt res cap; do
    work=$(mktemp -d)
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/run.sp" "$run/cells.spice" "$work/"

    # Typical models for every family but the kept one
    for family in MOSlv:mos MOShv:mos RES:res CAP:cap HBT:hbt; do
        library=${family%%:*}
        [ "$kept" = all ] || [ "$kept" = "${family##*:}" ] || sed -i "/corner$library.lib/s/_mismatch//" "$work/run.sp"
    done

    (cd "$work" && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1)
    printf '%-4s ' "$kept"
    "$root/.venv/bin/python" -m flowquad.ripple "$work" --ripple-hz "$ripple_hz" | grep '^psrr_db'
    rm -rf "$work"
done
