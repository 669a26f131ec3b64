#include "detector.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

#include "commands.hpp"
#include "raw_file.hpp"
#include "table.hpp"
#include "waveform.hpp"

namespace strobe {

OutputPeak output_peak(const std::vector<double>& time, const std::vector<double>& value, Swing swing, double supply,
                       double from, double to, double share) {
    if (time.size() != value.size() || time.size() < 2) throw MeasureError("too few points for a peak");
    if (!(supply > 0)) throw MeasureError("the supply must be positive");
    if (!(share > 0 && share < 1)) throw MeasureError("the share must lie between 0 and 1");
    if (!(to > from)) throw MeasureError("empty peak window");
    if (from < time.front() || to > time.back()) throw MeasureError("peak window outside the run");

    // EXCURSION FROM THE IDLE RAIL
    // Low-going outputs are turned over, so that both kinds rise from 0 towards the supply.
    auto excursion = [&](double level) { return swing == Swing::high ? level : supply - level; };
    auto at = [&](double moment) { return level_at(time, value, moment); };

    // PEAK AND DWELL
    const double threshold = share * supply;
    OutputPeak found;
    double last_time = from, last = excursion(at(from));
    double highest = last;
    auto add = [&](double moment, double level) {
        highest = std::max(highest, level);
        const double span = moment - last_time;
        if (last >= threshold && level >= threshold) found.dwell += span;
        else if (last >= threshold || level >= threshold) {
            const double cross = last_time + span * (threshold - last) / (level - last);
            found.dwell += level >= threshold ? moment - cross : cross - last_time;
        }
        last_time = moment;
        last = level;
    };
    for (std::size_t point = 0; point < time.size(); ++point)
        if (time[point] > from && time[point] < to) add(time[point], excursion(value[point]));
    add(to, excursion(at(to)));
    found.peak = highest / supply;
    return found;
}

ChargeGain charge_gain(std::vector<std::pair<double, double>> points) {
    std::sort(points.begin(), points.end());
    if (points.size() < 3) throw MeasureError("a charge gain needs at least three offsets");
    for (std::size_t index = 1; index < points.size(); ++index)
        if (!(points[index].first > points[index - 1].first)) throw MeasureError("two charges at the same offset");
    for (const auto& point : points)
        if (!std::isfinite(point.first) || !std::isfinite(point.second)) throw MeasureError("a charge or offset is not finite");

    ChargeGain gain;
    gain.end_slope = (points.back().second - points.front().second) / (points.back().first - points.front().first);
    if (!(gain.end_slope > 0)) throw MeasureError("the net charge does not grow with phase error over the sweep");
    for (std::size_t index = 1; index < points.size(); ++index) {
        const double slope = (points[index].second - points[index - 1].second) / (points[index].first - points[index - 1].first);
        if (index == 1 || slope < gain.min_slope) {
            gain.min_slope = slope;
            gain.min_at = 0.5 * (points[index].first + points[index - 1].first);
        }
        if (index == 1 || slope > gain.max_slope) gain.max_slope = slope;
    }
    gain.linearity = gain.min_slope / gain.end_slope;
    return gain;
}

// COMMANDS
int peak_command(int count, char** words) {
    if (count != 9) throw MeasureError("usage: measure peak RAW SIGNAL high|low SUPPLY FROM TO SHARE");
    const std::string sense = words[4];
    if (sense != "high" && sense != "low") throw MeasureError("the swing is high or low, not " + sense);
    const Plot plot = read_transient(words[2]);
    const OutputPeak found = output_peak(plot["time"], plot[words[3]], sense == "high" ? Swing::high : Swing::low,
                                         number(words[5]), number(words[6]), number(words[7]), number(words[8]));
    std::printf("peak_pct = %.9g\n", 100 * found.peak);
    std::printf("dwell_s = %.9g\n", found.dwell);
    return 0;
}

int charge_gain_command(int count, char** words) {
    if (count != 3) throw MeasureError("usage: measure charge-gain TABLE");
    std::vector<std::pair<double, double>> points;
    for (const auto& row : read_rows(words[2], 2))
        points.push_back({number_field(row[0], words[2]), number_field(row[1], words[2])});
    const ChargeGain gain = charge_gain(points);
    std::printf("points = %zu\n", points.size());
    std::printf("end_slope_a = %.9g\n", gain.end_slope);
    std::printf("min_slope_a = %.9g\n", gain.min_slope);
    std::printf("min_slope_at_s = %.9g\n", gain.min_at);
    std::printf("max_slope_a = %.9g\n", gain.max_slope);
    std::printf("linearity = %.9g\n", gain.linearity);
    return 0;
}

} // namespace strobe
