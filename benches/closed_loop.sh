#!/usr/bin/env bash
# The closed-loop bench: the preset band and control voltage from the ring with VCTRL held, a
# free run that retunes the preset and finds the feedback phase, then two runs of the whole
# transistor loop side by side, one from a quarter-period error and one from lock through a 2%
# step of the reference frequency. Beside them the block decks give the model's parameters, and
# the model runs from each transistor run's state at the freeze.
# Only figures go to standard output; each simulation keeps its own log in the run folder.
set -euo pipefail

mode=${1:-}
[ "$mode" = loop ] || { echo "usage: closed_loop.sh loop" >&2; exit 2; }
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER; do
    [ -n "${!name:-}" ] || { echo "closed_loop.sh: $name is not set" >&2; exit 2; }
done
root=$(pwd)
figures="$root/build/bin/loop_figures"
compare="$root/build/bin/compare_figures"
model="$root/build/bin/loop_model"
for tool in "$figures" "$compare" "$model"; do
    [ -x "$tool" ] || { echo "closed_loop.sh: $tool is not built" >&2; exit 2; }
done
command -v ngspice >/dev/null || { echo "closed_loop.sh: ngspice is not installed" >&2; exit 2; }

fref=625e6
vdd=$SIGNOFF_VDD
freeze_ns=8

# The reference frequency steps by 2% with its phase continuous.
step_hz=12.5e6

# Leaving standby the sequencer raises ARM 300 ns after STBY falls.
stby_ns=0.5
arm_ns=$(awk -v t=$stby_ns 'BEGIN {printf "%.4f", t + 300}')

# Run lengths in reference cycles: the free run needs a few edges after the freeze. The settling
# run is judged over its last 100 cycles, and loop_figures fails while the error still creeps
# across them. At ss the error creeps after lock with a time constant near R C1: at the earlier
# table's code 1 a run needed about 400 cycles before its last 100 moved by under 2 ps. The
# frequency step comes 200 cycles after the freeze, 28 ns after ARM, and its run is as long as
# the settling run, so the two end together.
free_cycles=3
run_cycles=420
step_cycles=200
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

# MODEL PARAMETERS
# The block decks run one at a time in a folder of their own, beside the preset, the free run
# and the two transistor runs, so that the bench holds at most three simulations at once.
mkdir model
(cd "$root" && SIGNOFF_DIR="$SIGNOFF_DIR/model" benches/model_parameters.sh serial) &
parameters_job=$!
phase_job=""
frequency_job=""
trap 'stop_jobs $parameters_job $phase_job $frequency_job' EXIT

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

# BIAS OPERATING POINT
# The loop deck's operating point left the bias block far from its own at ff (VBP 0.42 V against
# 1.27 V, design review D15), and the pump's reference then surged for over 100 ns; a node set
# did not help, since gmin stepping discards it. The block's own operating point, with IB_CP
# into a copy of the pump's input diode, is held as initial conditions instead, so that the loop
# starts as a chip whose bias has been running.
{
    echo "* bias block's operating point at ${SIGNOFF_CORNER:-?}"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo "Vdd vdd 0 {vdd}"
    echo "xbias 0 ib_cp vpreset vdd 0 bias"
    echo "xload ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"
    printf '.control\nop\nprint all > bias_op.txt\n.endc\n.end\n'
} > bias_op_run.sp
simulate bias_op_run.sp bias_op_run.log
awk '$2 == "=" && ($1 ~ /^xbias\./ || $1 == "ib_cp") {printf ".ic v(xdut.%s)=%s\n", $1, $3}' bias_op.txt > bias_start.txt
[ "$(grep -c 'xbias.vbp)' bias_start.txt)" -eq 1 ] && [ "$(grep -c 'xdut.ib_cp)' bias_start.txt)" -eq 1 ] ||
    { echo "closed_loop.sh: the bias block's operating point gave no VBP or IB_CP" >&2; exit 1; }

write_preset() {  # ref_delay freeze_ns tstop_ns
    echo ".param fref=$fref ref_delay=$1 freeze_ns=$2 tstop_ns=$3 step_ps=20 stby_ns=$stby_ns arm_ns=$arm_ns"
    for bit in 5 4 3 2 1 0; do echo ".param band$bit=$(( (band >> bit) & 1 ))"; done
    for bit in 2 1 0; do echo ".param icp$bit=$(( (icp >> bit) & 1 ))"; done
    echo ".ic v(xdut.vctrl)=$vctrl v(xdut.xlpf.x)=$vctrl"
    cat bias_start.txt
}

# FREE RUN: the loop's own frequency at the preset and the feedback phase, pump frozen
# The filter holds VCTRL a few mV off where the preset deck's source held it, so the preset is
# retuned by the band's gain. That moves the feedback phase at the freeze by a few ps, and
# start_err_ps gives the error that the loop starts from.
write_preset 0 100000 "$free_ns" > preset.spice
deck "$root/benches/loop.sp" "closed loop" preset.spice > loop_run.sp
simulate loop_run.sp start_run.log
"$figures" retune "$gain" "$vctrl" loop_wave.txt "$fref" "$vdd" "${freeze_ns}e-9" > retune.txt
"$figures" start loop_wave.txt "$fref" "$vdd" "${freeze_ns}e-9" > start.txt
held_vctrl=$vctrl
vctrl=$(awk '$1 == "vctrl" {printf "%.4f", $2}' retune.txt)
ref_delay=$(awk '$1 == "ref_delay" {print $2}' start.txt)
lock_delay=$(awk '$1 == "lock_delay" {print $2}' start.txt)
[ -n "$vctrl" ] && [ -n "$ref_delay" ] && [ -n "$lock_delay" ] || { echo "closed_loop.sh: no retuned control voltage or reference delay" >&2; exit 1; }

# CLOSED LOOP from a quarter-period error
write_preset "$ref_delay" "$freeze_ns" "$tstop_ns" > preset.spice
started=$SECONDS
simulate loop_run.sp loop_run.log &
phase_job=$!

# CLOSED LOOP from lock through the frequency step
# The source rises at ref_delay + k T with 60 ps edges as the settling run's pulse does, and from
# the first rise after step_cycles periods past the freeze at the stepped period; each fall
# comes half its own period after its rise.
mkdir frequency_step
cp .spiceinit frequency_step/
write_preset "$lock_delay" "$freeze_ns" "$tstop_ns" > frequency_step/preset.spice
step_s=$(awk -v d=$lock_delay -v f=$fref -v t=$freeze_ns -v n=$step_cycles \
    'BEGIN {k = int((t * 1e-9 + n / f - d) * f) + 1; printf "%.12e", d + k / f}')
awk -v d=$lock_delay -v f=$fref -v df=$step_hz -v step=$step_s -v stop=$tstop_ns -v v=$vdd 'BEGIN {
    print "Vref refsrc 0 pwl("
    rise = d; period = 1 / f
    while (rise < stop * 1e-9) {
        if (rise >= step - 1e-13) period = 1 / (f + df)
        printf "+ %.9e 0 %.9e %s %.9e %s %.9e 0\n", rise, rise + 60e-12, v, rise + period / 2, v, rise + period / 2 + 60e-12
        rise += period
    }
    print "+ )"
}' > frequency_step/reference.spice
deck "$root/benches/loop.sp" "closed loop through a reference frequency step" preset.spice |
    awk '/^Vref / {while ((getline line < "frequency_step/reference.spice") > 0) print line; replaced++; next}
         {print} END {exit replaced != 1}' > frequency_step/loop_run.sp ||
    { echo "closed_loop.sh: loop.sp holds no one Vref line to replace" >&2; exit 1; }
(cd frequency_step && simulate loop_run.sp loop_run.log) &
frequency_job=$!

# FIGURES
# A run or a comparison that fails leaves its figures out and the bench exits non-zero; the
# other figures still print.
status=0
phase_done=0
if wait $phase_job; then
    echo "closed_loop.sh: the settling run took $((SECONDS - started)) s" >&2
    phase_done=1
    "$figures" lock loop_wave.txt "$fref" "$vdd" "${freeze_ns}e-9" || status=1
else
    status=1
fi
phase_job=""
echo "preset_band = $band"
echo "icp_code = $icp"
echo "arm_ns = $arm_ns"
echo "preset_vctrl_v = $vctrl"
echo "held_vctrl_v = $held_vctrl"
frequency_done=0
if wait $frequency_job; then
    echo "closed_loop.sh: the frequency-step run took $((SECONDS - started)) s" >&2
    frequency_done=1
else
    status=1
fi
frequency_job=""
wait $parameters_job || { echo "closed_loop.sh: the model's block decks failed, see $SIGNOFF_DIR/model" >&2; exit 1; }
parameters_job=""

# THE MODEL FROM THE SAME STATES
state() {  # folder step_s step_hz
    "$compare" state "$1/loop_wave.txt" "$fref" "$vdd" "${freeze_ns}e-9"
    printf 'band %s\nicp %s\nfreeze_s %se-9\narm_s %se-9\nreference_hz %s\nstep_s %s\nstep_hz %s\nstop_s %se-9\n' \
        "$band" "$icp" "$freeze_ns" "$arm_ns" "$fref" "$2" "$3" "$tstop_ns"
}
if [ $phase_done = 1 ] && state . 0 0 > model_phase_state.txt &&
    "$model" state model/model.params model_phase_state.txt > model_phase_errors.txt; then
    "$compare" phase loop_wave.txt model_phase_errors.txt "$fref" "$vdd" "${freeze_ns}e-9" || status=1
else
    echo "closed_loop.sh: no model run from the settling run's state" >&2
    status=1
fi
if [ $frequency_done = 1 ] && state frequency_step "$step_s" "$step_hz" > frequency_step/model_state.txt &&
    "$model" state model/model.params frequency_step/model_state.txt > frequency_step/model_errors.txt; then
    "$compare" frequency frequency_step/loop_wave.txt frequency_step/model_errors.txt "$fref" "$vdd" "$step_s" || status=1
else
    echo "closed_loop.sh: no model run from the frequency-step run's state" >&2
    status=1
fi
exit $status
