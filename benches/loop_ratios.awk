# Prints the MMD ratio that the ratio pins hold a fixed delay after each edge, one a line.
# usage: awk -v vdd=V -v delay=S -f benches/loop_ratios.awk EDGES WAVE
# EDGES: one time a line. WAVE: wrdata rows "t r3 r2 r1 r0" (pin voltages, single scale).

function fail(message) {
    print "loop_ratios: " message > "/dev/stderr"
    failed = 1
    exit 1
}

function number(text) {
    return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}

function bit(volts) {
    if (volts > 0.9 * vdd) return 1
    if (volts < 0.1 * vdd) return 0
    fail("ratio pin at " volts " V, " delay " s after edge " k ", is not at a rail")
}

BEGIN {
    if (ARGC != 3) fail("two files expected")
    if (!(vdd > 0) || !(delay > 0)) fail("vdd and delay must be set")
    k = 1
}

# EDGES
FILENAME == ARGV[1] {
    if (NF != 1 || !number($1)) fail(FILENAME ":" FNR ": not a time: " $0)
    if (nedge > 0 && $1 + 0 <= edge[nedge]) fail(FILENAME ":" FNR ": time goes backwards")
    edge[++nedge] = $1 + 0
    next
}

# WAVE
FNR == 1 && $1 !~ /^[-+0-9.]/ { next }
{
    if (NF != 5) fail(FILENAME ":" FNR ": expected t r3 r2 r1 r0")
    for (i = 1; i <= 5; i++)
        if (!number($i)) fail(FILENAME ":" FNR ": not a number: " $i)
    if (rows > 0 && $1 + 0 < last) fail(FILENAME ":" FNR ": time goes backwards")
    last = $1 + 0
    rows++
    while (k <= nedge && last >= edge[k] + delay) {
        print 16 + 8 * bit($2) + 4 * bit($3) + 2 * bit($4) + bit($5)
        k++
    }
}

END {
    if (failed) exit 1
    if (nedge == 0) fail("no edges")
    if (k <= nedge) fail("the wave ends before edge " k " + " delay " s")
}
