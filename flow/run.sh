#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=$root/build/flow
logs=$work/logs/sky130hd/chequad_ctrl/base
reports=$work/reports/sky130hd/chequad_ctrl/base
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "run.sh: FLOW_HOME is not set to the flow" >&2; exit 2; }

# FLOW
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" CHEQUAD_ROOT="$root" \
        NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# FIGURES
# Each figure is the last such line of its report; a missing report or line fails the run.
figure() {
    local name=$1 file=$2 pattern=$3 value
    [ -f "$file" ] || { echo "run.sh: $file is missing" >&2; exit 1; }
    value=$(sed -n -E "s/$pattern/\1/p" "$file" | tail -n 1)
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "run.sh: no $name in $file" >&2; exit 1; }
    figures+=("$name = $value")
}

figures=()
figure route_violations   "$logs/5_2_route.log" '.*DRT-0199\].*Number of violations = ([0-9]+).*'
figure antenna_violations "$logs/5_2_route.log" '.*ANT-0002\].*Found ([0-9]+) net violations.*'
for corner in slow fast; do
    for check in setup hold; do
        figure "${check}_slack_${corner}_ns" "$reports/6_corner_slack.rpt" "^${check}_slack_${corner} = (-?[0-9]+\.[0-9]+)$"
    done
done
figure area_um2 "$logs/6_report.log" '^Design area ([0-9.]+) um\^2.*'

# An unconstrained corner reports an infinite slack.
for line in "${figures[@]}"; do
    value=${line##* = }
    awk -v v="$value" 'BEGIN { exit !(v > -1e6 && v < 1e6) }' || { echo "run.sh: $line is out of range" >&2; exit 1; }
done
printf '%s\n' "${figures[@]}"
