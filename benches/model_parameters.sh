#!/usr/bin/env bash
# The loop model's parameters at the corner from the block decks, written to model.params in
# $SIGNOFF_DIR. The model bench runs the decks side by side (parallel); the loop bench runs them
# one at a time (serial) beside its two transistor runs.
set -euo pipefail

order=${1:-}
[ "$order" = parallel ] || [ "$order" = serial ] || { echo "usage: model_parameters.sh parallel|serial" >&2; exit 2; }
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER; do
    [ -n "${!name:-}" ] || { echo "model_parameters.sh: $name is not set" >&2; exit 2; }
done
root=$(pwd)
model="$root/build/bin/loop_model"
figures="$root/build/bin/loop_figures"
for tool in "$model" "$figures"; do
    [ -x "$tool" ] || { echo "model_parameters.sh: $tool is not built" >&2; exit 2; }
done
command -v ngspice >/dev/null || { echo "model_parameters.sh: ngspice is not installed" >&2; exit 2; }

cd "$SIGNOFF_DIR"
source "$root/benches/ngspice_run.sh"

deck() {  # body title
    echo "* $2 at $SIGNOFF_CORNER"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    sed 1d "$1"
}

need() {  # file deck
    [ -s "$1" ] || { echo "model_parameters.sh: $2 wrote no $1" >&2; exit 1; }
}

# CODES OF THE FINE SWEEPS
# The lowest and the highest code of the logic's reset ICP table, one entry for each of the
# reference's eight frequency bins; the model interpolates the detector curve between the two.
codes=($("$figures" table "$root/rtl/ctrl_registers.sv" | awk '$1 == "icp_code" {print $2}'))
[ "${#codes[@]}" -eq 8 ] || { echo "model_parameters.sh: the ICP table gave ${#codes[@]} codes, not 8" >&2; exit 1; }
low=$(printf '%s\n' "${codes[@]}" | sort -n | head -n 1)
high=$(printf '%s\n' "${codes[@]}" | sort -n | tail -n 1)
printf 'name value\ncode_low %s\ncode_high %s\n' "$low" "$high" > pfdcp_fine_codes.txt

# BLOCK DECKS
# The detector's whole-period deck takes about as long as the ring, filter, trim and qed decks
# together, so in parallel it runs beside them in a folder of its own, one ngspice each. The fine
# sweep near lock, on the whole-period deck's circuit, runs at the lowest code once falling in
# phase after the whole-period deck and once rising after the qed deck. At the highest code both
# directions run one after the other in a third folder beside them, which keeps the bench's wall
# time and costs two sweeps more of CPU time. One code needs no third folder. At tt on the
# extracted pfd_cp (signoff sim -j 1 ... model --corner tt, tree of 1fd33fc) a sweep took 87 to
# 102 s and the decks 206 s, about 9.9 CPU-minutes; with the two sweeps at code 4 (tree of
# 148b117) the decks took 187 s, about 6.0 CPU-minutes. In serial the same decks run one after
# the other in the same folders.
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

detector_decks() {
    (cd detector && simulate pfdcp_run.sp pfdcp_run.log) && (cd fine_icp${low}_falling && simulate fine_run.sp fine_run.log)
}
high_sweeps() {
    (cd fine_icp${high}_falling && simulate fine_run.sp fine_run.log) && (cd fine_icp${high}_rising && simulate fine_run.sp fine_run.log)
}
detector_failed="the detector decks failed, see $SIGNOFF_DIR/detector and fine_icp${low}_falling"
high_failed="the fine sweeps at ICP $high failed, see $SIGNOFF_DIR/fine_icp${high}_*"
detector_job=""
high_job=""
if [ "$order" = parallel ]; then
    detector_decks &
    detector_job=$!
    if [ "$high" != "$low" ]; then
        high_sweeps &
        high_job=$!
    fi
    trap 'stop_jobs $detector_job $high_job' EXIT
else
    detector_decks || { echo "model_parameters.sh: $detector_failed" >&2; exit 1; }
    if [ "$high" != "$low" ]; then
        high_sweeps || { echo "model_parameters.sh: $high_failed" >&2; exit 1; }
    fi
fi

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

if [ -n "$detector_job" ]; then
    wait $detector_job || { echo "model_parameters.sh: $detector_failed" >&2; exit 1; }
fi
if [ -n "$high_job" ]; then
    wait $high_job || { echo "model_parameters.sh: $high_failed" >&2; exit 1; }
fi
for file in pfdcp_full_armed.txt pfdcp_full_disarmed.txt pfdcp_icp.txt pfdcp_compliance.txt pfdcp_hold.txt; do
    need detector/$file pfdperiod.sp
    cp detector/$file .
done
for code in $sweeps; do
    for direction in rising falling; do
        need fine_icp${code}_$direction/pfdcp_fine.txt pfdfine.ctl
        cp fine_icp${code}_$direction/pfdcp_fine.txt pfdcp_fine_icp${code}_$direction.txt
    done
done

# PARAMETERS
"$model" parameters . "$SIGNOFF_CORNER" "$SIGNOFF_VDD" > model.params
