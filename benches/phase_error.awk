# Pairs each reference crossing with the nearest divided-clock crossing and
# prints "time error" with error = divided edge - reference edge (late is positive).
# usage: awk -f benches/phase_error.awk REF_CROSSINGS DIV_CROSSINGS

function fail(message) {
    print "phase_error: " message > "/dev/stderr"
    failed = 1
    exit 1
}

# INPUT
BEGIN { if (ARGC != 3) fail("two files expected") }
{
    file = FILENAME == ARGV[1] ? 1 : 2
    if (NF != 1 || $1 !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/)
        fail(FILENAME ":" FNR ": not a time: " $0)
    t = $1 + 0
    if (file == 1) {
        if (nref > 0 && t <= ref[nref]) fail(FILENAME ":" FNR ": time goes backwards")
        ref[++nref] = t
    } else {
        if (ndiv > 0 && t <= div[ndiv]) fail(FILENAME ":" FNR ": time goes backwards")
        div[++ndiv] = t
    }
}

# PAIRING
END {
    if (failed) exit 1
    if (nref < 2) fail("reference has " nref + 0 " crossings, need 2")
    if (ndiv < 2) fail("divided clock has " ndiv + 0 " crossings, need 2")
    j = 1
    for (i = 1; i <= nref; i++) {
        while (j < ndiv && div[j + 1] - ref[i] <= ref[i] - div[j]) j++
        printf "%.12e %.6e\n", ref[i], div[j] - ref[i]
    }
}
