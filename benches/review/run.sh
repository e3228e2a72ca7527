#!/usr/bin/env bash
# Review case decks
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
run_root=${REVIEW_RUN_DIR:-${TMPDIR:-/tmp}/ul12_review}
results=$here/results.txt
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
[ -d "$PDK_ROOT/sky130A" ] || { echo "no sky130A kit in $PDK_ROOT: set PDK_ROOT to the folder that holds it" >&2; exit 1; }

# take gmin and the other simulator options from the sign-off configuration
options=$(python3 "$here/../sizing/run.py" --options) || exit 1
echo "options: $options"

# run each deck in its own folder, bounded
: > "$results"
for deck in "$here"/s[1-6]_*.sp; do
    name=$(basename "$deck" .sp)
    folder=$run_root/$name
    mkdir -p "$folder"
    echo ".option $options" > "$folder/options.spice"
    echo "running $name"
    start=$(date +%s)
    (cd "$folder" && timeout 600 ngspice -b "$deck" > ngspice.log 2>&1) || {
        echo "$name failed, see $folder/ngspice.log" >&2
        exit 1
    }
    echo "  done in $(( $(date +%s) - start )) s"

    # keep the name = value lines
    {
        echo "[$name]"
        awk '/^[a-z_0-9]+ += / { print $1 " = " $3 }' "$folder/ngspice.log"
        echo
    } >> "$results"
done

echo "figures written to $results"
