#!/usr/bin/env bash
# Figures of a finished flow run in WORK (build/flow): violations, slack at both corners and power.
set -euo pipefail

work=${1:?usage: figures.sh WORK}
logs=$work/logs/sky130hd/cauxo_search/base
reports=$work/reports/sky130hd/cauxo_search/base

fail() {
    echo "flow: $1" >&2
    exit 1
}

# The number in the last line that holds a tag, which must match the pattern
last_number() {
    local file=$1 tag=$2 pattern=$3 line
    [ -s "$file" ] || fail "$file is missing or empty"
    line=$(grep -F -- "$tag" "$file" | tail -n 1)
    [[ $line =~ $pattern ]] || fail "no figure in the last '$tag' line of $file: '$line'"
    echo "${BASH_REMATCH[1]}"
}

# One match in an STA report, exactly
only_number() {
    local file=$1 pattern=$2 count
    [ -s "$file" ] || fail "$file is missing or empty"
    count=$(grep -c -E "^$pattern [-0-9.]+\$" "$file" || true)
    [ "$count" = 1 ] || fail "$file holds $count lines of '$pattern'"
    last_number "$file" "$pattern" "^$pattern (-?[0-9]+(\.[0-9]+)?)\$"
}

# Internal, switching and leakage power in the Total row of a report_power, in W
power_row() {
    local file=$1 count line number='([0-9]+\.[0-9]+e[-+][0-9]+)'
    [ -s "$file" ] || fail "$file is missing or empty"
    count=$(grep -c -E '^Total ' "$file" || true)
    [ "$count" = 1 ] || fail "$file holds $count Total rows"
    line=$(grep -E '^Total ' "$file")
    [[ $line =~ ^Total\ +$number\ +$number\ +$number\ +$number\ +[0-9.]+%$ ]] \
        || fail "no figures in the Total row of $file: '$line'"
    echo "${BASH_REMATCH[1]} ${BASH_REMATCH[2]} ${BASH_REMATCH[3]}"
}

# The sum of its arguments in W, in nW
nanowatts() {
    awk 'BEGIN { for (i = 1; i < ARGC; i++) sum += ARGV[i]; printf "%.1f", sum * 1e9 }' "$@"
}

routing=$(last_number "$logs/5_2_route.log" DRT-0199 'DRT-0199\] +Number of violations = ([0-9]+)\.')
antenna=$(last_number "$logs/5_2_route.log" ANT-0002 'ANT-0002\] Found ([0-9]+) net violations\.')
[ -f "$reports/5_route_drc.rpt" ] || fail "detailed routing wrote no DRC report"

violations=$((routing + antenna))
declare -A slack
for corner in ss_100C_1v60 ff_n40C_1v95; do
    report=$work/sta/$corner.rpt
    slack[$corner,setup]=$(only_number "$report" 'worst slack max')
    slack[$corner,hold]=$(only_number "$report" 'worst slack min')
    setup_count=$(only_number "$report" 'setup violating endpoints')
    hold_count=$(only_number "$report" 'hold violating endpoints')
    [[ $setup_count$hold_count =~ ^[0-9]+$ ]] || fail "$report gives a count that is not a whole number"
    violations=$((violations + setup_count + hold_count))
done

standby=$(power_row "$work/power/standby.rpt")
active=$(power_row "$work/power/active.rpt")
read -r standby_internal standby_switching standby_leakage <<< "$standby"
read -r active_internal active_switching _ <<< "$active"

echo "flow: $routing routing and $antenna antenna violations"
echo "violations = $violations"
echo "setup_slow_ns = ${slack[ss_100C_1v60,setup]}"
echo "hold_slow_ns = ${slack[ss_100C_1v60,hold]}"
echo "setup_fast_ns = ${slack[ff_n40C_1v95,setup]}"
echo "hold_fast_ns = ${slack[ff_n40C_1v95,hold]}"
echo "standby_leakage_nw = $(nanowatts "$standby_leakage")"
echo "standby_clock_nw = $(nanowatts "$standby_internal" "$standby_switching")"
echo "active_clock_nw = $(nanowatts "$active_internal" "$active_switching")"
