#include <algorithm>
#include <string>
#include <vector>

#include "checks.hpp"
#include "gate.hpp"
#include "signals.hpp"
#include "waveform.hpp"

using namespace strobe;
using namespace checks;
using namespace signals;

namespace {

const double period = 100e-12, vdd = 0.7, delay = 20e-12;

// Events of a short gate run: release, enable, gate off, a channel change and enable again
std::vector<GateEvent> events(double change = 5.0e-9) {
    return {{1.0e-9, "idle"}, {2.0e-9, "on"}, {4.0e-9, "off"}, {change, "change"}, {6.0e-9, "idle"}, {7.0e-9, "on"}, {9.0e-9, "end"}};
}

struct Run {
    double duty = 0.3;
    std::vector<std::pair<double, double>> windows{{2.2e-9, 4.2e-9}, {7.2e-9, 9.0e-9}}; // ck rises passed to ck_out
    Changes extra;                                                                          // more pulses on ck_out
    double stop = 9.0e-9;
};

// ck at the period and duty, and ck_out a delayed copy of the ck pulses inside the windows
Plot gate_plot(const Run& run) {
    const auto time = grid(run.stop);
    std::vector<double> rises, passed;
    for (double rise = 0; rise < run.stop; rise += period) {
        rises.push_back(rise);
        for (const auto& window : run.windows)
            if (rise >= window.first - 1e-15 && rise < window.second - 1e-15) passed.push_back(rise + delay);
    }
    Changes output = pulses(passed, run.duty * period, vdd);
    output.insert(output.end(), run.extra.begin(), run.extra.end());
    std::sort(output.begin(), output.end());
    return plot({"time", "v(vdd)", "v(ck)", "v(ck_out)"},
                {time, constant(time, vdd), sample(time, 0, pulses(rises, run.duty * period, vdd)), sample(time, 0, output)});
}

} // namespace

int main() {
    // CLEAN RUN, BOTH DUTIES
    Run run;
    auto figures = gate_figures(gate_plot(run), events(), period);
    near(figures.min_pulse_pct, 30, 0.05, "30% high time gives a 30% shortest pulse");
    near(figures.duty_pct, 30, 0.05, "output duty of a 30% clock");
    near(figures.ck_duty_pct, 30, 0.05, "clock duty of a 30% clock");
    near(figures.delay_ps, 20, 0.05, "ck_out 20 ps behind ck");
    check(figures.changes == 1, "one channel change checked");
    near(figures.change_level_pct, 0, 1e-9, "ck_out at ground when the channel change resets the gate");
    near(figures.stop_periods, 1.55, 1e-3, "the last output falls 1.55 periods after en falls");
    check(figures.errors.empty(), "a clean run has no gate errors");
    check(figures.pulses == 2 * (20 + 18) - 1, "every crossing of ck_out counts, got " + std::to_string(figures.pulses));
    near(figures.reset_level_pct, 0, 1e-9, "ck_out at ground in reset");

    run.duty = 0.7;
    figures = gate_figures(gate_plot(run), events(), period);
    near(figures.min_pulse_pct, 30, 0.05, "70% high time gives a 30% shortest pulse (the low time)");
    near(figures.duty_pct, 70, 0.05, "output duty of a 70% clock");
    check(figures.errors.empty(), "a clean run at 70% has no gate errors");

    // SHORT PULSES
    run = Run();
    run.extra = pulses({3.07e-9}, 10e-12, vdd);
    figures = gate_figures(gate_plot(run), events(), period);
    near(figures.min_pulse_pct, 10, 0.05, "a 10 ps runt is a 10% pulse");

    // RIPPLE AND RESET LEVEL
    run = Run();
    run.extra = pulses({6.5e-9}, 100e-12, 0.25 * vdd);
    figures = gate_figures(gate_plot(run), events(), period);
    near(figures.ripple_pct, 25, 0.05, "a bump of a quarter of vdd while idle is 25% ripple");
    check(figures.errors.size() == 1, "ripple over a tenth of vdd is one error");
    run.extra = pulses({0.8e-9}, 100e-12, 0.3 * vdd);
    figures = gate_figures(gate_plot(run), events(), period);
    near(figures.reset_level_pct, 30, 0.05, "a bump of 0.3 vdd in reset");
    check(figures.errors.size() == 2, "a bump in reset is an error, and ripple too");

    // RUN ENDING IN THE MIDDLE OF AN EDGE
    // The last ck_out pulse is falling through 60% of vdd when the run stops, 49 ps after its rise.
    const std::vector<GateEvent> cut_events{{1.0e-9, "idle"}, {2.0e-9, "on"}, {4.0e-9, "off"}, {5.0e-9, "change"},
                                            {6.0e-9, "idle"}, {7.0e-9, "on"}, {8.974e-9, "end"}};
    run = Run();
    run.duty = 0.5;
    run.stop = 8.974e-9;
    figures = gate_figures(gate_plot(run), cut_events, period);
    near(figures.ripple_pct, 0, 1e-6, "an edge cut off by the end of the run is no ripple");
    check(figures.errors.empty(), "a run that stops in the middle of a fall has no gate errors");

    run.extra = pulses({6.5e-9}, 100e-12, 0.25 * vdd);
    figures = gate_figures(gate_plot(run), cut_events, period);
    near(figures.ripple_pct, 25, 0.05, "a bump while idle is still 25% ripple when the run ends mid-edge");
    check(figures.errors.size() == 1, "and still one error");

    // A runt of 0.3 vdd that is on its way back down when the run stops
    const std::vector<GateEvent> idle_end{{1.0e-9, "idle"}, {2.0e-9, "on"}, {4.0e-9, "off"}, {5.0e-9, "change"},
                                          {6.0e-9, "idle"}, {8.969e-9, "end"}};
    run = Run();
    run.windows = {{2.2e-9, 4.2e-9}};
    run.stop = 8.969e-9;
    run.extra = pulses({8.944e-9}, 20e-12, 0.3 * vdd);
    figures = gate_figures(gate_plot(run), idle_end, period);
    near(figures.ripple_pct, 30, 0.05, "a runt turning back at the end of the run is 30% ripple");
    check(figures.errors.size() == 1, "a runt at the end of the run is one error");

    // SEQUENCE ERRORS
    run = Run();
    run.windows = {{2.2e-9, 5.5e-9}, {7.2e-9, 9.0e-9}};
    figures = gate_figures(gate_plot(run), events(5.03e-9), period);
    bool high_at_change = false, late_stop = false;
    for (const auto& error : figures.errors) {
        high_at_change = high_at_change || error.find("high at the channel change") != std::string::npos;
        late_stop = late_stop || error.find("late stop") != std::string::npos;
    }
    check(high_at_change, "ck_out high at a channel change reset is an error");
    near(figures.change_level_pct, 100, 1e-6, "ck_out at the top of a pulse at the channel change");
    check(late_stop, "ck_out running 10 periods after off is an error");

    run = Run();
    run.windows = {{2.2e-9, 4.2e-9}};
    figures = gate_figures(gate_plot(run), events(), period);
    check(figures.errors.size() == 1 && figures.errors[0].find("no start") != std::string::npos, "no output after on is an error");

    // start and stop limits of 5 and 4 periods, on both sides
    run = Run();
    run.windows = {{2.4e-9, 4.35e-9}, {7.2e-9, 9.0e-9}};
    check(gate_figures(gate_plot(run), events(), period).errors.empty(), "a start after 4.25 periods and a stop after 3.25 are in time");
    run.windows = {{2.6e-9, 4.2e-9}, {7.2e-9, 9.0e-9}};
    figures = gate_figures(gate_plot(run), events(), period);
    check(figures.errors.size() == 1 && figures.errors[0].find("no start") != std::string::npos, "a start after 6.25 periods is late");
    run.windows = {{2.2e-9, 4.55e-9}, {7.2e-9, 9.0e-9}};
    figures = gate_figures(gate_plot(run), events(), period);
    check(figures.errors.size() == 1 && figures.errors[0].find("late stop") != std::string::npos, "a stop after 5.25 periods is late");

    run = Run();
    run.windows = {{2.2e-9, 4.2e-9}, {6.2e-9, 9.0e-9}};
    figures = gate_figures(gate_plot(run), events(), period);
    check(!figures.errors.empty() && figures.errors[0].find("while idle") != std::string::npos, "a pulse while idle is an error");

    run = Run();
    run.windows = {};
    figures = gate_figures(gate_plot(run), events(), period);
    near(figures.min_pulse_pct, 0, 0, "no output at all reads a 0% pulse");

    // PARTS OF ONE SEQUENCE
    // The worst of each figure, counts summed, and the duty furthest from 50%
    run = Run();
    run.duty = 0.6;
    const auto clean = gate_figures(gate_plot(run), events(), period);
    run.duty = 0.45;
    run.extra = pulses({6.5e-9}, 100e-12, 0.25 * vdd);
    const auto rippled = gate_figures(gate_plot(run), events(), period);
    run = Run();
    run.extra = pulses({3.07e-9}, 10e-12, vdd);
    const auto runt = gate_figures(gate_plot(run), events(), period);
    figures = worst_of({clean, rippled, runt});
    near(figures.min_pulse_pct, 10, 0.05, "the runt of one part is the shortest pulse");
    near(figures.ripple_pct, 25, 0.05, "the ripple of another part");
    check(figures.pulses == clean.pulses + rippled.pulses + runt.pulses, "pulses of all parts counted");
    check(figures.changes == 3, "channel changes of all parts counted");
    check(figures.errors.size() == 1, "the ripple error of one part kept");
    figures = worst_of({rippled, clean});
    near(figures.duty_pct, 60, 0.05, "the output duty furthest from 50%, of 45 and 60%");
    near(figures.ck_duty_pct, 60, 0.05, "the clock duty furthest from 50%");
    figures = worst_of({runt});
    near(figures.min_pulse_pct, runt.min_pulse_pct, 0, "one part is its own worst");
    throws<MeasureError>([] { worst_of({}); }, "no parts to combine");

    // TRUNCATED OR WRONG INPUT
    run = Run();
    run.stop = 8e-9;
    throws<MeasureError>([&] { gate_figures(gate_plot(run), events(), period); }, "a run that stops before its end event");
    throws<MeasureError>([&] { gate_figures(gate_plot(Run()), {{1e-9, "idle"}}, period); }, "events without an end");
    throws<RawError>([&] {
        auto missing = gate_plot(Run());
        missing.variables[3] = "v(out)";
        gate_figures(missing, events(), period);
    }, "a run without ck_out");

    return summary();
}
