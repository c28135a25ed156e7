# Shell helpers for the command benches, sourced by closed_loop.sh and model.sh from their run
# folder. A deck that fails, or whose log reports an error, ends the bench.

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
