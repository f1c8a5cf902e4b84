#!/usr/bin/env bash
# ==============================================================================
# run_startup_crossings.sh  Startup bench and its faults at the crossings
# ==============================================================================
# Runs from the repository root after make:
#   bash doc/review/crossings/run_startup_crossings.sh [design|headroom|FAULT ...]
# Decks are built as in run_crossings.sh. A fault is planted in a scratch copy
# of the tracked files and make builds its netlist there.
set -euo pipefail
root=$(pwd)
python=$root/.venv/bin/python
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

# ngspice can go on through the control block after a tran stops with a timestep
# error, so the log is searched for solver errors before the post reads any file.
aborts='timestep too small|simulation\(s\) aborted|^Error|error:|cannot open|not found'

run() {
    local bench=$1 source=$2 label=$3 mos=$4 passives=$5 temp=$6 vdd=$7 work start status figures
    work=$(mktemp -d)
    start=$(date +%s.%N)
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
    mkdir -p "$work/build/benches"
    cp "$source/build/benches/headroom_probes.inc" "$work/build/benches/"
    {
        head -n 1 "$root/benches/$bench.sp"
        echo ".lib $models/cornerMOShv.lib mos_$mos"
        echo ".lib $models/cornerRES.lib res_$passives"
        echo ".lib $models/cornerCAP.lib cap_$passives"
        echo ".lib $models/cornerHBT.lib hbt_$passives"
        echo ".temp $temp"
        echo ".param vdd=$vdd"
        echo ".include $source/build/spice/mixer_core.spice"
        tail -n +2 "$root/benches/$bench.sp" | sed "s|\$ROOT|$work|g"
    } > "$work/run.sp"

    status=0
    (cd "$work" && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1) || status=$?
    if [ "$status" -ne 0 ]; then
        figures="FAIL ngspice exit $status"
    elif grep -qiE "$aborts" "$work/run.log"; then
        figures="FAIL ngspice: $(grep -oiE "($aborts).*" "$work/run.log" | head -n 1)"
    elif [ "$bench" = startup ]; then
        # The post reads the passives and temperature from its options; the
        # corner tt only names the table that --res overrides.
        if figures=$("$python" -m flowquad.startup "$work" --corner tt --res "$passives" --temp "$temp" 2>&1); then
            figures=$(echo "$figures" | awk '/^profile/ {if ($4 in set) set[$4] = set[$4] "," $2; else set[$4] = $2}
                /^forced/ {printf " forced_ma=%.3f", $2 * 1e3}
                /^[a-z_0-9]+ = / {printf " %s=%s", $1, $3; if ($1 == "icore_ratio") farthest = $3}
                END {if (farthest != "1.00000") printf " set_by=%s", set[farthest]}')
        else
            figures="FAIL ${figures//$'\n'/ }"
        fi
    else
        figures=$(grep -E '^[a-z_]+ = [-+0-9.eE]+$' "$work/run.log" | awk '{printf " %s=%s", $1, $3}' || true)
        [ -n "$figures" ] || figures="FAIL no figure in run.log"
    fi

    printf '%-22s %-3s %-4s %5s C %4s V %6.1f s %s\n' "$label" "$mos" "$passives" "$temp" "$vdd" \
        "$(awk -v end="$(date +%s.%N)" -v start="$start" 'BEGIN {print end - start}')" "$figures"
    rm -rf "$work"
}

plant() {
    local fault=$1 copy
    copy=$(mktemp -d)
    git ls-files -z | tar --null -T - -cf - | tar -xf - -C "$copy"
    ln -s "$root/.venv" "$copy/.venv"
    (cd "$copy" && git apply "$root/tests/faults/$fault.patch" && make -s -o .venv/ready schematic) >&2 ||
        { echo "cannot plant $fault" >&2; rm -rf "$copy"; exit 2; }
    if cmp -s <(grep -v '^\*' "$copy/build/spice/mixer_core.spice") <(grep -v '^\*' "$root/build/spice/mixer_core.spice"); then
        echo "$fault leaves the netlist unchanged" >&2
        rm -rf "$copy"
        exit 2
    fi
    echo "$copy"
}

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

# slow and cold, fast and hot at low supply, passives against transistors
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

# turn-off of the start-up device: high supply and cold, and fs at both supplies
turnoff="ss wcs -40 3.63
sf wcs -40 3.63
sf bcs -40 3.63
fs wcs -40 3.63
fs bcs -40 3.63
fs wcs -40 2.97
fs bcs -40 2.97"

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

parts=${*:-design headroom startup_disconnected startup_held_on}
for part in $parts; do
    case $part in
    design)
        while read -r mos passives temp vdd; do
            run startup "$root" design "$mos" "$passives" "$temp" "$vdd"
        done <<< "$crossings"$'\n'"$turnoff"
        ;;
    headroom)
        # ss, bcs, -40 C, 3.63 V is in the earlier record and is run again to
        # show that both scripts build the same deck
        while read -r mos passives temp vdd; do
            run headroom "$root" headroom "$mos" "$passives" "$temp" "$vdd"
        done <<< "ss bcs -40 3.63"$'\n'"$turnoff"
        ;;
    *)
        [ -f "tests/faults/$part.patch" ] || { echo "no part or fault $part" >&2; exit 2; }
        copy=$(plant "$part")
        while read -r mos passives temp vdd; do
            run startup "$copy" "$part" "$mos" "$passives" "$temp" "$vdd"
        done <<< "$crossings"$'\n'"$turnoff"
        rm -rf "$copy"
        ;;
    esac
done
