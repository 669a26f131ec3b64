#include "gate.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "waveform.hpp"

namespace strobe {

namespace {

struct Crossing {
    double time;
    bool rising;
};

std::string at_time(const char* what, double time) {
    char text[96];
    std::snprintf(text, sizeof text, "%s at %.4g s", what, time);
    return text;
}

// A run can stop while ck_out is still on its way from one rail to the other. The points after
// the last one near a rail are left out of the ripple when the output moves steadily away from
// that rail to the end, because that stretch is an unfinished edge. A bump that turns back before
// the end is still judged.
std::size_t before_unfinished_edge(const std::vector<double>& output) {
    const double near_rail = 0.1, wobble = 0.005;
    std::size_t settled = output.size() - 1;
    while (settled > 0 && std::min(output[settled], 1 - output[settled]) > near_rail) --settled;
    const double direction = output[settled] < 0.5 ? 1 : -1;
    for (std::size_t point = settled + 1; point < output.size(); ++point)
        if (direction * (output[point] - output[point - 1]) < -wobble) return output.size();
    return settled + 1;
}

} // namespace

GateFigures gate_figures(const Plot& plot, const std::vector<GateEvent>& events, double period) {
    if (!(period > 0)) throw MeasureError("the gate period must be positive");
    if (events.size() < 2 || events.back().kind != "end") throw MeasureError("the gate events have no end");
    const auto& all_time = plot["time"];
    if (all_time.back() < events.back().time * (1 - 1e-6)) throw MeasureError("the gate run stops before its last event");

    // NORMALISED WAVEFORMS
    std::vector<double> time, clock, output;
    const auto &vdd = plot["vdd"], &ck = plot["ck"], &ck_out = plot["ck_out"];
    for (std::size_t point = 0; point < all_time.size(); ++point) {
        if (all_time[point] <= 0.5e-9) continue;
        if (!(vdd[point] > 0)) throw MeasureError(at_time("no supply", all_time[point]));
        time.push_back(all_time[point]);
        clock.push_back(ck[point] / vdd[point]);
        output.push_back(ck_out[point] / vdd[point]);
    }
    if (time.size() < 2) throw MeasureError("the gate run has no points after 0.5 ns");

    GateFigures figures;
    const double first_event = events.front().time;

    // CROSSINGS
    // No hysteresis on ck_out: a runt that just crosses half the supply is a short pulse.
    const auto clock_rises = crossings(time, clock, 0.5, Edge::rising, 0);
    const auto clock_falls = crossings(time, clock, 0.5, Edge::falling, 0);
    std::vector<Crossing> edges;
    for (double edge : crossings(time, output, 0.5, Edge::rising, 0)) edges.push_back({edge, true});
    for (double edge : crossings(time, output, 0.5, Edge::falling, 0)) edges.push_back({edge, false});
    std::sort(edges.begin(), edges.end(), [](const Crossing& a, const Crossing& b) { return a.time < b.time; });

    // SHORTEST PULSE
    double shortest = 1e300;
    for (std::size_t index = 1; index < edges.size(); ++index)
        shortest = std::min(shortest, 100 * (edges[index].time - edges[index - 1].time) / period);
    figures.pulses = edges.empty() ? 0 : static_cast<int>(edges.size()) - 1;

    // CLOCK DUTY AFTER THE RESET IS RELEASED
    double clock_high = 0;
    int clock_cycles = 0;
    for (double fall : clock_falls) {
        if (fall <= first_event) continue;
        const auto rise = std::lower_bound(clock_rises.begin(), clock_rises.end(), fall);
        if (rise == clock_rises.begin()) continue;
        clock_high += fall - *(rise - 1);
        ++clock_cycles;
    }
    figures.ck_duty_pct = clock_cycles ? 100 * clock_high / clock_cycles / period : 0;

    // EVENTS
    // on starts ck_out within 5 periods, off stops it within 4, and idle and change allow no rise.
    for (std::size_t event = 0; event + 1 < events.size(); ++event) {
        const double start = events[event].time, end = events[event + 1].time;
        const std::string& kind = events[event].kind;
        double first = -1, last = -1, last_fall = -1;
        for (const auto& edge : edges) {
            if (edge.time <= start || edge.time >= end) continue;
            if (!edge.rising) {
                last_fall = edge.time;
                continue;
            }
            if (first < 0) first = edge.time;
            last = edge.time;
        }
        if (kind == "off" && last_fall >= 0) figures.stop_periods = std::max(figures.stop_periods, (last_fall - start) / period);
        if (kind == "on" && (first < 0 || first - start > 5 * period)) figures.errors.push_back(at_time("no start after on", start));
        if (kind == "off" && last >= 0 && last - start > 4 * period) figures.errors.push_back(at_time("late stop after off", start));
        if ((kind == "idle" || kind == "change") && first >= 0) figures.errors.push_back(at_time("pulse while idle", first));
        if (kind == "change") {
            ++figures.changes;
            const double level = level_at(time, output, start);
            figures.change_level_pct = std::max(figures.change_level_pct, 100 * level);
            if (level > 0.1) figures.errors.push_back(at_time("ck_out high at the channel change reset", start));
        }
    }

    // RESET LEVEL BEFORE THE FIRST RELEASE
    double reset_level = 0;
    for (std::size_t point = 0; point < time.size() && time[point] < first_event; ++point) reset_level = std::max(reset_level, output[point]);
    figures.reset_level_pct = 100 * reset_level;
    if (reset_level > 0.1) figures.errors.push_back("ck_out leaves ground in reset");

    // RIPPLE
    // A runt that never crosses half the supply shows as the worst distance from the rail 30 ps
    // or more away from any crossing.
    double ripple = 0;
    std::size_t next = 0;
    const std::size_t judged = before_unfinished_edge(output);
    for (std::size_t point = 0; point < judged; ++point) {
        while (next < edges.size() && edges[next].time <= time[point]) ++next;
        if (next > 0 && time[point] - edges[next - 1].time < 30e-12) continue;
        if (next < edges.size() && edges[next].time - time[point] < 30e-12) continue;
        ripple = std::max(ripple, std::min(output[point], 1 - output[point]));
    }
    figures.ripple_pct = 100 * std::max(ripple, 0.0);
    if (ripple > 0.1) figures.errors.push_back("ck_out ripple over a tenth of the supply");

    // STEADY CYCLES
    // A rise, a fall and a rise within 1.5 periods; the delay runs from the last ck rise before
    // the output rise.
    double duty = 0, delay = 0;
    int cycles = 0;
    for (std::size_t index = 0; index + 2 < edges.size(); ++index) {
        if (!edges[index].rising || edges[index + 2].time - edges[index].time > 1.5 * period) continue;
        const auto rise = std::lower_bound(clock_rises.begin(), clock_rises.end(), edges[index].time);
        if (rise == clock_rises.begin()) throw MeasureError(at_time("an output rise before any clock rise", edges[index].time));
        ++cycles;
        duty += (edges[index + 1].time - edges[index].time) / (edges[index + 2].time - edges[index].time);
        delay += edges[index].time - *(rise - 1);
    }
    figures.duty_pct = cycles ? 100 * duty / cycles : 0;
    figures.delay_ps = cycles ? 1e12 * delay / cycles : 0;

    if (edges.size() < 2 || cycles == 0) {
        figures.errors.push_back("no steady output cycle");
        shortest = 0;
    }
    figures.min_pulse_pct = shortest;
    return figures;
}

GateFigures worst_of(const std::vector<GateFigures>& parts) {
    if (parts.empty()) throw MeasureError("no gate runs to combine");
    GateFigures worst = parts.front();
    const auto further = [](double duty, double other) { return std::abs(other - 50) > std::abs(duty - 50) ? other : duty; };
    for (std::size_t index = 1; index < parts.size(); ++index) {
        const auto& part = parts[index];
        worst.min_pulse_pct = std::min(worst.min_pulse_pct, part.min_pulse_pct);
        worst.pulses += part.pulses;
        worst.duty_pct = further(worst.duty_pct, part.duty_pct);
        worst.ck_duty_pct = further(worst.ck_duty_pct, part.ck_duty_pct);
        worst.delay_ps = std::max(worst.delay_ps, part.delay_ps);
        worst.reset_level_pct = std::max(worst.reset_level_pct, part.reset_level_pct);
        worst.ripple_pct = std::max(worst.ripple_pct, part.ripple_pct);
        worst.changes += part.changes;
        worst.change_level_pct = std::max(worst.change_level_pct, part.change_level_pct);
        worst.stop_periods = std::max(worst.stop_periods, part.stop_periods);
        worst.errors.insert(worst.errors.end(), part.errors.begin(), part.errors.end());
    }
    return worst;
}

} // namespace strobe
