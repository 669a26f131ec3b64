#include "divider.hpp"

#include <algorithm>
#include <cmath>

#include "stimulus.hpp"
#include "waveform.hpp"

namespace strobe {

DividerRun divider_run(const Plot& plot, const DividerSweep& sweep) {
    const int modulus = sweep.modulus;
    if (modulus < 2) throw MeasureError("a divider modulus below 2");
    if (!(sweep.start_ghz > 0) || !(sweep.settle > sweep_clock_start)) throw MeasureError("a divider sweep without a steady stretch");
    const auto& all_time = plot["time"];
    if (all_time.back() <= sweep.settle) throw MeasureError("the divider run stops inside its steady stretch");

    // NORMALISED WAVEFORMS
    // The supply ramps over the first 0.3 ns and the clock starts at 0.5 ns.
    std::vector<double> time, clock, divided, power;
    const auto &vdd = plot["vdd"], &ck = plot["ck"], &div = plot["div"], &current = plot["i(vdd)"];
    for (std::size_t point = 0; point < all_time.size(); ++point) {
        if (all_time[point] < 0.45e-9) continue;
        if (!(vdd[point] > 0)) throw MeasureError("no supply after 0.45 ns");
        time.push_back(all_time[point]);
        clock.push_back(ck[point] / vdd[point]);
        divided.push_back(div[point] / vdd[point]);
        power.push_back(-current[point] * vdd[point]);
    }

    const auto clock_rises = crossings(time, clock, 0.5, Edge::rising, 0);
    const auto rises = crossings(time, divided, 0.5, Edge::rising, 0);
    const auto falls = crossings(time, divided, 0.5, Edge::falling, 0);
    auto clocks_before = [&](double moment) {
        return static_cast<int>(std::lower_bound(clock_rises.begin(), clock_rises.end(), moment) - clock_rises.begin());
    };

    DividerRun run;
    run.limit_ghz = sweep.start_ghz;

    // The counter takes up to five cycles to fall into its loop, so counting starts two div
    // periods after the clock does.
    const double skip = sweep_clock_start + 2 * modulus / sweep.start_ghz * 1e-9;
    const auto first = std::lower_bound(rises.begin(), rises.end(), skip);
    if (first == rises.end()) {
        run.count_errors = 1;
        run.failed = true;
        run.duty_pct = run.power_uw = run.rise_ps = -1;
        return run;
    }
    const double start = *first;

    // COUNTS
    int nominal = 0;
    double high = 0, span = 0;
    for (auto rise = first; rise + 1 != rises.end(); ++rise) {
        const double begin = *rise, end = *(rise + 1);
        const int count = clocks_before(end) - clocks_before(begin);
        if (end <= sweep.settle) {
            ++nominal;
            if (count != modulus) ++run.count_errors;
            for (double fall : falls)
                if (fall > begin && fall < end) high += fall - begin;
            span += end - begin;
            continue;
        }
        if (run.failed) continue;
        if (count != modulus) {
            run.failed = true;
            continue;
        }
        for (int edge = std::max(1, clocks_before(begin)); edge < clocks_before(end); ++edge) {
            const double frequency = 1e-9 / (clock_rises[edge] - clock_rises[edge - 1]);
            run.limit_ghz = sweep.up ? std::max(run.limit_ghz, frequency) : std::min(run.limit_ghz, frequency);
        }
    }
    // A divider that stops leaves no period behind, so a long quiet end counts as a miscount too.
    if (static_cast<int>(clock_rises.size()) - clocks_before(rises.back()) > modulus + 1) run.failed = true;
    if (nominal < 2) ++run.count_errors;
    run.duty_pct = span > 0 ? 100 * high / span : -1;
    run.power_uw = sweep.settle > start ? average(time, power, start, sweep.settle) * 1e6 : -1;

    // RIPPLE AND RISE TIME OVER THE STEADY STRETCH
    std::vector<double> edges(rises);
    edges.insert(edges.end(), falls.begin(), falls.end());
    std::sort(edges.begin(), edges.end());
    double ripple = 0;
    for (std::size_t point = 0; point < time.size() && time[point] <= sweep.settle; ++point) {
        if (time[point] <= start) continue;
        const auto after = std::lower_bound(edges.begin(), edges.end(), time[point]);
        if (after != edges.end() && *after - time[point] < 50e-12) continue;
        if (after != edges.begin() && time[point] - *(after - 1) < 50e-12) continue;
        ripple = std::max(ripple, std::min(divided[point], 1 - divided[point]));
    }
    run.ripple_pct = 100 * ripple;

    const auto low_marks = crossings(time, divided, 0.1, Edge::rising, 0);
    const auto high_marks = crossings(time, divided, 0.9, Edge::rising, 0);
    // a rise is timed from the last 10% crossing before its 90% crossing
    double rise_sum = 0, previous_top = start;
    int rise_count = 0;
    for (double top : high_marks) {
        if (top <= start) continue;
        if (top > sweep.settle) break;
        const auto low = std::lower_bound(low_marks.begin(), low_marks.end(), top);
        if (low != low_marks.begin() && *(low - 1) > previous_top) {
            rise_sum += top - *(low - 1);
            ++rise_count;
        }
        previous_top = top;
    }
    run.rise_ps = rise_count ? 1e12 * rise_sum / rise_count : -1;
    return run;
}

DividerFigures divider_figures(const std::vector<DividerFigures::Modulus>& moduli) {
    if (moduli.empty()) throw MeasureError("no divider runs");
    DividerFigures figures;
    figures.moduli = moduli;
    figures.fmax_ghz = 1e300;
    figures.fmin_ghz = -1e300;
    for (const auto& entry : moduli) {
        figures.count_errors += entry.up.count_errors + entry.down.count_errors;
        figures.fmax_ghz = std::min(figures.fmax_ghz, entry.up.limit_ghz);
        figures.fmin_ghz = std::max(figures.fmin_ghz, entry.down.limit_ghz);
        figures.ripple_pct = std::max(figures.ripple_pct, entry.up.ripple_pct);
        figures.rise_ps = std::max(figures.rise_ps, entry.up.rise_ps);
    }
    return figures;
}

} // namespace strobe
