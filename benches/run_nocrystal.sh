#!/usr/bin/env bash
# Runs the osc bench at tt with the crystal taken out; the search must end with weak high.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/nocrystal
rm -rf "$work"
mkdir -p "$work"
test -f "$root/build/cosim/cauxo_search_cosim.so" || { echo "no d_cosim library: run make build first" >&2; exit 1; }

# Deck: kit models and cells, the IP's cells, then the osc bench less its crystal and its control block.
# The transient runs past the 16384-clock timeout (16.4 ms at 1 MHz) with a coarser step, because
# nothing oscillates.
{
    echo "* cauxo osc without its crystal, tt"
    echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
    echo ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    echo ".temp 27"
    echo ".param vdd=1.8"
    for cell in "$root"/cells/cauxo_*.spice; do echo ".include $cell"; done
    sed -e '1d' -e '/^\.control/,/^\.endc/d' -e '/^\(Rm\|Lm\|Cm\|C0\) /d' -e "s#\$ROOT#$root#g" "$root/benches/osc.spice"
    cat <<'DECK'
.control
set num_threads=1
save v(vdd) v(xin) v(done) v(weak) v(fine) v(code0) v(code1) v(code2) v(code3) v(code4)
tran 20n 17m
let top = length(time) - 1
let half = v(vdd)[top] / 2
let weak_end = v(weak)[top] gt half
let done_end = v(done)[top] gt half
let fine_end = v(fine)[top] gt half
let code_end = 16 * (v(code4)[top] gt half) + 8 * (v(code3)[top] gt half) + 4 * (v(code2)[top] gt half) + 2 * (v(code1)[top] gt half) + (v(code0)[top] gt half)
meas tran weak_rise_s when v(weak)=0.9 rise=1
print weak_end done_end fine_end code_end
.endc
.end
DECK
} > "$work/deck.spice"

cd "$work"
printf 'set num_threads=1\nset ngbehavior=hsa\n' > .spiceinit
ngspice -b deck.spice > run.log 2>&1 || { tail -n 20 run.log >&2; exit 1; }
if grep -E -q "^(Error|ERROR)|error:" run.log; then grep -E "^(Error|ERROR)|error:" run.log >&2; exit 1; fi
grep -E "^(weak_end|done_end|fine_end|code_end|weak_rise_s) " run.log
