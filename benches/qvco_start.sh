#!/usr/bin/env bash
set -euo pipefail

bench=qvco_start
source benches/bench_common.sh
vmid=0.85
# band 6 holds 2.5 GHz at 0.85 V at typical (the qvco bench's quad_band)
band=6

[ -x "$meas" ] || fail "$meas is missing (make meas)"
enter_run

source "$root/benches/qvco_circuit.sh"

# START-UP
# Every bias current steps on at 1 ns with a 100 ps edge. The tail gates reach their bias after
# about 25 ns, when each tank gets a 30 fC kick, Q 50 ps (45 degrees) after I. The start is the
# first I edge from which Q's phase stays within 1 degree of its final value at the buffer
# outputs. The coupling pulls the phase slowly (qvco_coupling_strength note), hence 450 ns.
{
    echo "QVCO start-up"
    circuit "pulse(0 20u 1n 100p 100p 1 1)"
    echo "Iki in ip pulse(0 1m 25n 10p 10p 10p 1)"
    echo "Ikq qn qp pulse(0 1m 25.05n 10p 10p 10p 1)"
    echo ".control"
    echo "option method=trap"
    echo "let b = $band"
    band_lines '$&b'
    echo "tran 7p 450n 0 7p"
    echo "let vci = v(clk_i_p) - v(clk_i_n)"
    echo "let vcq = v(clk_q_p) - v(clk_q_n)"
    echo "wrdata start_i.txt vci"
    echo "wrdata start_q.txt vcq"
    echo ".endc"
    echo ".end"
} > start.sp
run_deck start.sp
"$meas" crossings start_i.txt --level 0 --skip 1e-9 > start_i_rising.txt
"$meas" crossings start_q.txt --level 0 --skip 1e-9 > start_q_rising.txt
awk -v t0=1e-9 -v tol=1 -f "$root/benches/qvco_start.awk" start_i_rising.txt start_q_rising.txt
