# Sourced by every command bench from the project root, with bench set to its name.
root=$PWD
meas=$root/build/bin/rqs_meas

fail() {
    echo "$bench: $*" >&2
    exit 1
}

# SIGN-OFF INPUTS AND RUN FOLDER
# From here on the bench prints its CPU time as it exits, whether it passed or failed.
enter_run() {
    [ -f "${SIGNOFF_HEADER:-}" ] || fail "no header"
    [ -f "${SIGNOFF_NETLIST:-}" ] || fail "no netlist"
    [ -n "${SIGNOFF_VDD:-}" ] || fail "no SIGNOFF_VDD"
    [ -d "${SIGNOFF_DIR:-}" ] || fail "no run folder"
    cd "$SIGNOFF_DIR"
    cat > .spiceinit <<'INIT'
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
INIT
    trap print_cpu EXIT
}

# DECKS
# Any error, failed measure or missing output voids the bench. A failed dynamic gmin step is
# only a note: ngspice goes on to true gmin or source stepping, and reports an error if those
# fail too.
run_deck() {
    local deck=$1 log=${1%.sp}.log
    ngspice -b "$deck" > "$log" 2>&1 || fail "$deck: ngspice exit $?"
    if grep -v "Dynamic gmin stepping failed" "$log" |
            grep -i -E "error|failed|singular|abort|timestep too small"; then
        fail "$deck: see $log"
    fi
}

# CPU TIME
# times counts this shell and its children only in the bench's own shell, never in a pipe or $(...).
print_cpu() {
    times > cpu_times.txt
    awk 'NR == 2 {
        split($1, user, /[ms]/)
        split($2, kernel, /[ms]/)
        printf "cpu_s = %.1f\n", 60 * (user[1] + kernel[1]) + user[2] + kernel[2]
    }' cpu_times.txt
}
