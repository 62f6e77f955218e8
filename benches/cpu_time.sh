# Sourced by command benches. Call print_cpu in the bench's own shell, never in a pipe or $(...),
# where times would count only a subshell's children.
print_cpu() {
    times > cpu_times.txt
    awk 'NR == 2 {
        split($1, user, /[ms]/)
        split($2, kernel, /[ms]/)
        printf "cpu_s = %.1f\n", 60 * (user[1] + kernel[1]) + user[2] + kernel[2]
    }' cpu_times.txt
}
