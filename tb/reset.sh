#!/usr/bin/env bash
set -euo pipefail

iverilog=/usr/local/bin/iverilog
vvp=/usr/local/bin/vvp
for tool in "$iverilog" "$vvp"; do
    [ -x "$tool" ] || { echo "reset.sh: $tool is not installed" >&2; exit 2; }
done
work=${SIGNOFF_DIR:-build/reset}
mkdir -p "$work"

# COMPILE
if ! "$iverilog" -g2012 -Wall -Wno-timescale -I tb -o "$work/reset_tb.vvp" -s reset_tb rtl/*.sv tb/reset_tb.sv \
        > "$work/iverilog.log" 2>&1; then
    cat "$work/iverilog.log" >&2
    echo "reset.sh: iverilog failed, see $work/iverilog.log" >&2
    exit 1
fi

# SIMULATE
if ! "$vvp" -n "$work/reset_tb.vvp" > "$work/reset.log" 2>&1; then
    echo "reset.sh: vvp failed, see $work/reset.log" >&2
    exit 1
fi
if ! grep -q '^reset_tb: finished$' "$work/reset.log" \
        || [ "$(grep -c '^x_outputs = [0-9][0-9]*$' "$work/reset.log")" != 1 ]; then
    echo "reset.sh: the bench did not finish with one x_outputs line, see $work/reset.log" >&2
    exit 1
fi
grep '^x_outputs = ' "$work/reset.log"
