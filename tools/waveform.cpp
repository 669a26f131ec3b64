#include "waveform.hpp"

#include <algorithm>
#include <cmath>

namespace strobe {

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value, double level, Edge edge,
                              double hysteresis) {
    if (time.size() != value.size()) throw MeasureError("time and value differ in length");
    if (hysteresis < 0) throw MeasureError("negative hysteresis");
    const double sense = edge == Edge::rising ? 1.0 : -1.0;
    std::vector<double> found;
    bool armed = false;
    for (std::size_t point = 0; point < value.size(); ++point) {
        const double here = sense * (value[point] - level);
        if (here < -hysteresis) armed = true;
        if (!armed || point == 0 || here < 0) continue;
        const double before = sense * (value[point - 1] - level);
        if (before >= 0) continue;
        const double span = here - before;
        found.push_back(time[point - 1] + (time[point] - time[point - 1]) * (-before / span));
        armed = false;
    }
    return found;
}

std::vector<double> window(const std::vector<double>& edges, double from, double to) {
    std::vector<double> kept;
    for (double edge : edges)
        if (edge >= from && edge <= to) kept.push_back(edge);
    return kept;
}

double frequency(const std::vector<double>& rising) {
    if (rising.size() < 2) throw MeasureError("fewer than two edges, so no period");
    return static_cast<double>(rising.size() - 1) / (rising.back() - rising.front());
}

double level_at(const std::vector<double>& time, const std::vector<double>& value, double moment) {
    const auto upper = std::upper_bound(time.begin(), time.end(), moment);
    if (upper == time.begin()) return value.front();
    if (upper == time.end()) return value.back();
    const std::size_t point = upper - time.begin();
    const double step = time[point] - time[point - 1];
    return step > 0 ? value[point - 1] + (value[point] - value[point - 1]) * (moment - time[point - 1]) / step : value[point];
}

double average(const std::vector<double>& time, const std::vector<double>& value, double from, double to) {
    if (time.size() != value.size() || time.size() < 2) throw MeasureError("too few points to average");
    if (!(to > from)) throw MeasureError("empty averaging window");
    // A run's last point can fall short of its stop time by the rounding of a double, so ends
    // within a billionth of the run's span are taken as the run's own ends.
    const double slack = 1e-9 * (time.back() - time.front());
    if (from < time.front() - slack || to > time.back() + slack) throw MeasureError("averaging window outside the run");
    from = std::max(from, time.front());
    to = std::min(to, time.back());
    if (!(to > from)) throw MeasureError("empty averaging window");
    auto at = [&](double moment) { return level_at(time, value, moment); };
    double area = 0, last_time = from, last_value = at(from);
    for (std::size_t point = 0; point < time.size(); ++point) {
        if (time[point] <= from) continue;
        if (time[point] >= to) break;
        area += 0.5 * (value[point] + last_value) * (time[point] - last_time);
        last_time = time[point];
        last_value = value[point];
    }
    area += 0.5 * (at(to) + last_value) * (to - last_time);
    return area / (to - from);
}

double time_above(const std::vector<double>& time, const std::vector<double>& value, double level, double from, double to) {
    if (time.size() != value.size() || time.size() < 2) throw MeasureError("too few points for a time above a level");
    if (!(to > from) || from < time.front() || to > time.back()) throw MeasureError("window outside the run");
    auto above = [level](double start, double end, double first, double second) {
        if (first >= level && second >= level) return end - start;
        if (first < level && second < level) return 0.0;
        const double crossing = start + (level - first) / (second - first) * (end - start);
        return first >= level ? crossing - start : end - crossing;
    };
    double total = 0, last_time = from, last_value = level_at(time, value, from);
    for (std::size_t point = 0; point < time.size(); ++point) {
        if (time[point] <= from) continue;
        if (time[point] >= to) break;
        total += above(last_time, time[point], last_value, value[point]);
        last_time = time[point];
        last_value = value[point];
    }
    return total + above(last_time, to, last_value, level_at(time, value, to));
}

PulseWidths pulse_widths(const std::vector<double>& rising, const std::vector<double>& falling) {
    PulseWidths widths;
    widths.shortest_high = widths.shortest_low = 1e300;
    double duty_sum = 0;
    for (std::size_t index = 0; index + 1 < rising.size(); ++index) {
        const double start = rising[index], end = rising[index + 1];
        const auto fall = std::upper_bound(falling.begin(), falling.end(), start);
        if (fall == falling.end() || *fall >= end) throw MeasureError("a period without a falling edge");
        if (fall + 1 != falling.end() && *(fall + 1) < end) throw MeasureError("a period with two falling edges");
        const double period = end - start;
        const double high = (*fall - start) / period;
        widths.shortest_high = std::min(widths.shortest_high, high);
        widths.shortest_low = std::min(widths.shortest_low, 1.0 - high);
        duty_sum += high;
        ++widths.periods;
    }
    if (widths.periods == 0) throw MeasureError("no whole period");
    widths.mean_duty = duty_sum / widths.periods;
    return widths;
}

std::vector<double> phase_errors(const std::vector<double>& reference, const std::vector<double>& divided) {
    if (reference.size() < 2) throw MeasureError("fewer than two reference edges");
    if (divided.empty()) throw MeasureError("no divided edge");
    std::vector<double> errors;
    for (std::size_t index = 0; index < reference.size(); ++index) {
        const double period = index + 1 < reference.size() ? reference[index + 1] - reference[index] : reference[index] - reference[index - 1];
        const auto next = std::lower_bound(divided.begin(), divided.end(), reference[index]);
        double best = 1e300;
        if (next != divided.end()) best = *next - reference[index];
        if (next != divided.begin() && std::abs(*(next - 1) - reference[index]) < std::abs(best)) best = *(next - 1) - reference[index];
        if (std::abs(best) >= 0.5 * period) throw MeasureError("a reference edge with no divided edge within half a period");
        errors.push_back(best);
    }
    return errors;
}

// Phase of the fast clock at moment, in its cycles from its first edge: the edge index before
// moment plus the share of that period gone. Beyond either end it runs on at the end period for
// at most one cycle, so a clock that has stopped gains no cycles.
static double fast_phase(const std::vector<double>& fast, double moment) {
    const auto next = std::upper_bound(fast.begin(), fast.end(), moment);
    if (next == fast.begin()) return -std::min((fast[0] - moment) / (fast[1] - fast[0]), 1.0);
    const std::size_t index = static_cast<std::size_t>(next - fast.begin()) - 1;
    if (next == fast.end())
        return static_cast<double>(index) + std::min((moment - fast[index]) / (fast[index] - fast[index - 1]), 1.0);
    return static_cast<double>(index) + (moment - fast[index]) / (fast[index + 1] - fast[index]);
}

std::vector<double> cycles_per_cycle(const std::vector<double>& reference, const std::vector<double>& fast) {
    if (reference.size() < 2) throw MeasureError("fewer than two reference edges");
    if (fast.size() < 2) throw MeasureError("fewer than two fast edges");
    std::vector<double> cycles;
    for (std::size_t index = 0; index + 1 < reference.size(); ++index)
        cycles.push_back(fast_phase(fast, reference[index + 1]) - fast_phase(fast, reference[index]));
    return cycles;
}

std::vector<int> counts_per_cycle(const std::vector<double>& reference, const std::vector<double>& fast) {
    std::vector<int> counts;
    for (double cycles : cycles_per_cycle(reference, fast)) counts.push_back(static_cast<int>(std::lround(cycles)));
    return counts;
}

double drift(const std::vector<double>& reference, const std::vector<double>& errors) {
    if (reference.size() != errors.size() || errors.size() < 2) throw MeasureError("drift needs two or more paired errors");
    const double count = static_cast<double>(errors.size());
    double mean_time = 0, mean_error = 0;
    for (std::size_t index = 0; index < errors.size(); ++index) {
        mean_time += reference[index] / count;
        mean_error += errors[index] / count;
    }
    double covariance = 0, variance = 0;
    for (std::size_t index = 0; index < errors.size(); ++index) {
        covariance += (reference[index] - mean_time) * (errors[index] - mean_error);
        variance += (reference[index] - mean_time) * (reference[index] - mean_time);
    }
    if (variance <= 0) throw MeasureError("reference edges coincide");
    return covariance / variance * (reference.back() - reference.front());
}

double slew(const std::vector<double>& time, const std::vector<double>& value, double level, double span, Edge edge,
            double from, double to) {
    if (!(span > 0)) throw MeasureError("the slew span must be positive");
    const auto centre = window(crossings(time, value, level, edge, span), from, to);
    if (centre.empty()) throw MeasureError("no edge in the slew window");
    const double start_level = edge == Edge::rising ? level - span : level + span;
    const double end_level = edge == Edge::rising ? level + span : level - span;
    const auto starts = crossings(time, value, start_level, edge, 0.2 * span);
    const auto ends = crossings(time, value, end_level, edge, 0.2 * span);
    double sum = 0;
    for (double moment : centre) {
        const auto after_start = std::upper_bound(starts.begin(), starts.end(), moment);
        const auto end = std::lower_bound(ends.begin(), ends.end(), moment);
        if (after_start == starts.begin() || end == ends.end()) throw MeasureError("an edge leaves the slew span at the run's end");
        const double duration = *end - *(after_start - 1);
        if (!(duration > 0)) throw MeasureError("an edge of no duration");
        sum += 2 * span / duration;
    }
    return sum / static_cast<double>(centre.size());
}

double mean_delay(const std::vector<double>& cause, const std::vector<double>& effect) {
    double sum = 0;
    int count = 0;
    for (double moment : effect) {
        const auto after = std::lower_bound(cause.begin(), cause.end(), moment);
        if (after == cause.begin()) continue;
        sum += moment - *(after - 1);
        ++count;
    }
    if (count == 0) throw MeasureError("no edge follows an edge of its cause");
    return sum / count;
}

} // namespace strobe
