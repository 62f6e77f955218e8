#!/usr/bin/env bash
# Usage: test_registers_hpp.sh PACKAGE HEADER WORK
# The committed header must be the generator's output, with known values; garbled packages fail.
set -euo pipefail
package=$1
header=$2
work=$3
gen="python3 tools/registers_hpp.py"
mkdir -p "$work"
status=0

$gen "$package" > "$work/registers.hpp"
diff "$header" "$work/registers.hpp" || { echo "$header differs from the package: run make registers"; status=1; }

# KNOWN VALUES
for line in 'constexpr unsigned status = 0x6;' 'constexpr unsigned kvco = 0x8;' \
        'constexpr unsigned restart_bit = 1u << 3;' 'constexpr unsigned locked_bit = 1u << 4;' \
        'constexpr unsigned cal_fail_bit = 1u << 5;' 'constexpr unsigned state_mask = 0xf;' \
        'constexpr unsigned loss_shift = 16;' 'constexpr unsigned loss_mask = 0xff;' \
        'constexpr unsigned band_chosen_shift = 24;'; do
    grep -qxF "$line" "$work/registers.hpp" || { echo "missing: $line"; status=1; }
done

# GARBLED PACKAGES
# Each edit must change the package, and the generator must refuse the result.
garbled() {
    local name=$1 edit=$2
    sed "$edit" "$package" > "$work/$name.sv"
    if cmp -s "$package" "$work/$name.sv"; then
        echo "garbled case $name: the edit changed nothing"
        status=1
    elif $gen "$work/$name.sv" > /dev/null 2> "$work/$name.err"; then
        echo "garbled case $name: accepted"
        status=1
    fi
}
garbled overlap 's/STATUS_SWAP  *= 6;/STATUS_SWAP = 5;/'
garbled shared_address 's/ADDR_KVCO  *= 4.h8;/ADDR_KVCO = 4'"'"'h7;/'
garbled no_addresses '/ADDR_/d'
garbled not_plain 's/STATUS_LOCKED  *= 4;/STATUS_LOCKED = f(4);/'
garbled past_word 's/STATUS_CODE_CHOSEN  *= 28;/STATUS_CODE_CHOSEN = 31;/'
if $gen "$work/no_such_package.sv" > /dev/null 2>&1; then
    echo "a missing package was accepted"
    status=1
fi
[ $status -eq 0 ] && echo "registers.hpp matches the package; 5 garbled packages and a missing one refused"
exit $status
