# usage: awk -v t0=S -v tol=DEG [-v final=DEG] -f benches/qvco_start.awk I_RISING Q_RISING
# final, when given, is the settled error from 90 or 270 degrees, in place of the last ten
# cycles' mean; a run stopped short of settling reads its start against it.

function fail(msg) {
    print "qvco_start: " msg > "/dev/stderr"
    failed = 1
    exit 1
}

FNR == 1 { file++ }
NF == 0 { next }
NF != 1 || $1 !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { fail(FILENAME ": line " FNR " is not a time") }
file == 1 { ti[ni++] = $1 + 0 }
file == 2 { tq[nq++] = $1 + 0 }

END {
    if (failed) exit 1
    if (file != 2) fail("need two files")
    if (t0 == "" || tol == "") fail("need -v t0=S -v tol=DEG")
    if (ni < 21) fail("I has " ni " rising crossings, need 21")

    # Q's phase after each I edge, in degrees of that I cycle. A cycle without exactly one Q
    # edge, as while the swing builds, is marked and can't be part of the settled run.
    n = 0
    k = 0
    for (c = 0; c + 1 < ni; c++) {
        period = ti[c + 1] - ti[c]
        if (period <= 0) fail("I crossings are not increasing")
        while (k < nq && tq[k] < ti[c]) k++
        edges = 0
        for (j = k; j < nq && tq[j] < ti[c + 1]; j++) edges++
        valid[n] = (edges == 1)
        phase[n] = valid[n] ? 360 * (tq[k] - ti[c]) / period : 0
        start[n] = ti[c]
        n++
    }

    # Both orders are legal, so the error is taken from 90 or 270 degrees. The start is the first
    # I edge after t0 from which every error stays within tol of the last ten cycles' mean.
    mean = 0
    for (c = n - 10; c < n; c++) {
        if (!valid[c]) fail("no single Q edge in I cycle " c " of the last ten")
        mean += ((phase[c] > 180) ? phase[c] - 270 : phase[c] - 90) / 10
    }
    if (final == "") final = mean
    else if (final !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) fail("final '" final "' is not a number")
    else final += 0
    settled = n
    for (c = n - 1; c >= 0; c--) {
        if (!valid[c]) break
        e = (phase[c] > 180) ? phase[c] - 270 : phase[c] - 90
        if (e - final > tol || final - e > tol) break
        settled = c
    }
    if (settled > n - 20) fail("quadrature holds for only " n - settled " cycles, need 20")
    printf "qvco_start_ns = %.4g\n", (start[settled] - t0) * 1e9
}
