#!/usr/bin/env bash
# Runs the d_cosim smoke deck by hand at the typical corner.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/cosim/smoke
library=$root/build/cosim/cauxo_search_cosim.so
smoke=$root/tb/cosim_smoke.spice
deck=${1:-$smoke}

test -f "$library" || { echo "no $library: run make build first" >&2; exit 1; }
mkdir -p "$work"

# Title, kit models and cells, then the deck with $ROOT filled in
{
    head -n 1 "$deck"
    echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
    echo ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    tail -n +2 "$deck" | sed "s#\$ROOT#$root#g"
} > "$work/deck.spice"

cd "$work"
ngspice -b deck.spice > run.log 2>&1 || { tail -n 30 run.log >&2; exit 1; }
if grep -E -q "Error|ERROR|error:" run.log; then
    grep -E "Error|ERROR|error:" run.log >&2
    exit 1
fi

# The smoke deck must print each of its figures once
if [ "$deck" = "$smoke" ]; then
    for name in code fine done weak held_code held_fine load_ohm load_noise; do
        count=$(grep -c -E "^$name = " run.log || true)
        [ "$count" = 1 ] || { echo "run.log holds $count lines of $name" >&2; exit 1; }
    done
fi
grep -E "^[a-z_]+ = " run.log
