#!/usr/bin/env bash
# The model bench: the block decks at the corner, the loop model's parameters from them
# (model_parameters.sh), the ring's kick and noise decks beside them for the jitter, then the
# model's runs. Only figures go to standard output; each deck keeps its log in the run folder.
set -euo pipefail

for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER; do
    [ -n "${!name:-}" ] || { echo "model.sh: $name is not set" >&2; exit 2; }
done
root=$(pwd)
model="$root/build/bin/loop_model"
figures="$root/build/bin/loop_figures"
for tool in "$model" "$figures"; do
    [ -x "$tool" ] || { echo "model.sh: $tool is not built" >&2; exit 2; }
done
command -v ngspice >/dev/null || { echo "model.sh: ngspice is not installed" >&2; exit 2; }

cd "$SIGNOFF_DIR"
source "$root/benches/ngspice_run.sh"

need() {  # file deck
    [ -s "$1" ] || { echo "model.sh: $2 wrote no $1" >&2; exit 1; }
}

# JITTER DECKS
# The band and VCTRL for 625 MHz as the loop bench's preset finds them, the kick deck on the ring
# there, then the noise deck at the kick deck's bias points: one ngspice at a time, in a folder
# of their own beside the detector's. The pump is held at the logic's code for 625 MHz.
ring_circuit() {
    sed -n '2,/^\.control/p' "$root/benches/ring.sp" | sed '$d'
}
jitter_code=$("$figures" icp "$root/rtl/ctrl_registers.sv" 625e6 | awk '$1 == "icp_code" {print $2}')
[ -n "$jitter_code" ] || { echo "model.sh: no pump code at 625 MHz" >&2; exit 1; }
mkdir jitter
cp .spiceinit jitter/
{
    echo "* loop preset at $SIGNOFF_CORNER"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    ring_circuit
    echo ".csparam fref=625e6"
    cat "$root/benches/preset.ctl"
} > jitter/preset_run.sp
jitter_decks() {
    local band vctrl started
    simulate preset_run.sp preset_run.log
    band=$(awk '$1 == "band" {print $2}' preset.txt)
    vctrl=$(awk '$1 == "vctrl" {printf "%.6f", $2}' preset.txt)
    [ -n "$band" ] && [ -n "$vctrl" ] || { echo "model.sh: jitter/preset.txt holds no band or control voltage" >&2; exit 1; }
    {
        echo "* ring sensitivity at $SIGNOFF_CORNER"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        ring_circuit
        echo ".csparam band=$band"
        echo ".csparam vctrl=$vctrl"
        sed 1d "$root/benches/model_isf.sp"
    } > isf_run.sp
    started=$SECONDS
    simulate isf_run.sp isf_run.log
    echo "kick deck: $((SECONDS - started)) s" > times.txt
    for file in isf_edges.txt isf_kicks.txt isf_nodes.txt isf_bias.txt isf_slew.txt; do need $file model_isf.sp; done

    # the bias points as one compose line a node, put after the noise deck's .control line
    awk 'NR == 1 {for (i = 2; i <= NF; i++) name[i] = $i; columns = NF; next}
         {for (i = 2; i <= NF; i++) values[i] = values[i] " " $i}
         END {for (i = 2; i <= columns; i++) print "compose bias_" name[i] " values" values[i]}' isf_bias.txt > bias_lines.txt
    {
        echo "* device noise at $SIGNOFF_CORNER"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $root/circuits/pfd_gates.spice"
        echo ".include $root/circuits/cp.spice"
        ring_circuit
        echo ".csparam band=$band"
        echo ".csparam vctrl=$vctrl"
        echo ".param vctrl=$vctrl"
        echo ".param icp_code=$jitter_code"
        sed 1d "$root/benches/model_noise.sp" | sed '/^\.control/r bias_lines.txt'
    } > noise_run.sp
    started=$SECONDS
    simulate noise_run.sp noise_run.log
    echo "noise deck: $((SECONDS - started)) s" >> times.txt
    grep -q 'Using SPARSE' noise_run.log && ! grep -q 'KLU' noise_run.log ||
        { echo "model.sh: the noise deck did not run on the sparse solver" >&2; exit 1; }
    [ "$(ls noise_ring_*_*.txt | wc -l)" -eq 128 ] || { echo "model.sh: the noise deck wrote no 128 ring tables" >&2; exit 1; }
    for file in noise_pump_up.txt noise_pump_dn.txt noise_filter.txt noise_path.txt noise_path_threshold.txt; do
        need $file model_noise.sp
    done
}
(cd jitter && jitter_decks) &
jitter_job=$!
trap 'stop_jobs $jitter_job' EXIT

# BLOCK DECKS AND PARAMETERS
(cd "$root" && benches/model_parameters.sh parallel)

# THE MODEL
status=0
"$model" history . || status=1
"$model" figures model.params || status=1

# JITTER from the kick and noise decks, through the loop at the model's lock point
if wait $jitter_job; then
    sed 's/^/model.sh: /' jitter/times.txt >&2
    "$model" jitter model.params jitter || status=1
    cp jitter/phase_noise.txt jitter/isf.txt . 2>/dev/null || true
else
    echo "model.sh: the jitter decks failed, see $SIGNOFF_DIR/jitter" >&2
    status=1
fi

# COMMITTED CASE FILE of this corner, which the logic bench closes its loops on
# A missing or unreadable case file leaves case_diff_pct unprinted, so its row fails; the other
# figures stand.
case "$SIGNOFF_CORNER" in
    tt|ss|ff) "$model" compare model.params "$root/tests/cases/model_$SIGNOFF_CORNER.params" ||
        echo "model.sh: no comparison with tests/cases/model_$SIGNOFF_CORNER.params" >&2 ;;
esac
exit $status
