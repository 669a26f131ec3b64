#pragma once

#include <string>
#include <vector>

#include "raw_file.hpp"

namespace strobe {

// One TSPC run on a clock that holds start_ghz until settle and then sweeps up or down.
struct DividerSweep {
    int modulus = 0;
    bool up = true;
    double start_ghz = 0;
    double settle = 0;
};

struct DividerRun {
    int count_errors = 0;      // wrong counts in the steady stretch, or too few periods there
    double limit_ghz = 0;      // highest (up) or lowest (down) input frequency still counted right
    bool failed = false;       // the count broke during the sweep, so limit_ghz is the divider's
    double duty_pct = 0;       // of div over the steady stretch
    double power_uw = 0;       // from i(vdd) over the steady stretch
    double ripple_pct = 0;     // worst distance of div from its rail, 50 ps or more from its edges
    double rise_ps = 0;        // 10 to 90% of div, mean over the steady stretch
};

// Reads v(vdd), v(ck), v(div) and i(vdd) from the run.
DividerRun divider_run(const Plot& plot, const DividerSweep& sweep);

// Figures of every modulus from its up and down sweeps, and the worst over moduli
struct DividerFigures {
    struct Modulus {
        int modulus = 0;
        DividerRun up, down;
    };
    std::vector<Modulus> moduli;
    int count_errors = 0;
    double fmax_ghz = 0; // lowest of the up limits
    double fmin_ghz = 0; // highest of the down limits
    double ripple_pct = 0;
    double rise_ps = 0;
};

DividerFigures divider_figures(const std::vector<DividerFigures::Modulus>& moduli);

} // namespace strobe
