# Times go out in whole picoseconds, because a breakpoint a fraction of a step off the 1 ps grid
# can make the time step collapse.
function ps(x) { return sprintf("%dp", int(x * 1e12 + 0.5)) }

# Every source feeds an inverting kit stage, so it carries the complement of its signal.
function cycle(p) { clock = clock sprintf("\n+ %s 0 %s {vdd} %s {vdd} %s 0", ps(t), ps(t + edge), ps(t + p / 2), ps(t + p / 2 + edge)); t += p }
function level(s, at, high) { return s sprintf("\n+ %s %s %s %s", ps(at), high ? "{vdd}" : "0", ps(at + edge), high ? "0" : "{vdd}") }

BEGIN {
    edge = 10e-12; t = 0.2e-9; clock = "0 0"

    # ring start-up: cycles shrink from 1 ns to T over 3 ns
    while (t < 3.2e-9) cycle(1e-9 - (1e-9 - T) * t / 3.2e-9)

    # reset released with en low
    en = "0 {vdd}"; rst = "0 {vdd}"
    at = t + 6 * T; rst = level(rst, at, 1); print at, "idle" > list
    base = at + 6 * T

    # 16 phases k T / 16: en rises, rst_n falls and rises, en falls. The last block keeps rst_n
    # low long enough for hold to take over from the latches.
    for (k = 0; k < 16; k++) {
        on = base + k * T / 16; cut = on + 5 * T; back = cut + (k < 15 ? 2 : 14) * T; off = back + 5 * T
        en = level(en, on, 1); rst = level(rst, cut, 0); rst = level(rst, back, 1); en = level(en, off, 0)
        print on, "on" > list; print cut, "off" > list; print back, "on" > list; print off, "off" > list
        base = off + 4 * T - k * T / 16
    }
    stop = base + 2 * T
    while (t < stop) cycle(T)
    print stop, "end" > list
    printf "Vsrc src 0 pwl(%s)\nVen en_src 0 pwl(%s)\nVrst rst_src 0 pwl(%s)\n", clock, en, rst
}
