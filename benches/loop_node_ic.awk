# Reads the fit_node lines of qvco_fit.log and prints the loop bench's .ic lines for the QVCO's
# slow nodes: operating point + late mean - early mean, so the start's jump lands each node where
# the fit's run had it late. Every node of the list must come once with three numbers.
# usage: awk -v nodes="N1 N2 ..." -v inst=xpll.xvco -f benches/loop_node_ic.awk qvco_fit.log

function num(x) { return x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
function fail(message) {
    print "loop_node_ic: " message > "/dev/stderr"
    failed = 1
    exit 1
}

BEGIN {
    n = split(nodes, want, " ")
    if (n == 0) fail("no nodes")
    if (inst == "") fail("no instance")
}
$1 == "fit_node" {
    if (NF != 5 || !num($3) || !num($4) || !num($5)) fail("bad line: " $0)
    seen[$2]++
    ic[$2] = $3 + $5 - $4
}
END {
    if (failed) exit 1
    for (i = 1; i <= n; i++)
        if (seen[want[i]] != 1) fail(want[i] ": " seen[want[i]] + 0 " lines, need 1")
    for (i = 1; i <= n; i++)
        printf ".ic v(%s.%s)=%.5f\n", inst, want[i], ic[want[i]]
}
