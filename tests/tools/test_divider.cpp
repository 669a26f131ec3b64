#include <algorithm>
#include <string>
#include <vector>

#include "checks.hpp"
#include "divider.hpp"
#include "signals.hpp"
#include "stimulus.hpp"
#include "waveform.hpp"

using namespace strobe;
using namespace checks;
using namespace signals;

namespace {

const double vdd = 0.7, start_ghz = 3.2;
const int modulus = 5;

struct Run {
    bool up = true;
    std::vector<std::pair<double, int>> steps; // after the steady stretch: frequency (GHz) and cycles
    double failing_ghz = 0;                    // the divider counts one more from the first period holding this
    int dropped_rise = -1;                     // a div rise left out, by its index
    Changes extra;                             // added to div
    double stop = 0;                           // cut the run here when set
};

const int steady_cycles = 31;
const double settle = sweep_clock_start + steady_cycles / start_ghz * 1e-9;

// ck rises at the steady frequency and then at each step's; div rises on every fifth ck rise
// (one later than that while failing), 15 ps behind it, and stays high for two ck periods.
Plot divider_plot(const Run& run) {
    std::vector<double> rises, frequencies;
    double moment = sweep_clock_start;
    auto add = [&](double ghz, int cycles) {
        for (int cycle = 0; cycle < cycles; ++cycle) {
            rises.push_back(moment);
            frequencies.push_back(ghz);
            moment += 1e-9 / ghz;
        }
    };
    add(start_ghz, steady_cycles);
    for (const auto& step : run.steps) add(step.first, step.second);
    const double stop = run.stop > 0 ? run.stop : moment;

    Changes clock, divided;
    for (std::size_t index = 0; index < rises.size(); ++index) {
        clock.push_back({rises[index], vdd});
        clock.push_back({rises[index] + 0.5e-9 / frequencies[index], 0});
    }
    std::size_t index = 2;
    for (int count = 0; index + 2 < rises.size(); ++count) {
        int length = modulus;
        for (std::size_t ahead = index; ahead < std::min(rises.size(), index + modulus); ++ahead)
            if (run.failing_ghz > 0 && frequencies[ahead] == run.failing_ghz) length = modulus + 1;
        if (count != run.dropped_rise) {
            divided.push_back({rises[index] + 15e-12, vdd});
            divided.push_back({rises[index + 2] + 15e-12, 0});
        }
        index += length;
    }
    divided.insert(divided.end(), run.extra.begin(), run.extra.end());
    std::sort(divided.begin(), divided.end());

    const auto time = grid(stop);
    std::vector<double> current(time.size(), -1e-3);
    return plot({"time", "v(vdd)", "v(ck)", "v(div)", "i(vdd)"},
                {time, constant(time, vdd), sample(time, 0, clock), sample(time, 0, divided), current});
}

DividerSweep sweep(bool up) {
    DividerSweep made;
    made.modulus = modulus;
    made.up = up;
    made.start_ghz = start_ghz;
    made.settle = settle;
    return made;
}

} // namespace

int main() {
    // SWEEP UP TO A FAILING DIVIDER
    Run run;
    run.steps = {{4.0, 10}, {5.0, 10}, {6.0, 20}};
    run.failing_ghz = 6.0;
    auto result = divider_run(divider_plot(run), sweep(true));
    check(result.count_errors == 0, "steady counts of 5 are right, got " + std::to_string(result.count_errors) + " errors");
    near(result.limit_ghz, 5.0, 1e-3, "the last right count holds 5 GHz");
    check(result.failed, "a miscount at 6 GHz ends the sweep");
    near(result.duty_pct, 40, 0.05, "div high for two of five periods");
    near(result.power_uw, 700, 1e-3, "1 mA from 0.7 V");
    near(result.rise_ps, 8, 0.01, "a 10 ps linear edge rises from 10 to 90% in 8 ps");
    near(result.ripple_pct, 0, 1e-9, "a clean div has no ripple");

    // A SWEEP THAT ENDS WITH THE DIVIDER STILL COUNTING
    run.failing_ghz = 0;
    result = divider_run(divider_plot(run), sweep(true));
    near(result.limit_ghz, 6.0, 1e-3, "the sweep end is the limit");
    check(!result.failed, "a divider counting to the end has not failed");

    // SWEEP DOWN
    run = Run();
    run.up = false;
    run.steps = {{2.0, 10}, {1.0, 10}, {0.5, 15}};
    run.failing_ghz = 0.5;
    result = divider_run(divider_plot(run), sweep(false));
    near(result.limit_ghz, 1.0, 1e-4, "the last right count going down holds 1 GHz");
    check(result.failed, "a miscount at 0.5 GHz ends the down sweep");

    // STEADY STRETCH ERRORS AND RIPPLE
    run = Run();
    run.steps = {{4.0, 20}};
    run.dropped_rise = 3;
    result = divider_run(divider_plot(run), sweep(true));
    check(result.count_errors == 1, "a lost div edge is one wrong count, got " + std::to_string(result.count_errors));
    run.dropped_rise = -1;
    run.extra = pulses({sweep_clock_start + 14.6 / start_ghz * 1e-9}, 60e-12, 0.2 * vdd);
    result = divider_run(divider_plot(run), sweep(true));
    near(result.ripple_pct, 20, 0.05, "a bump of a fifth of vdd while div is low");

    // A DIVIDER THAT STOPS
    run = Run();
    run.steps = {{4.0, 40}};
    Plot stopped = divider_plot(run);
    auto& divided = stopped.values[3];
    for (std::size_t point = 0; point < divided.size(); ++point)
        if (stopped.values[0][point] > settle + 2e-9) divided[point] = 0;
    result = divider_run(stopped, sweep(true));
    check(result.failed, "a div that stops during the sweep has failed");

    // TRUNCATED RUN
    run = Run();
    run.steps = {{4.0, 20}};
    run.stop = settle - 1e-9;
    throws<MeasureError>([&] { divider_run(divider_plot(run), sweep(true)); }, "a run that stops inside the steady stretch");

    // WORST OVER MODULI, BOTH ORDERS
    DividerFigures::Modulus slow, fast;
    slow.modulus = 5;
    slow.up.limit_ghz = 8.0;
    slow.down.limit_ghz = 0.7;
    slow.up.ripple_pct = 3;
    slow.up.rise_ps = 20;
    slow.up.count_errors = 1;
    fast.modulus = 6;
    fast.up.limit_ghz = 9.0;
    fast.down.limit_ghz = 0.5;
    fast.up.ripple_pct = 2;
    fast.up.rise_ps = 25;
    fast.down.count_errors = 2;
    for (const auto& order : {std::vector<DividerFigures::Modulus>{slow, fast}, std::vector<DividerFigures::Modulus>{fast, slow}}) {
        const auto figures = divider_figures(order);
        near(figures.fmax_ghz, 8.0, 0, "the lowest up limit is the divider's fmax");
        near(figures.fmin_ghz, 0.7, 0, "the highest down limit is the divider's fmin");
        near(figures.ripple_pct, 3, 0, "the worst ripple");
        near(figures.rise_ps, 25, 0, "the slowest rise");
        check(figures.count_errors == 3, "count errors add up over runs");
    }
    throws<MeasureError>([] { divider_figures({}); }, "no runs");

    return summary();
}
