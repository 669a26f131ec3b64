#include "detector.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "events.hpp"

namespace strobe::model {

void PhaseDetector::set_blind(double ref_side, double div_side) {
    blind_up_ = ref_side;
    blind_down_ = div_side;
}

void PhaseDetector::clear_all() {
    up_ = down_ = resetting_ = false;
    reset_start_ = -1e300;
}

bool PhaseDetector::set(bool& flop, double& start, double time, double blind) {
    if (!resetting_ && !flop && time >= reset_start_ + blind) {
        flop = true;
        start = time;
    }
    if (up_ && down_ && !resetting_) {
        resetting_ = true;
        reset_start_ = time;
        return true;
    }
    return false;
}

bool PhaseDetector::ref_rise(double time) { return set(up_, up_start_, time, blind_up_); }

bool PhaseDetector::div_rise(double time) { return set(down_, down_start_, time, blind_down_); }

void PhaseDetector::reset_lands() { up_ = down_ = resetting_ = false; }

double PhaseDetector::current(const PumpLaw& law) const { return (up_ ? law.up.wide : 0.0) - (down_ ? law.down.wide : 0.0); }

double PhaseDetector::reset_charge(const PumpLaw& law, double reset, double time) const {
    return law.zero - (law.up.wide - law.down.wide) * reset + law.up.extra(time - up_start_ - reset) -
           law.down.extra(time - down_start_ - reset);
}

PumpLaw steady_law(double up, double down, double reset) {
    if (!(up > 0 && down > 0)) throw std::invalid_argument("the up and down currents must be positive");
    if (!(reset > 0)) throw std::invalid_argument("the reset pulse must be positive");
    PumpLaw law;
    law.zero = (up - down) * reset;
    law.up = PumpSide{up, up, reset};
    law.down = PumpSide{down, down, reset};
    return law;
}

// SWEEP OVER THE EDGES

namespace {

enum class Kind { ref, div, reset };

void check_edges(const std::vector<double>& edges, const char* name) {
    for (std::size_t index = 0; index < edges.size(); ++index) {
        if (!std::isfinite(edges[index]) || edges[index] < 0) throw std::invalid_argument(std::string("a ") + name + " edge is not a time");
        if (index > 0 && edges[index] <= edges[index - 1]) throw std::invalid_argument(std::string("the ") + name + " edges do not rise in time");
    }
}

} // namespace

DetectorRun detector_current(const PumpLaw& law, const DetectorTiming& timing, const std::vector<double>& ref,
                             const std::vector<double>& div, double from, double to) {
    const double reset = timing.reset;
    if (!(reset > 0)) throw std::invalid_argument("the reset pulse must be positive");
    if (!(timing.blind_ref >= 0 && timing.blind_div >= 0)) throw std::invalid_argument("a blind time cannot be negative");
    if (!(timing.margin >= 0)) throw std::invalid_argument("the margin cannot be negative");
    if (!(from >= 0 && to > from)) throw std::invalid_argument("the window must end after it starts");
    check_edges(ref, "ref");
    check_edges(div, "div");

    // Edges at the same time come ref first, and a reset due at an edge's time comes after it.
    EventQueue<Kind> queue;
    std::vector<std::pair<double, Kind>> edges;
    for (double time : ref) edges.emplace_back(time, Kind::ref);
    for (double time : div) edges.emplace_back(time, Kind::div);
    std::stable_sort(edges.begin(), edges.end(), [](const auto& a, const auto& b) { return a.first < b.first; });
    for (const auto& edge : edges) queue.push(edge.first, edge.second);

    PhaseDetector detector;
    detector.set_blind(timing.blind_ref, timing.blind_div);
    DetectorRun run;
    double charge = 0, now = 0;
    auto flow_until = [&](double time) {
        const double start = std::clamp(now, from, to), end = std::clamp(time, from, to);
        charge += detector.current(law) * (end - start);
        now = time;
    };
    while (!queue.empty() && queue.top().time < to) {
        const auto event = queue.pop();
        flow_until(event.time);
        const bool in_window = event.time >= from;
        switch (event.payload) {
        case Kind::ref: {
            if (std::abs(event.time - detector.reset_start() - timing.blind_ref) < timing.margin) ++run.near_blind;
            const bool was_set = detector.up();
            if (detector.ref_rise(event.time)) queue.push(event.time + reset, Kind::reset);
            if (!was_set && detector.up() && in_window) ++run.up_pulses;
            break;
        }
        case Kind::div: {
            if (std::abs(event.time - detector.reset_start() - timing.blind_div) < timing.margin) ++run.near_blind;
            const bool was_set = detector.down();
            if (detector.div_rise(event.time)) queue.push(event.time + reset, Kind::reset);
            if (!was_set && detector.down() && in_window) ++run.down_pulses;
            break;
        }
        case Kind::reset:
            if (in_window) {
                charge += detector.reset_charge(law, reset, event.time);
                ++run.resets;
            }
            detector.reset_lands();
            break;
        }
    }
    flow_until(to);
    run.mean = charge / (to - from);
    return run;
}

} // namespace strobe::model
