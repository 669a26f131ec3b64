#pragma once

#include <string>
#include <utility>
#include <vector>

#include "raw_file.hpp"

namespace signals {

// Time points every step from 0 to stop
inline std::vector<double> grid(double stop, double step = 1e-12) {
    std::vector<double> time;
    for (long point = 0; point * step <= stop * (1 + 1e-12); ++point) time.push_back(point * step);
    return time;
}

// A level that starts at initial and moves to each new level along a linear edge starting at the
// given time. Changes must be in order and at least an edge apart.
using Changes = std::vector<std::pair<double, double>>;

inline std::vector<double> sample(const std::vector<double>& time, double initial, const Changes& changes, double edge = 10e-12) {
    std::vector<double> value;
    double before = initial;
    std::size_t next = 0;
    for (double moment : time) {
        while (next < changes.size() && moment >= changes[next].first + edge) before = changes[next++].second;
        double level = before;
        if (next < changes.size() && moment >= changes[next].first)
            level = before + (changes[next].second - before) * (moment - changes[next].first) / edge;
        value.push_back(level);
    }
    return value;
}

// Pulses of height high from each start for its width
inline Changes pulses(const std::vector<double>& starts, double width, double high) {
    Changes changes;
    for (double start : starts) {
        changes.push_back({start, high});
        changes.push_back({start + width, 0});
    }
    return changes;
}

inline std::vector<double> constant(const std::vector<double>& time, double level) { return std::vector<double>(time.size(), level); }

inline strobe::Plot plot(const std::vector<std::string>& names, const std::vector<std::vector<double>>& columns) {
    strobe::Plot made;
    made.name = "Transient Analysis";
    made.variables = names;
    made.values = columns;
    return made;
}

} // namespace signals
