#!/bin/sh
# ==============================================================================
# run.sh  Startup bench with the extracted bias block in place
# ==============================================================================
# usage: run.sh EXTRACTED.spice [CORNER ...]
# Copies each corner's run folder of `signoff sim signoff/mixer.toml startup
# --schematic`, puts the extracted mixer_bias in place of the schematic's, runs
# the deck on one core and prints the post script's figures beside the
# schematic's.

set -e
root=$(cd "$(dirname "$0")/../../.." && pwd)
extracted=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
shift
sim="$root/build/signoff/mixer.sim.startup"
out=${OUT:-/tmp/bias_startup}
mkdir -p "$out"

for corner in "${@:-tt}"; do
    source="$sim/spec/startup/$corner"
    test -f "$source/run.sp" || { echo "run.sh: no $source/run.sp; run signoff sim first" >&2; exit 2; }
    folder="$out/$corner"
    rm -rf "$folder"
    mkdir -p "$folder"
    cp "$source/run.sp" "$sim/spice/.spiceinit" "$folder/"

    # the schematic's mixer_bias out, the extracted one in
    awk '/^\.subckt mixer_bias /{skip=1} !skip{print} /^\.ends/{if(skip){skip=0}}' "$source/cells.spice" > "$folder/cells.spice"
    grep -q '^\.subckt mixer_bias ' "$folder/cells.spice" && { echo "run.sh: mixer_bias still in cells.spice" >&2; exit 2; }
    cat "$extracted" >> "$folder/cells.spice"

    start=$(date +%s)
    (cd "$folder" && taskset -c "${CORE:-0}" ngspice -b run.sp > run.log 2>&1) || { echo "run.sh: ngspice failed at $corner" >&2; exit 1; }
    echo "$corner: ngspice $(($(date +%s) - start)) s"
    temp=$(sed -n 's/^\.temp //p' "$folder/run.sp")
    (cd "$root" && .venv/bin/python -m flowquad.startup "$folder" --corner "$corner" --temp "$temp") | grep -v '^profile'
    echo "schematic:"
    grep -v '^profile' "$source/post.log"
done
