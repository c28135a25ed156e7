# Shell helpers for the command benches, sourced by closed_loop.sh and model_parameters.sh from
# their run folder. A deck that fails, or whose log reports an error, ends the bench.

printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > .spiceinit

simulate() {  # deck log
    local bench
    bench=$(basename "$0")
    if ! ngspice -b "$1" > "$2" 2>&1; then
        echo "$bench: ngspice failed on $1, see $SIGNOFF_DIR/$2" >&2
        exit 1
    fi
    if grep -qiE '^(error|.*fatal)' "$2"; then
        echo "$bench: ngspice reported an error in $2" >&2
        exit 1
    fi
}

process_tree() {  # pid: it and every process under it
    local child
    echo "$1"
    for child in $(pgrep -P "$1" || true); do process_tree "$child"; done
}

# The whole tree is listed before any of it is stopped, so that no job starts its next deck.
stop_jobs() {  # pid...
    local pids="" pid
    for pid in "$@"; do pids="$pids $(process_tree "$pid")"; done
    [ -z "${pids// /}" ] || kill $pids 2>/dev/null || true
}
