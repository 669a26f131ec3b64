# EVENTS, THEN THE WAVEFORM
FNR == 1 { file++ }
file == 1 { at[++ne] = $1; kind[ne] = $2; next }
FNR == 1 { next }
{
    t = $1; v = $2; c = $3; o = $4
    if (t > 0.5e-9) {
        if (pc != "" && pc < v / 2 && c >= v / 2) ck[++nck] = t - (c - v / 2) / (c - pc) * (t - pt)
        if (pc != "" && pc >= v / 2 && c < v / 2 && nck > 0 && t > at[1]) { ck_high += t - (c - v / 2) / (c - pc) * (t - pt) - ck[nck]; ck_cycles++ }
        if (po != "" && (po - v / 2) * (o - v / 2) < 0) { nx++; x[nx] = t - (o - v / 2) / (o - po) * (t - pt); up[nx] = o > po }
        if (t < at[1] && o / v > worst_reset) worst_reset = o / v
        ns++; st[ns] = t; so[ns] = o / v
    }
    pt = t; pc = c; po = o
}
END {
    # every interval between two crossings of ck_out is a high or low pulse
    shortest = ""
    for (i = 2; i <= nx; i++) { w = 100 * (x[i] - x[i - 1]) / T; if (shortest == "" || w < shortest) shortest = w }
    # on starts ck_out within 5 T, off stops it within 4 T, idle and the reset before it allow no pulse
    errors = 0
    for (e = 1; e < ne; e++) {
        first = ""; last = ""
        for (i = 1; i <= nx; i++) if (up[i] && x[i] > at[e] && x[i] < at[e + 1]) { if (first == "") first = x[i]; last = x[i] }
        if (kind[e] == "on" && (first == "" || first - at[e] > 5 * T)) { errors++; printf "no start after %.4g s\n", at[e] > "/dev/stderr" }
        if (kind[e] == "off" && last != "" && last - at[e] > 4 * T) { errors++; printf "late stop after %.4g s\n", at[e] > "/dev/stderr" }
        if (kind[e] == "idle" && first != "") { errors++; printf "pulse while idle at %.4g s\n", first > "/dev/stderr" }
    }
    # a runt that never crosses vdd / 2 shows as ripple: the worst distance from the rail 30 ps or
    # more away from any crossing
    ripple = 0; k = 0
    for (i = 1; i <= ns; i++) {
        while (k < nx && x[k + 1] <= st[i]) k++
        if ((k > 0 && st[i] - x[k] < 30e-12) || (k < nx && x[k + 1] - st[i] < 30e-12)) continue
        r = so[i] > 0.5 ? 1 - so[i] : so[i]
        if (r > ripple) ripple = r
    }
    if (ripple > 0.1) { errors++; printf "ck_out ripple of %.2f vdd\n", ripple > "/dev/stderr" }
    if (worst_reset > 0.1) { errors++; printf "ck_out reached %.2f vdd in reset\n", worst_reset > "/dev/stderr" }
    # steady cycles: rise, fall and rise within 1.5 T, delay from the last ck rise before the output rise
    j = 1
    for (i = 1; i + 2 <= nx; i++) {
        if (!up[i] || x[i + 2] - x[i] > 1.5 * T) continue
        cycles++; duty += (x[i + 1] - x[i]) / (x[i + 2] - x[i])
        while (j < nck && ck[j + 1] < x[i]) j++
        delay += x[i] - ck[j]
    }
    if (shortest == "" || cycles == 0) { errors++; shortest = 0 }
    printf "min_pulse_pct = %.2f\n", shortest
    printf "pulses = %d\n", nx - 1
    printf "duty_pct = %.2f\n", cycles ? 100 * duty / cycles : 0
    printf "ck_duty_pct = %.2f\n", ck_cycles ? 100 * ck_high / ck_cycles / T : 0
    printf "delay_ps = %.2f\n", cycles ? 1e12 * delay / cycles : 0
    printf "reset_level_pct = %.2f\n", 100 * worst_reset
    printf "ripple_pct = %.2f\n", 100 * ripple
    printf "gate_errors = %d\n", errors
}
