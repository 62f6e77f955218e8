# Reads the fit lines of qvco_fit.log and prints qvco_fit.txt (the format is in qvco_fit.sh).
# usage: awk -v target=HZ [-v settled=1] -f benches/qvco_fit.awk qvco_fit.log
# Rows come as f - target at 6 significant digits from the control language; a row run twice
# keeps its last reading.

function fail(message) {
    print "qvco_fit: " message > "/dev/stderr"
    failed = 1
    exit 1
}
function num(x) { return x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }

BEGIN {
    if (!num(target) || target <= 0) fail("no target")
    if (settled != "" && settled != 0 && settled != 1) fail("settled is " settled)
}

# INPUT
$1 == "fit_band" {
    if (NF != 2 || !num($2) || $2 != int($2) || $2 < 0 || $2 > 15) fail("bad line: " $0)
    band = $2 + 0
    bands++
}
$1 == "fit_row" {
    if (NF != 3 || !num($2) || !num($3)) fail("bad line: " $0)
    key = sprintf("%.4f", $2)
    if (!(key in f)) v[++n] = $2 + 0
    f[key] = target + $3
}
$1 == "fit_cvar" {
    if (NF != 2 || !num($2) || $2 <= 0) fail("bad line: " $0)
    cvar = $2 + 0
    cvars++
}
$1 == "fit_settled" {
    if (NF != 3 || !num($2) || !num($3)) fail("bad line: " $0)
    settled_v = $2 + 0
    settled_f = target + $3
    settleds++
}
$1 == "fit_charge_settled" {
    if (NF != 2 || !num($2)) fail("bad line: " $0)
    settled_charge = $2 + 0
    settled_charges++
}

# TABLE
END {
    if (failed) exit 1
    if (bands != 1) fail(bands + 0 " band lines, need 1")
    if (cvars != 1) fail(cvars + 0 " cvar lines, need 1")
    if (n < 3) fail(n + 0 " tune rows, need 3")
    need = settled == 1 ? 1 : 0
    if (settleds != need) fail(settleds + 0 " settled lines, need " need)
    if (settled_charges != need) fail(settled_charges + 0 " settled charge lines, need " need)
    for (i = 2; i <= n; i++)
        for (j = i; j > 1 && v[j - 1] > v[j]; j--) { t = v[j]; v[j] = v[j - 1]; v[j - 1] = t }
    for (i = 1; i <= n; i++) fv[i] = f[sprintf("%.4f", v[i])]
    if (v[1] > 0.4 + 1e-9 || v[n] < 1.3 - 1e-9) fail("rows span " v[1] " to " v[n] " V, need 0.4 to 1.3 V")
    for (i = 1; i < n; i++)
        if (fv[i + 1] <= fv[i]) fail("f does not rise from " v[i] " to " v[i + 1] " V")
    for (i = 1; i < n; i++)
        if (fv[i] <= target && target <= fv[i + 1]) break
    if (i == n) fail("target outside the rows")
    k = (fv[i + 1] - fv[i]) / (v[i + 1] - v[i])
    printf "band %d\n", band
    for (j = 1; j <= n; j++) printf "tune %.4f %.9e\n", v[j], fv[j]
    vc = v[i] + (target - fv[i]) / k
    # The settled run was at the deck's own crossing, which the rows must give to 1 mV.
    if (need) {
        if (settled_v - vc > 1e-3 || vc - settled_v > 1e-3)
            fail("settled run at " settled_v " V, rows cross at " vc " V")
        vc = settled_v + (target - settled_f) / k
    }
    printf "vctrl_v %.6f\n", vc
    printf "kvco_hz_per_v %.6e\n", k
    printf "cvar_f %.6e\n", cvar
    if (need) {
        printf "f_settled_hz %.9e\n", settled_f
        printf "varactor_charge_settled_c %.6e\n", settled_charge
    }
}
