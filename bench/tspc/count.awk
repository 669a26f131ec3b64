NR == 1 { next }
{
    t = $1; v = $2; c = $3; d = $4
    # the supply ramps up over the first 0.3 ns and the clock starts at 0.5 ns
    if (t < 0.45e-9) next
    if (t_first != "" && t <= settle) energy += -$5 * v * (t - pt)
    if (pt != "" && pc < v / 2 && c >= v / 2) ck[++nck] = t - (c - v / 2) / (c - pc) * (t - pt)
    if (pt != "" && pd < v / 2 && d >= v / 2) { dr[++ndr] = t - (d - v / 2) / (d - pd) * (t - pt); kr[ndr] = nck }
    if (pt != "" && pd >= v / 2 && d < v / 2) df[++ndf] = t - (d - v / 2) / (d - pd) * (t - pt)
    # the counter takes up to five cycles to fall into its loop, so the count starts after skip
    if (t_first == "" && ndr > 0 && dr[ndr] >= skip) { t_first = dr[ndr]; i_first = ndr }
    if (t_first != "" && t <= settle) {
        ns++; st[ns] = t; sd[ns] = d / v
        if (pd < 0.1 * v && d >= 0.1 * v) t10 = t - (d - 0.1 * v) / (d - pd) * (t - pt)
        if (pd < 0.9 * v && d >= 0.9 * v && t10 != "") { rise += t - (d - 0.9 * v) / (d - pd) * (t - pt) - t10; nrise++; t10 = "" }
    }
    pt = t; pc = c; pd = d
}
END {
    nominal = 0; errors = 0; high = 0; span = 0
    extreme = ""; failed = 0
    if (i_first == "") { errors++; i_first = ndr }
    for (i = i_first; i < ndr; i++) {
        count = kr[i + 1] - kr[i]
        if (dr[i + 1] <= settle) {
            nominal++
            if (count != n) errors++
            for (j = 1; j <= ndf; j++) if (df[j] > dr[i] && df[j] < dr[i + 1]) high += df[j] - dr[i]
            span += dr[i + 1] - dr[i]
            continue
        }
        if (failed) continue
        if (count != n) { failed = 1; continue }
        for (j = kr[i] + 1; j <= kr[i + 1]; j++) {
            f = 1 / (ck[j] - ck[j - 1]) / 1e9
            if (extreme == "" || (up ? f > extreme : f < extreme)) extreme = f
        }
    }
    # a divider that stops leaves no interval behind, so a long quiet end also counts as a miscount
    if (ndr == 0 || nck - kr[ndr] > n + 1) failed = 1
    if (extreme == "") extreme = f0
    if (nominal < 2) errors++
    # ripple: the worst distance of div from its rail over the steady stretch, 50 ps or more
    # away from any of its edges
    i = 1; j = 1; ne = 0
    while (i <= ndr || j <= ndf) edges[++ne] = (j > ndf || (i <= ndr && dr[i] < df[j])) ? dr[i++] : df[j++]
    ripple = 0; k = 1
    for (i = 1; i <= ns; i++) {
        while (k < ne && edges[k + 1] <= st[i]) k++
        if ((st[i] - edges[k]) ^ 2 < 25e-22 || (k < ne && (edges[k + 1] - st[i]) ^ 2 < 25e-22)) continue
        r = sd[i] > 0.5 ? 1 - sd[i] : sd[i]
        if (r > ripple) ripple = r
    }
    # errors, sweep limit, sweep failed, duty, power, ripple, rise time
    printf "%d %.3f %d %.2f %.2f %.2f %.1f\n", errors, extreme, failed, \
        (span > 0 ? 100 * high / span : -1), (settle > t_first ? energy / (settle - t_first) * 1e6 : -1), 100 * ripple, \
        (nrise ? 1e12 * rise / nrise : -1)
}
