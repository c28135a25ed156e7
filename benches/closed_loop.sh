#!/usr/bin/env bash
# The closed-loop bench: the corner's ring table, the preset band and control voltage, a free run
# that finds the feedback phase, then the whole transistor loop from a quarter-period error.
# Only figures go to standard output; each simulation keeps its own log in the run folder.
set -euo pipefail

mode=${1:-}
[ "$mode" = loop ] || { echo "usage: closed_loop.sh loop" >&2; exit 2; }
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD; do
    [ -n "${!name:-}" ] || { echo "closed_loop.sh: $name is not set" >&2; exit 2; }
done
root=$(pwd)
figures="$root/build/bin/loop_figures"
[ -x "$figures" ] || { echo "closed_loop.sh: $figures is not built" >&2; exit 2; }
command -v ngspice >/dev/null || { echo "closed_loop.sh: ngspice is not installed" >&2; exit 2; }

fref=625e6
vdd=$SIGNOFF_VDD
freeze_ns=8

# Run lengths in reference cycles: the free run needs a few edges after the freeze. The phase
# error still creeps by 1 (tt) to 2.5 ps (ss) for about 150 ns after lock, so the judged window of
# 100 cycles starts 208 cycles after the freeze, about 90 ns after lock at ss.
free_cycles=3
settle_cycles=208
window_cycles=100
free_ns=$(awk -v f=$fref -v t=$freeze_ns -v n=$free_cycles 'BEGIN {printf "%.4f", t + n * 1e9 / f}')
tstop_ns=$(awk -v f=$fref -v t=$freeze_ns -v n=$((settle_cycles + window_cycles)) 'BEGIN {printf "%.4f", t + n * 1e9 / f}')
cd "$SIGNOFF_DIR"
source "$root/benches/ngspice_run.sh"

deck() {  # body title [preset]
    echo "* $2 at ${SIGNOFF_CORNER:-?}"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/circuits/chequad.spice"
    [ -z "${3:-}" ] || echo ".include $3"
    sed 1d "$1"
}

# RING TABLE AND PRESET
# The band that the search would choose at VPRESET, and the control voltage where it gives fref
deck "$root/benches/ring.sp" "ring table" > ring_run.sp
simulate ring_run.sp ring_run.log
vpreset=$(awk 'NR == 2 {print $1}' ring_preset.txt)
[ -n "$vpreset" ] || { echo "closed_loop.sh: ring_preset.txt holds no preset voltage" >&2; exit 1; }
"$figures" preset ring_table.txt "$vpreset" "$fref" > preset.txt
band=$(awk '$1 == "band" {print $2}' preset.txt)
vctrl=$(awk '$1 == "vctrl" {printf "%.4f", $2}' preset.txt)
[ -n "$band" ] && [ -n "$vctrl" ] || { echo "closed_loop.sh: preset.txt holds no band or control voltage" >&2; exit 1; }

write_preset() {  # ref_delay freeze_ns tstop_ns
    {
        echo ".param fref=$fref ref_delay=$1 freeze_ns=$2 tstop_ns=$3 step_ps=20"
        for bit in 5 4 3 2 1 0; do echo ".param band$bit=$(( (band >> bit) & 1 ))"; done
        echo ".ic v(xdut.vctrl)=$vctrl v(xdut.xlpf.x)=$vctrl"
    } > preset.spice
}

# FREE RUN: the feedback phase with the pump frozen
write_preset 0 100000 "$free_ns"
deck "$root/benches/loop.sp" "closed loop" preset.spice > loop_run.sp
simulate loop_run.sp start_run.log
"$figures" start loop_wave.txt "$fref" "$vdd" "${freeze_ns}e-9" > start.txt
ref_delay=$(awk '$1 == "ref_delay" {print $2}' start.txt)

# CLOSED LOOP from a quarter-period error
write_preset "$ref_delay" "$freeze_ns" "$tstop_ns"
simulate loop_run.sp loop_run.log
"$figures" lock loop_wave.txt "$fref" "$vdd" "${freeze_ns}e-9"
echo "preset_band = $band"
echo "preset_vctrl_v = $vctrl"
