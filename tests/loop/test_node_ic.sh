#!/usr/bin/env bash
set -u

work=${1:?usage: test_node_ic.sh WORK_DIR}
mkdir -p "$work"
source tests/check.sh
ic() { awk -v nodes="$1" -v inst=xpll.xvco -f benches/loop_node_ic.awk "$2"; }

# KNOWN ANSWER
# gci jumps +0.05 V at the start and sits at +0.01 V late, so it starts at -0.04 V; vbk starts
# 0.1 V high. Lines come in the list's order whatever the log's.
printf 'fit_node vbk 1.0 1.02 1.12\nnoise 1 2 3\nfit_node gci 0 0.05 0.01\n' > "$work/good.log"
ic "gci vbk" "$work/good.log" > "$work/good.txt" 2> /dev/null
printf '.ic v(xpll.xvco.gci)=-0.04000\n.ic v(xpll.xvco.vbk)=1.10000\n' | cmp -s - "$work/good.txt" &&
    check "operating point + late - early, in list order" ok ||
    check "operating point + late - early, in list order" "$(tr '\n' ' ' < "$work/good.txt")"
printf 'fit_node gci 0 0.01 0.05\n' > "$work/swapped.log"
[ "$(ic gci "$work/swapped.log" 2> /dev/null)" = ".ic v(xpll.xvco.gci)=0.04000" ] &&
    check "early and late swapped moves the other way" ok || check "early and late swapped moves the other way" "no"

# INPUTS THAT MUST FAIL
refuses() {
    if ic "$1" "$2" > /dev/null 2>&1; then check "$3" "passed"; else check "$3" ok; fi
}
refuses "gci vbk" "$work/swapped.log" "a node missing"
printf 'fit_node gci 0 0.05 0.01\nfit_node gci 0 0.05 0.01\n' > "$work/twice.log"
refuses gci "$work/twice.log" "a node twice"
printf 'fit_node gci 0 0.05x 0.01\n' > "$work/garbled.log"
refuses gci "$work/garbled.log" "a garbled number"
printf 'fit_node gci 0 0.05\n' > "$work/short.log"
refuses gci "$work/short.log" "a short line"
refuses gci "$work/no_such.log" "a missing log"
refuses "" "$work/good.log" "no nodes"

exit $failed
