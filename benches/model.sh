#!/usr/bin/env bash
# The model bench: the block decks at the corner, the loop model's parameters from them, then
# the model's runs. Only figures go to standard output; each deck keeps its log in the run folder.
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

deck() {  # body title
    echo "* $2 at $SIGNOFF_CORNER"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    sed 1d "$1"
}

need() {  # file deck
    [ -s "$1" ] || { echo "model.sh: $2 wrote no $1" >&2; exit 1; }
}

# CODES OF THE FINE SWEEPS
# The lowest and the highest code of the logic's reset ICP table, one entry for each of the
# reference's eight frequency bins; the model interpolates the detector curve between the two.
codes=($("$figures" table "$root/rtl/ctrl_registers.sv" | awk '$1 == "icp_code" {print $2}'))
[ "${#codes[@]}" -eq 8 ] || { echo "model.sh: the ICP table gave ${#codes[@]} codes, not 8" >&2; exit 1; }
low=$(printf '%s\n' "${codes[@]}" | sort -n | head -n 1)
high=$(printf '%s\n' "${codes[@]}" | sort -n | tail -n 1)
printf 'name value\ncode_low %s\ncode_high %s\n' "$low" "$high" > pfdcp_fine_codes.txt

# BLOCK DECKS
# The detector's whole-period deck takes about as long as the ring, filter, trim and qed decks
# together, so it runs beside them in a folder of its own, one ngspice each. The fine sweep near
# lock, on the whole-period deck's circuit, runs at the lowest code once falling in phase after
# the whole-period deck and once rising after the qed deck. At the highest code both directions
# run one after the other in a third folder beside them, which keeps the bench's wall time and
# costs two sweeps more of CPU time. One code needs no third folder. At tt on the extracted
# pfd_cp (signoff sim -j 1 ... model --corner tt, tree of 1fd33fc) a sweep took 87 to 102 s and
# the decks 206 s, about 9.9 CPU-minutes; with the two sweeps at code 4 (tree of 148b117) the
# decks took 187 s, about 6.0 CPU-minutes.
fine() {  # direction code
    echo "* detector and pump near lock at $SIGNOFF_CORNER, ICP $2"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    sed -n '2,/^\.control/p' "$root/benches/pfdperiod.sp" | sed '$d'
    echo ".csparam direction=$1"
    echo ".csparam icp_code=$2"
    cat "$root/benches/pfdfine.ctl"
}
sweeps=$(printf '%s\n' "$low" "$high" | sort -un)
mkdir detector
cp .spiceinit detector/
for code in $sweeps; do
    for direction in rising falling; do
        mkdir fine_icp${code}_$direction
        cp .spiceinit fine_icp${code}_$direction/
    done
    fine -1 $code > fine_icp${code}_falling/fine_run.sp
    fine 1 $code > fine_icp${code}_rising/fine_run.sp
done
deck "$root/benches/pfdperiod.sp" "detector and pump over a whole period" > detector/pfdcp_run.sp
(cd detector && simulate pfdcp_run.sp pfdcp_run.log) && (cd fine_icp${low}_falling && simulate fine_run.sp fine_run.log) &
detector_job=$!
high_job=""
if [ "$high" != "$low" ]; then
    (cd fine_icp${high}_falling && simulate fine_run.sp fine_run.log) && (cd fine_icp${high}_rising && simulate fine_run.sp fine_run.log) &
    high_job=$!
fi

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
trap 'kill $detector_job $high_job $jitter_job 2>/dev/null || true' EXIT

deck "$root/benches/ring.sp" "ring table" > ring_run.sp
simulate ring_run.sp ring_run.log
need ring_table.txt ring.sp
need ring_standby.txt ring.sp

deck "$root/benches/model_blocks.sp" "filter, switches, preset and leakage" > blocks_run.sp
simulate blocks_run.sp blocks_run.log
need model_blocks.txt model_blocks.sp

deck "$root/benches/model_trim.sp" "output buffer trim step" > trim_run.sp
simulate trim_run.sp trim_run.log
need model_trim.txt model_trim.sp

deck "$root/benches/model_qed.sp" "edge-spacing detector gain" > qed_run.sp
simulate qed_run.sp qed_run.log
need model_qed.txt model_qed.sp

(cd fine_icp${low}_rising && simulate fine_run.sp fine_run.log)

wait $detector_job || { echo "model.sh: the detector decks failed, see $SIGNOFF_DIR/detector and fine_icp${low}_falling" >&2; exit 1; }
for file in pfdcp_full_armed.txt pfdcp_full_disarmed.txt pfdcp_icp.txt pfdcp_compliance.txt pfdcp_hold.txt; do
    need detector/$file pfdperiod.sp
    cp detector/$file .
done
if [ -n "$high_job" ]; then
    wait $high_job || { echo "model.sh: the fine sweeps at ICP $high failed, see $SIGNOFF_DIR/fine_icp${high}_*" >&2; exit 1; }
fi
for code in $sweeps; do
    for direction in rising falling; do
        need fine_icp${code}_$direction/pfdcp_fine.txt pfdfine.ctl
        cp fine_icp${code}_$direction/pfdcp_fine.txt pfdcp_fine_icp${code}_$direction.txt
    done
done

# PARAMETERS AND THE MODEL
"$model" parameters . "$SIGNOFF_CORNER" "$SIGNOFF_VDD" > model.params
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
