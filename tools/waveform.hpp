// Edge, period, duty, count and phase measurements on sampled waveforms.
#pragma once

#include <stdexcept>
#include <vector>

namespace strobe {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

enum class Edge { rising, falling };

// Times where v crosses level in the given sense, interpolated linearly. After a crossing the
// signal must come back past level -/+ hysteresis before the next one counts, so ringing near
// the threshold is not taken for an edge.
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value, double level, Edge edge,
                              double hysteresis);

// Edges inside [from, to]
std::vector<double> window(const std::vector<double>& edges, double from, double to);

// Mean frequency over the whole periods between the first and last edge
double frequency(const std::vector<double>& rising);

// v at a moment, interpolated linearly, held at the end values outside the run
double level_at(const std::vector<double>& time, const std::vector<double>& value, double moment);

// Time average of v over [from, to], trapezoidal, with the ends interpolated
double average(const std::vector<double>& time, const std::vector<double>& value, double from, double to);

// Time that v spends at or above level inside [from, to], with the crossings interpolated. A pulse
// that never reaches the level reads zero.
double time_above(const std::vector<double>& time, const std::vector<double>& value, double level, double from, double to);

struct PulseWidths {
    double shortest_high = 0; // as a share of the period it sits in
    double shortest_low = 0;
    double mean_duty = 0;
    int periods = 0;
};

// High and low times between consecutive rising edges
PulseWidths pulse_widths(const std::vector<double>& rising, const std::vector<double>& falling);

// For each reference edge, the nearest divided edge less the reference edge (positive: div lags).
// An edge with no divided edge within half a reference period is an error.
std::vector<double> phase_errors(const std::vector<double>& reference, const std::vector<double>& divided);

// Fast cycles in each interval from reference[k] to reference[k + 1]: the fast clock's phase at
// the later edge less its phase at the earlier, each phase the count of fast edges before it plus
// the share of the fast period gone. A fast edge that lies within a picosecond of a reference edge
// then counts once, whichever side of it the edge's jitter puts it.
std::vector<double> cycles_per_cycle(const std::vector<double>& reference, const std::vector<double>& fast);

// Those cycles to the nearest whole count: 16 for an output at 16 times the reference, 15 where
// one fast edge is missing
std::vector<int> counts_per_cycle(const std::vector<double>& reference, const std::vector<double>& fast);

// Mean |dv/dt| of the edges that cross level inside [from, to], each over the span from level - span
// to level + span about it
double slew(const std::vector<double>& time, const std::vector<double>& value, double level, double span, Edge edge,
            double from, double to);

// Mean time from the latest earlier edge of `cause` to each edge of `effect` that has one
double mean_delay(const std::vector<double>& cause, const std::vector<double>& effect);

// Change of the least-squares line through the errors over their span, in the errors' unit
double drift(const std::vector<double>& reference, const std::vector<double>& errors);

} // namespace strobe
