# Rising crossings in wrdata output of ilfd_out (column 2), inj (column 4) and, when present, of
# the core difference out2p - out2n (columns 6 and 8).
#
# mode=free: one frequency for each of the first codes (8 unless given) segments, from the rising
#   edges of ilfd_out after lead + code*seg + settle and before the segment ends.
#   Prints "code CODE FREQ_GHZ EDGES".
# mode=lock: over the window from t0 to the end, counts input edges against ilfd_out edges and
#   takes the drift of the core edges against twice the mean input period. The drift is read
#   on the core, because the restorer's input bias is still settling and moves its output
#   edges by a few ps. Prints "lock LOCKED FOUT_GHZ RATIO DRIFT_UI EDGES_IN EDGES_OUT", where a
#   locked divider has twice as many input edges as output edges and a drift under tol input
#   periods. FOUT and RATIO (fin/fout) come from the core. A core whose swing after t0 stays
#   under 0.1 V has stopped, and is reported as unlocked with FOUT 0 and RATIO 0.

function crossing(tp, vp, tc, vc) { return tp + (level - vp) * (tc - tp) / (vc - vp) }

function zero(tp, vp, tc, vc) { return tp + vp * (tc - tp) / (vp - vc) }

NF >= 4 && $1 + 0 == $1 {
    t = $1 + 0; out = $2 + 0; inj = $4 + 0; core = NF >= 8 ? $6 - $8 : 0
    if (started) {
        if (last_out < level && out >= level) rise_out[++n_out] = crossing(last_t, last_out, t, out)
        if (last_inj < level && inj >= level) rise_in[++n_in] = crossing(last_t, last_inj, t, inj)
        if (last_core < 0 && core >= 0) rise_core[++n_core] = zero(last_t, last_core, t, core)
    }
    started = 1; last_t = t; last_out = out; last_inj = inj; last_core = core
    if (t >= t0) { if (!seen || core > core_hi) core_hi = core; if (!seen || core < core_lo) core_lo = core; seen = 1 }
}

END {
    if (!started) { print "edges: no data" > "/dev/stderr"; exit 1 }
    if (mode == "free") {
        if (codes == "") codes = 8
        for (code = 0; code < codes; code++) {
            from = lead + code * seg + settle; to = lead + (code + 1) * seg
            first = 0; count = 0
            for (i = 1; i <= n_out; i++)
                if (rise_out[i] >= from && rise_out[i] < to) {
                    if (!first) first = rise_out[i]
                    final = rise_out[i]; count++
                }
            if (count < 3) { printf "edges: code %d has %d edges in its window\n", code, count > "/dev/stderr"; exit 1 }
            printf "code %d %.5f %d\n", code, (count - 1) / (final - first) / 1e9, count
        }
        exit 0
    }
    if (mode == "lock") {
        a = 0; b = 0
        for (i = 1; i <= n_in; i++) if (rise_in[i] >= t0) { if (!a) a = i; b = i }
        c = 0; d = 0
        for (i = 1; i <= n_out; i++) if (rise_out[i] >= t0) { if (!c) c = i; d = i }
        e = 0; f = 0
        for (i = 1; i <= n_core; i++) if (rise_core[i] >= t0) { if (!e) e = i; f = i }
        if (b - a < 8) { print "edges: too few input edges after t0" > "/dev/stderr"; exit 1 }
        if (core_hi - core_lo < 0.1 || f - e < 4 || d - c < 4) {
            printf "lock 0 0 0 99 0 0\n"
            exit 0
        }
        period_in = (rise_in[b] - rise_in[a]) / (b - a)
        fout = (f - e) / (rise_core[f] - rise_core[e])
        lo = 1e9; hi = -1e9
        for (i = e; i <= f; i++) {
            drift = (rise_core[i] - rise_core[e] - 2 * period_in * (i - e)) / period_in
            if (drift < lo) lo = drift
            if (drift > hi) hi = drift
        }
        # count between points half an input period away from the output edges' mean phase, so
        # that no input edge sits on a boundary, and one output period inside the window at each end
        sx = 0; sy = 0; pi2 = 8 * atan2(1, 1)
        for (i = c; i <= d; i++) { x = pi2 * (rise_out[i] - rise_in[a]) / period_in; sx += cos(x); sy += sin(x) }
        shift = 0.5 - atan2(sy, sx) / pi2
        if (shift >= 1) shift -= 1
        shift *= period_in
        edges_in = 0; edges_out = d - c - 2
        for (i = a; i <= b; i++) if (rise_in[i] >= rise_out[c + 1] + shift && rise_in[i] < rise_out[d - 1] + shift) edges_in++
        locked = (edges_in == 2 * edges_out && hi - lo < tol) ? 1 : 0
        printf "lock %d %.5f %.6f %.4f %d %d\n", locked, fout / 1e9, 1 / (period_in * fout), hi - lo, edges_in, edges_out
        exit 0
    }
    print "edges: mode must be free or lock" > "/dev/stderr"; exit 1
}
