#!/usr/bin/env bash
# The model bench: the block decks at the corner, the loop model's parameters from them
# (model_parameters.sh), then the model's runs. Only figures go to standard output; each deck
# keeps its log in the run folder.
set -euo pipefail

for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER; do
    [ -n "${!name:-}" ] || { echo "model.sh: $name is not set" >&2; exit 2; }
done
root=$(pwd)
model="$root/build/bin/loop_model"
[ -x "$model" ] || { echo "model.sh: $model is not built" >&2; exit 2; }

"$root/benches/model_parameters.sh" parallel
cd "$SIGNOFF_DIR"

# THE MODEL
status=0
"$model" history . || status=1
"$model" figures model.params || status=1

# COMMITTED CASE FILE of this corner, which the logic bench closes its loops on
# A missing or unreadable case file leaves case_diff_pct unprinted, so its row fails; the other
# figures stand.
case "$SIGNOFF_CORNER" in
    tt|ss|ff) "$model" compare model.params "$root/tests/cases/model_$SIGNOFF_CORNER.params" ||
        echo "model.sh: no comparison with tests/cases/model_$SIGNOFF_CORNER.params" >&2 ;;
esac
exit $status
