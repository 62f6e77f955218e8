# Reads drift_point lines (qvco_drift.sh): name temp_c vdd_v vctrl_v f_hz idd_a vddq_v.
# Variables: mode (lock, at or figures), temp and vdd of the corner; target (lock, figures);
# vlock (at, figures); vlo and vhi, the window edges at the corner's supply (figures).
# lock:    vctrl_lock_v, where the corner's points cross target
# at:      the drift of each far end at vlock
# figures: as at, plus each far end's lock vctrl and the one-sided margins with drift
# A missing, repeated or garbled point, a supply that did not reach the deck, or a temperature
# that did not move the QVCO's current fails (exit 1).

function num(x) { return x ~ /^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/ }
function die(msg) { print "qvco_drift.awk: " msg > "/dev/stderr"; bad = 1; exit 1 }
function near(a, b) { d = a - b; return (d < 0 ? -d : d) < 1e-6 }
function key(name, v) { return name SUBSEP sprintf("%.4f", v) }

# Linear in the two points around f; outside them, the nearest segment.
function cross(name, f,    i, k, lo) {
    k = 0
    for (i = 1; i <= nv[name]; i++) vs[++k] = vl[name, i]
    if (k < 2) die(name ": fewer than two points")
    lo = 1
    for (i = 1; i < k; i++) if (fq[key(name, vs[i])] <= f) lo = i
    if (lo >= k) lo = k - 1
    a = fq[key(name, vs[lo])]; b = fq[key(name, vs[lo + 1])]
    return vs[lo] + (vs[lo + 1] - vs[lo]) * (f - a) / (b - a)
}

BEGIN {
    far["cold"] = "-40 1.89"; far["hot"] = "125 1.71"
    far["cold_low_vdd"] = "-40 1.71"; far["hot_high_vdd"] = "125 1.89"
    own["cold_own_vdd"] = "-40 " vdd; own["hot_own_vdd"] = "125 " vdd
    if (mode != "lock" && mode != "at" && mode != "figures") die("mode '" mode "'")
    if (!num(temp) || !num(vdd)) die("no corner temperature or supply")
    if (mode != "at" && !(num(target) && target > 1e9)) die("no target")
    if (mode != "lock" && !num(vlock)) die("no lock vctrl")
    if (mode == "figures" && !(num(vlo) && num(vhi) && 0.4 < vlo && vlo < vhi && vhi < 1.3))
        die("window edges '" vlo "', '" vhi "'")
}

$1 == "drift_point" {
    if (NF != 8) die("line " FNR ": " NF " fields")
    for (i = 3; i <= 8; i++) if (!num($i)) die("line " FNR ": field " i " '" $i "'")
    name = $2
    if (name == "corner") { t = temp; s = vdd }
    else if (name in far) { split(far[name], tv, " "); t = tv[1]; s = tv[2] }
    else if (name in own && mode == "figures") { split(own[name], tv, " "); t = tv[1]; s = tv[2] }
    else die("line " FNR ": condition '" name "'")
    if (!near($3, t) || !near($4, s)) die(name " ran at " $3 " C and " $4 " V")
    if ($8 - $4 > 1e-3 || $4 - $8 > 1e-3) die(name ": vddq read " $8 " V against " $4 " V")
    if (!($6 > 1e9 && $6 < 5e9)) die(name ": frequency " $6)
    if (!($7 > 0)) die(name ": supply current " $7)
    k = key(name, $5)
    if (k in fq) die(name " at " $5 " V twice")
    fq[k] = $6; idd[k] = $7
    vl[name, ++nv[name]] = $5 + 0
    tc[name] = $3 + 0; sc[name] = $4 + 0
}

END {
    if (bad) exit 1

    # CORNER POINTS, RISING
    n = nv["corner"]
    for (i = 1; i <= n; i++)
        for (j = i + 1; j <= n; j++)
            if (vl["corner", j] < vl["corner", i]) { x = vl["corner", i]; vl["corner", i] = vl["corner", j]; vl["corner", j] = x }
    for (i = 2; i <= n; i++)
        if (fq[key("corner", vl["corner", i])] <= fq[key("corner", vl["corner", i - 1])])
            die("corner: f does not rise from " vl["corner", i - 1] " to " vl["corner", i] " V")

    if (mode == "lock") {
        if (n < 3) die("corner: " n " points, need 3")
        if (!(key("corner", 0.4) in fq) || !(key("corner", 1.3) in fq)) die("corner: no point at 0.4 or 1.3 V")
        if (target < fq[key("corner", 0.4)] || target > fq[key("corner", 1.3)])
            die("corner: target outside " fq[key("corner", 0.4)] " to " fq[key("corner", 1.3)] " Hz")
        printf "vctrl_lock_v = %.4f\n", cross("corner", target)
        exit 0
    }

    # DRIFT AT THE LOCK VCTRL
    if (!(key("corner", vlock) in fq)) die("corner: no point at " vlock " V")
    f0 = fq[key("corner", vlock)]
    if (mode == "figures") for (c in own) far[c] = own[c]
    for (c in far) {
        if (!(key(c, vlock) in fq)) die(c ": no point at " vlock " V")
        dr[c] = fq[key(c, vlock)] - f0
        # A far end at the corner's own temperature and supply must read the corner.
        if (near(tc[c], temp) && near(sc[c], vdd) && (dr[c] > 1e3 || dr[c] < -1e3))
            die(c ": reads " dr[c] " Hz off the corner at the same temperature and supply")
    }
    # TEMPERATURE CHECK
    # At one supply the QVCO's current follows the bias block's, which moves by 30 to 40% from
    # -40 to 125 C; under 2% means that the temperature did not reach the models.
    split("cold hot_high_vdd cold_low_vdd hot", pr, " ")
    for (i = 1; i <= 3; i += 2) {
        a = idd[key(pr[i], vlock)]; b = idd[key(pr[i + 1], vlock)]
        if ((a - b) / (a + b) * 2 < 0.02 && (b - a) / (a + b) * 2 < 0.02)
            die(pr[i] " and " pr[i + 1] ": QVCO current " a " and " b " A, temperature did not move it")
    }
    printf "drift_vctrl_v = %.4f\n", vlock
    printf "drift_cold_mhz = %.4g\ndrift_hot_mhz = %.4g\n", dr["cold"] / 1e6, dr["hot"] / 1e6
    printf "drift_cold_low_vdd_mhz = %.4g\ndrift_hot_high_vdd_mhz = %.4g\n", dr["cold_low_vdd"] / 1e6, dr["hot_high_vdd"] / 1e6
    if (mode == "at") exit 0
    printf "drift_cold_own_vdd_mhz = %.4g\ndrift_hot_own_vdd_mhz = %.4g\n", dr["cold_own_vdd"] / 1e6, dr["hot_own_vdd"] / 1e6

    # LOCK VCTRL AT EACH FAR END
    # Where the band holds what the corner read at the lock vctrl, through that end's 0.4 V,
    # lock and 1.3 V points, so an end equal to the corner reads the lock vctrl itself.
    lo = fq[key("corner", 0.4)]; hi = fq[key("corner", 1.3)]
    if (!(key("corner", vlo) in fq) || !(key("corner", vhi) in fq) || !(key("corner", 0.4) in fq) || !(key("corner", 1.3) in fq))
        die("corner: no point at 0.4 V, a window edge or 1.3 V")
    printf "lock_vctrl_v = %.4f\n", vlock
    up = 0; down = 0; upt = 0; downt = 0
    for (c in far) {
        for (i = 1; i <= nv[c]; i++)
            for (j = i + 1; j <= nv[c]; j++)
                if (vl[c, j] < vl[c, i]) { x = vl[c, i]; vl[c, i] = vl[c, j]; vl[c, j] = x }
        if (!(key(c, 0.4) in fq) || !(key(c, 1.3) in fq)) die(c ": no point at 0.4 or 1.3 V")
        for (i = 2; i <= nv[c]; i++)
            if (fq[key(c, vl[c, i])] <= fq[key(c, vl[c, i - 1])]) die(c ": f does not rise with vctrl")
        lv[c] = cross(c, f0)
        # The drift that each band end sees
        dtop = fq[key(c, 1.3)] - hi
        dbot = fq[key(c, 0.4)] - lo
        if (dtop < up) up = dtop
        if (dbot > down) down = dbot
        if (c in own && dtop < upt) upt = dtop
        if (c in own && dbot > downt) downt = dbot
    }
    printf "lock_vctrl_cold_v = %.4f\nlock_vctrl_hot_v = %.4f\n", lv["cold"], lv["hot"]
    printf "lock_vctrl_cold_low_vdd_v = %.4f\nlock_vctrl_hot_high_vdd_v = %.4f\n", lv["cold_low_vdd"], lv["hot_high_vdd"]

    # MARGIN
    # The window check leaves vctrl between vlo and vhi at some point of the spread's ramp.
    # Above: from vhi, the spread's full depth back up to its top, and the band's top end
    # falling by the worst drift. Below: from vlo, the full depth down from the top, and the
    # bottom end rising by the worst drift.
    spread = 0.005 * target
    fl = fq[key("corner", vlo)]; fh = fq[key("corner", vhi)]
    printf "window_width_mhz = %.4g\n", (fh - fl) / 1e6
    printf "window_room_up_mhz = %.4g\nwindow_room_down_mhz = %.4g\n", (hi - fh) / 1e6, (fl - lo) / 1e6
    printf "drift_top_mhz = %.4g\ndrift_bottom_mhz = %.4g\n", up / 1e6, down / 1e6
    mu = (hi + up - fh - spread) / 1e6
    md = (fl - lo - down - spread) / 1e6
    printf "margin_up_mhz = %.4g\nmargin_down_mhz = %.4g\n", mu, md
    printf "margin_with_drift_mhz = %.4g\n", (mu < md) ? mu : md
    # The same with the supply held at the search's own
    mu = (hi + upt - fh - spread) / 1e6
    md = (fl - lo - downt - spread) / 1e6
    printf "margin_temp_only_mhz = %.4g\n", (mu < md) ? mu : md
}
