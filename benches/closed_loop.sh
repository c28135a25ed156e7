#!/usr/bin/env bash
# The closed-loop bench: the preset band and control voltage from the ring with VCTRL held, a
# free run that retunes the preset and finds the feedback phase, then the whole transistor loop
# from a quarter-period error.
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

# Leaving standby the sequencer raises ARM 300 ns after STBY falls.
stby_ns=0.5
arm_ns=$(awk -v t=$stby_ns 'BEGIN {printf "%.4f", t + 300}')

# Run lengths in reference cycles: the free run needs a few edges after the freeze. The settling
# run is judged over its last 100 cycles, and loop_figures fails while the error still creeps
# across them. At ss the error creeps after lock with a time constant near R C1: at the earlier
# table's code 1 a run needed about 400 cycles before its last 100 moved by under 2 ps.
free_cycles=3
run_cycles=420
free_ns=$(awk -v f=$fref -v t=$freeze_ns -v n=$free_cycles 'BEGIN {printf "%.4f", t + n * 1e9 / f}')
tstop_ns=$(awk -v f=$fref -v t=$freeze_ns -v n=$run_cycles 'BEGIN {printf "%.4f", t + n * 1e9 / f}')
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

# PRESET
# The band that the search would choose at VPRESET and the control voltage where it gives fref,
# from the ring deck's circuit with VCTRL held
{
    echo "* loop preset at ${SIGNOFF_CORNER:-?}"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    sed -n '2,/^\.control/p' "$root/benches/ring.sp" | sed '$d'
    echo ".csparam fref=$fref"
    cat "$root/benches/preset.ctl"
} > preset_run.sp
simulate preset_run.sp preset_run.log
band=$(awk '$1 == "band" {print $2}' preset.txt)
vctrl=$(awk '$1 == "vctrl" {printf "%.4f", $2}' preset.txt)
gain=$(awk '$1 == "gain" {print $2}' preset.txt)
[ -n "$band" ] && [ -n "$vctrl" ] && [ -n "$gain" ] || { echo "closed_loop.sh: preset.txt holds no band, control voltage or gain" >&2; exit 1; }

# PUMP CODE
# The logic's reset ICP table gives the pump code for the reference's frequency bin.
"$figures" icp "$root/rtl/ctrl_registers.sv" "$fref" > icp.txt
icp=$(awk '$1 == "icp_code" {print $2}' icp.txt)
[ -n "$icp" ] || { echo "closed_loop.sh: no pump code at $fref Hz" >&2; exit 1; }

write_preset() {  # ref_delay freeze_ns tstop_ns
    {
        echo ".param fref=$fref ref_delay=$1 freeze_ns=$2 tstop_ns=$3 step_ps=20 stby_ns=$stby_ns arm_ns=$arm_ns"
        for bit in 5 4 3 2 1 0; do echo ".param band$bit=$(( (band >> bit) & 1 ))"; done
        for bit in 2 1 0; do echo ".param icp$bit=$(( (icp >> bit) & 1 ))"; done
        echo ".ic v(xdut.vctrl)=$vctrl v(xdut.xlpf.x)=$vctrl"
    } > preset.spice
}

# FREE RUN: the loop's own frequency at the preset and the feedback phase, pump frozen
# The filter holds VCTRL a few mV off where the preset deck's source held it, so the preset is
# retuned by the band's gain. That moves the feedback phase at the freeze by a few ps, and
# start_err_ps gives the error that the loop starts from.
write_preset 0 100000 "$free_ns"
deck "$root/benches/loop.sp" "closed loop" preset.spice > loop_run.sp
simulate loop_run.sp start_run.log
"$figures" retune "$gain" "$vctrl" loop_wave.txt "$fref" "$vdd" "${freeze_ns}e-9" > retune.txt
"$figures" start loop_wave.txt "$fref" "$vdd" "${freeze_ns}e-9" > start.txt
held_vctrl=$vctrl
vctrl=$(awk '$1 == "vctrl" {printf "%.4f", $2}' retune.txt)
ref_delay=$(awk '$1 == "ref_delay" {print $2}' start.txt)
[ -n "$vctrl" ] && [ -n "$ref_delay" ] || { echo "closed_loop.sh: no retuned control voltage or reference delay" >&2; exit 1; }

# CLOSED LOOP from a quarter-period error
write_preset "$ref_delay" "$freeze_ns" "$tstop_ns"
simulate loop_run.sp loop_run.log
"$figures" lock loop_wave.txt "$fref" "$vdd" "${freeze_ns}e-9"
echo "preset_band = $band"
echo "icp_code = $icp"
echo "arm_ns = $arm_ns"
echo "preset_vctrl_v = $vctrl"
echo "held_vctrl_v = $held_vctrl"
