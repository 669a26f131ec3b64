# Times go out in whole picoseconds: a breakpoint a fraction of a step off the 1 ps grid made the
# time step collapse in one run.
function ps(x) { return sprintf("%dp", int(x * 1e12 + 0.5)) }

# one cycle of the source, which feeds an inverting kit stage
function cycle(p) {
    printf "\n+ %s 0 %s {vdd} %s {vdd} %s 0", ps(t), ps(t + edge), ps(t + p / 2), ps(t + p / 2 + edge)
    t += p
}

BEGIN {
    edge = 10e-12; t = 0.5e-9; p = 1e-9 / f0
    printf ".param m0=%d m1=%d\n", mod % 2, int(mod / 2)
    printf "Vsrc src 0 pwl(0 0"

    # steady stretch at f0
    for (i = 0; i < n0; i++) cycle(p)
    settle = t

    # geometric sweep to f1 by r a cycle, then n1 cycles at f1
    up = (f1 > f0)
    while (up ? 1e-9 / p < f1 : 1e-9 / p > f1) { cycle(p); p = up ? p / r : p * r }
    p = 1e-9 / f1
    for (i = 0; i < n1; i++) cycle(p)
    print ")"
    printf "* stop %.6e settle %.6e\n", t, settle
}
