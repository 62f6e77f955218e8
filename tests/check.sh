# Sourced by the shell tests: check NAME ok|REASON, and failed is 1 after any miss.
failed=0

check() {
    if [ "$2" = ok ]; then
        echo "ok   $1"
    else
        echo "FAIL $1: $2"
        failed=1
    fi
}
