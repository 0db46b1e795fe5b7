#!/usr/bin/env bash
# Builds and runs the logic bench (Verilator) and the reset test (Icarus).
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/logic
rtl=$root/rtl/cauxo_search.sv

rm -rf "$work"
mkdir -p "$work"
cd "$work"

fail() {
    echo "$1" >&2
    exit 1
}

# Self-checking bench around the crystal model. The search's clock is gated off
# in reset, so only --x-initial-edge turns rst_n's first low value into the
# falling edge that resets the flops.
verilator --lint-only -Wall "$rtl" > lint.log 2>&1 || { cat lint.log >&2; fail "lint of the search failed"; }
verilator --binary --timing --x-initial-edge -j 1 --Mdir verilator --top-module cauxo_search_tb -o cauxo_search_tb \
    "$root/tb/cauxo_search_tb.sv" "$rtl" > verilator_build.log 2>&1 \
    || { tail -n 40 verilator_build.log >&2; fail "the logic bench did not build"; }
./verilator/cauxo_search_tb > bench.log 2>&1 || { tail -n 20 bench.log >&2; fail "the logic bench did not finish"; }
grep "^FAIL" bench.log || true

# The search against the macro's behavioural model
verilator --lint-only -Wall -I"$root/model" --top-module cauxo "$root/model/cauxo.sv" > macro_lint.log 2>&1 \
    || { cat macro_lint.log >&2; fail "lint of the behavioural model failed"; }
verilator --binary --timing --x-initial-edge -j 1 --Mdir macro --top-module cauxo_macro_tb -o cauxo_macro_tb \
    -I"$root/model" "$root/tb/cauxo_macro_tb.sv" "$root/model/cauxo.sv" "$rtl" > macro_build.log 2>&1 \
    || { tail -n 40 macro_build.log >&2; fail "the macro bench did not build"; }
./macro/cauxo_macro_tb > macro.log 2>&1 || { tail -n 20 macro.log >&2; fail "the macro bench did not finish"; }
grep "^FAIL" macro.log || true

# Reset test
iverilog -g2012 -o reset_test.vvp "$root/tb/reset_test.sv" "$rtl" > iverilog.log 2>&1 \
    || { cat iverilog.log >&2; fail "the reset test did not build"; }
vvp -n reset_test.vvp > reset.log 2>&1 || { tail -n 20 reset.log >&2; fail "the reset test did not finish"; }
grep "^unknown output" reset.log || true

# Exactly one figure from each, or the run does not count
for pair in "bench.log failures" "macro.log failures" "reset.log reset_unknowns"; do
    set -- $pair
    count=$(grep -c -E "^$2 = [0-9]+$" "$1" || true)
    [ "$count" = 1 ] || fail "$1 holds $count lines of $2"
done

# The macro's failures count with the bench's
bench_failures=$(sed -n -E 's/^failures = ([0-9]+)$/\1/p' bench.log)
macro_failures=$(sed -n -E 's/^failures = ([0-9]+)$/\1/p' macro.log)
grep -E "^macro_[a-z_]+ = " macro.log
echo "failures = $((bench_failures + macro_failures))"
grep -E "^reset_unknowns = [0-9]+$" reset.log
