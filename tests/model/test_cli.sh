#!/usr/bin/env bash
set -u

model=${1:-build/model/rqs_model}
cases=${2:-tests/cases/model}
work=${3:-build/model/cli}
mkdir -p "$work"
source tests/check.sh

# Exits 0 with the named figure printed count times
prints() {
    local name=$1 count=$2
    shift 2
    "$model" "$@" > "$work/out.txt" 2> "$work/err.txt" || return 1
    [ "$(grep -c "^$name = [-+0-9.e]*$" "$work/out.txt")" -eq "$count" ]
}

# Exits non-zero with a message and no figure
refuses() {
    if "$model" "$@" > "$work/out.txt" 2> "$work/err.txt"; then
        return 1
    fi
    [ -s "$work/err.txt" ] && ! grep -q " = " "$work/out.txt"
}

# FIGURES
prints bw_mhz 3 loop "$cases/typical.params" && check "loop prints three bandwidths" ok ||
    check "loop prints three bandwidths" "$(cat "$work/err.txt")"
prints peaking_db 3 loop "$cases/slow.params" && check "loop prints three peakings" ok ||
    check "loop prints three peakings" "$(cat "$work/err.txt")"
prints any_count_bw_mhz 2 loop "$cases/typical.params" && check "loop prints the narrowest and widest candidates" ok ||
    check "loop prints the narrowest and widest candidates" "$(cat "$work/err.txt")"
prints any_count_peaking_db 1 loop "$cases/typical.params" && check "loop prints the most peaking candidate" ok ||
    check "loop prints the most peaking candidate" "$(cat "$work/err.txt")"
prints jitter_ps 1 jitter "$cases/slow.params" --spectrum "$work/spectrum.txt" &&
    [ "$(grep -vc '^#' "$work/spectrum.txt")" -gt 100 ] && check "jitter prints a figure and a spectrum" ok ||
    check "jitter prints a figure and a spectrum" "$(cat "$work/err.txt")"
prints correction_ps_10 1 step "$cases/fast.params" --step-ps 500 --cycles 10 &&
    check "step prints ten corrections" ok || check "step prints ten corrections" "$(cat "$work/err.txt")"

prints correction_ps_10 1 step "$cases/step_typical.params" --fvco 2.4935e9 &&
    check "step on a step file prints ten corrections" ok ||
    check "step on a step file prints ten corrections" "$(cat "$work/err.txt")"

# A cold start's trace: a line a reference cycle, locked only on the last
prints lock_time_us 1 coldstart "$cases/typical.params" --trace "$work/trace.txt" &&
    awk '!/^#/ { n++; if (NF != 6) bad = 1; last = $6; if ($6 == 1) ones++ }
         END { exit bad || n < 100 || last != 1 || ones != 1 }' "$work/trace.txt" &&
    check "coldstart writes a trace that ends at lock" ok ||
    check "coldstart writes a trace that ends at lock" "$(cat "$work/err.txt")"

# BAD INPUT
refuses coldstart "$cases/typical.params" --trace "$work/no_such_dir/trace.txt" &&
    check "coldstart trace into a missing folder fails" ok ||
    check "coldstart trace into a missing folder fails" "exit 0"
refuses loop "$cases/step_typical.params" && check "loop on a step file fails" ok ||
    check "loop on a step file fails" "exit 0"
refuses step "$cases/step_typical.params" --band 8 && check "step file, band not in it, fails" ok ||
    check "step file, band not in it, fails" "exit 0"
refuses loop "$cases/garbled.params" && check "garbled file fails" ok || check "garbled file fails" "exit 0"
refuses loop "$cases/missing_key.params" && check "missing key fails" ok || check "missing key fails" "exit 0"
refuses loop "$cases/no_such.params" && check "missing file fails" ok || check "missing file fails" "exit 0"
refuses coldstart "$cases/missing_key.params" && check "coldstart on a missing key fails" ok ||
    check "coldstart on a missing key fails" "exit 0"
refuses loop && check "no file fails" ok || check "no file fails" "exit 0"
refuses spin "$cases/typical.params" && check "unknown command fails" ok || check "unknown command fails" "exit 0"
refuses step "$cases/typical.params" --cycles 2.5 && check "fractional cycles fail" ok ||
    check "fractional cycles fail" "exit 0"
refuses step "$cases/typical.params" --band 16 && check "band 16 fails" ok || check "band 16 fails" "exit 0"
refuses step "$cases/typical.params" --step-ps 5x && check "garbled step fails" ok || check "garbled step fails" "exit 0"
grep -v -E '^(vco_pn|vco_flicker|cp_noise|cp_flicker|ref_pn)' "$cases/typical.params" > "$work/quiet.params"
refuses jitter "$work/quiet.params" && check "jitter without the noise keys fails" ok ||
    check "jitter without the noise keys fails" "exit 0"

[ "$failed" -eq 0 ]
