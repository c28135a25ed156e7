#!/usr/bin/env bash
set -uo pipefail

iverilog=/usr/local/bin/iverilog
vvp=/usr/local/bin/vvp
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
status=0

# Prints the one line of a log that matches a pattern; none or several fail the bench.
one_line() {
    local pattern=$1 log=$2 lines
    lines=$(grep -E "$pattern" "$log" 2>/dev/null)
    if [ -z "$lines" ] || [ "$(printf '%s\n' "$lines" | wc -l)" != 1 ]; then
        echo "logic.sh: no single line matching '$pattern' in $log" >&2
        return 1
    fi
    printf '%s\n' "$lines"
}

# LOGIC BENCH AROUND THE MODEL
build/bin/logic_bench > "$work/logic_bench.log" 2>&1 || {
    echo "logic.sh: the logic bench exited with $?, see $work/logic_bench.log" >&2; status=1; }
grep -E '^(PASS|FAIL) ' "$work/logic_bench.log"
one_line '^failures = [0-9]+$' "$work/logic_bench.log" || status=1

# BEHAVIOURAL BENCHES IN ICARUS
for bench in sequence band_search; do
    rm -f "$work/$bench.log"
    if ! "$iverilog" -g2012 -Wall -Wno-timescale -I tb -o "$work/${bench}_tb.vvp" -s "${bench}_tb" rtl/*.sv \
            "tb/${bench}_tb.sv" > "$work/${bench}_iverilog.log" 2>&1; then
        echo "logic.sh: iverilog failed on tb/${bench}_tb.sv, see $work/${bench}_iverilog.log" >&2
        status=1
        continue
    fi
    "$vvp" -n "$work/${bench}_tb.vvp" > "$work/$bench.log" 2>&1 || {
        echo "logic.sh: vvp exited with $? on ${bench}_tb, see $work/$bench.log" >&2; status=1; }
    grep '^FAIL ' "$work/$bench.log"
    one_line "^${bench}_failures = [0-9]+$" "$work/$bench.log" || status=1
done

# LINT
# Each warning starts with one %Warning- line; any other failure of Verilator fails the bench.
if make -s lint LINT_FLAGS=-Wno-fatal > "$work/lint.log" 2>&1; then
    echo "lint_warnings = $(grep -c '^%Warning-' "$work/lint.log")"
else
    echo "logic.sh: make lint failed, see $work/lint.log" >&2
    status=1
fi

# SYNTHESIS
# A latch stops Yosys after its count is written; the row judges the count.
rm -f "$work/synth/latches.txt"
make -s synth SYNTH_DIR="$work/synth" > "$work/synth.log" 2>&1
synth_status=$?
if latches=$(one_line '^[0-9]+ objects\.$' "$work/synth/latches.txt"); then
    latches=${latches%% *}
    echo "latches = $latches"
    if [ "$synth_status" = 0 ]; then
        one_line '^cells = [0-9]+$' "$work/synth.log" || status=1
    elif [ "$latches" = 0 ]; then
        echo "logic.sh: make synth failed with no latch, see $work/synth.log" >&2
        status=1
    fi
else
    echo "logic.sh: make synth gave no latch count, see $work/synth.log" >&2
    status=1
fi

exit $status
