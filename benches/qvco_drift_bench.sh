#!/usr/bin/env bash
set -euo pipefail

bench=qvco_drift
vmid=0.85
source benches/bench_common.sh
[ -x "$meas" ] || fail "$meas is missing (make meas)"
enter_run

source "$root/benches/qvco_circuit.sh"
source "$root/benches/qvco_fit.sh"
source "$root/benches/qvco_drift.sh"

# BAND
# The band that the search would pick for 2.5 GHz at this corner, from the shared fit
qvco_fit 2.5e9
band=$(awk '$1 == "band" && NF == 2 { print $2 }' qvco_fit.txt)
[ -n "$band" ] || fail "qvco_fit.txt: no band"
echo "drift_band = $band"

# DRIFT AND MARGIN
qvco_drift "$band" 2.5e9
