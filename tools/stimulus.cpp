#include "stimulus.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <utility>

#include "table.hpp"
#include "waveform.hpp"

namespace strobe {

namespace {

long picoseconds(double time) { return static_cast<long>(std::floor(time * 1e12 + 0.5)); }

} // namespace

Pwl::Pwl(bool high, double edge) : edge_(edge), level_(high) {
    if (!(edge > 0)) throw MeasureError("a PWL edge must take some time");
    time_ps_.push_back(0);
    source_high_.push_back(!high);
}

void Pwl::change(double at, bool high) {
    if (high == level_) throw MeasureError("a PWL signal changed to the level it holds");
    const long start = picoseconds(at), end = picoseconds(at + edge_);
    if (start <= time_ps_.back() || end <= start)
        throw MeasureError("PWL points at " + std::to_string(start) + " ps do not follow " + std::to_string(time_ps_.back()) + " ps");
    time_ps_.push_back(start);
    source_high_.push_back(!level_);
    time_ps_.push_back(end);
    source_high_.push_back(!high);
    level_ = high;
}

void Pwl::cycle(double start, double period) {
    fall(start);
    rise(start + period / 2);
}

std::string Pwl::source(const std::string& name, const std::string& plus, const std::string& minus) const {
    std::string text = name + " " + plus + " " + minus + " pwl(0 " + (source_high_[0] ? "{vdd}" : "0");
    for (std::size_t index = 1; index < time_ps_.size(); index += 2) {
        text += "\n+ " + std::to_string(time_ps_[index]) + "p " + (source_high_[index] ? "{vdd}" : "0");
        text += " " + std::to_string(time_ps_[index + 1]) + "p " + (source_high_[index + 1] ? "{vdd}" : "0");
    }
    return text + ")\n";
}

namespace {

// One change of en or reset_n
struct Step {
    double time;
    bool enable;
    bool high;
};

// A run of steps with the events they start; a block's first event opens it
struct Block {
    std::vector<Step> steps;
    std::vector<GateEvent> events;
};

struct Sequence {
    double period = 0;
    std::vector<std::pair<double, double>> ramp; // start and length of each start-up cycle
    double steady = 0;                           // first cycle at the full period
    double release = 0;
    std::vector<Block> blocks;
    double stop = 0;
};

Sequence gate_sequence(double period) {
    if (!(period > 20e-12 && period < 1e-9)) throw MeasureError("gate period outside 20 ps to 1 ns");
    Sequence sequence;
    sequence.period = period;
    // In lock a reference cycle is a whole number of ring periods, so every step of the
    // sequencer keeps its phase to ck.
    const double reference = std::round(reference_period / period) * period;

    // RING START-UP
    // Cycles shrink from 1 ns to the period over 3 ns while the gate is held in reset.
    double time = 0.2e-9;
    while (time < 3.2e-9) {
        const double cycle = 1e-9 - (1e-9 - period) * time / 3.2e-9;
        sequence.ramp.push_back({time, cycle});
        time += cycle;
    }
    sequence.steady = time;

    // RESET RELEASED WITH EN LOW
    sequence.release = time + 6 * period;
    double base = sequence.release + 6 * period;

    // ENABLE, RESET AND RELEASE AT EVERY PHASE
    // The last block keeps rst_n low long enough for hold to take over from the latches.
    for (int phase = 0; phase < gate_phases; ++phase) {
        const double on = base + phase * period / gate_phases, cut = on + 5 * period;
        const double back = cut + (phase < gate_phases - 1 ? 2 : 14) * period, off = back + 5 * period;
        sequence.blocks.push_back({{{on, true, true}, {cut, false, false}, {back, false, true}, {off, true, false}},
                                   {{on, "on"}, {cut, "off"}, {back, "on"}, {off, "off"}}});
        base = off + 4 * period - phase * period / gate_phases;
    }

    // CHANNEL CHANGE AT EVERY PHASE
    // The sequencer gates ck_out through the synchroniser, waits one reference cycle for it to
    // stop, resets the gate for the search and releases it, and enables the output a reference
    // cycle later. Every step falls on a reference edge, and each block moves the reference a
    // sixteenth of a period against ck.
    for (int phase = 0; phase < gate_phases; ++phase) {
        const double on = base + phase * period / gate_phases, off = on + 5 * period;
        const double change = off + reference, release = change + reference;
        sequence.blocks.push_back({{{on, true, true}, {off, true, false}, {change, false, false}, {release, false, true}},
                                   {{on, "on"}, {off, "off"}, {change, "change"}, {release, "idle"}}});
        base = release + reference - phase * period / gate_phases;
    }
    const double last_on = base + period;
    sequence.blocks.push_back({{{last_on, true, true}}, {{last_on, "on"}}});
    sequence.stop = last_on + 8 * period;
    return sequence;
}

// Blocks first to last - 1 after the common start-up. The share moves earlier by whole periods
// until its first event sits where the first block of the one-run sequence sits, give or take
// its phase. Steps move in whole picoseconds, so that each one lands on the same 1 ps point
// against ck as in the one-run sequence.
GateStimulus gate_part(const Sequence& sequence, std::size_t first, std::size_t last) {
    const double period = sequence.period;
    GateStimulus part;
    for (const auto& [start, cycle] : sequence.ramp) part.clock.cycle(start, cycle);
    part.reset_n.rise(sequence.release);
    part.events.push_back({sequence.release, "idle"});

    const double lead = sequence.blocks[first].events.front().time - (sequence.release + 6 * period);
    const long shift_ps = std::lround(std::floor(lead / period + 1e-6) * period * 1e12);
    part.shift = shift_ps * 1e-12;
    for (std::size_t index = first; index < last; ++index) {
        for (const auto& step : sequence.blocks[index].steps) {
            auto& signal = step.enable ? part.enable : part.reset_n;
            const double at = (picoseconds(step.time) - shift_ps) * 1e-12;
            if (step.high) signal.rise(at);
            else signal.fall(at);
        }
        for (const auto& event : sequence.blocks[index].events) part.events.push_back({event.time - part.shift, event.kind});
    }

    part.stop = (last < sequence.blocks.size() ? sequence.blocks[last].events.front().time : sequence.stop) - part.shift;
    for (double time = sequence.steady; time < part.stop; time += period) part.clock.cycle(time, period);
    part.events.push_back({part.stop, "end"});
    return part;
}

} // namespace

GateStimulus gate_stimulus(double period) {
    const auto sequence = gate_sequence(period);
    return gate_part(sequence, 0, sequence.blocks.size());
}

std::vector<GateStimulus> gate_parts(double period, int parts) {
    const auto sequence = gate_sequence(period);
    const std::size_t blocks = sequence.blocks.size();
    if (parts < 1 || static_cast<std::size_t>(parts) > blocks)
        throw MeasureError("the gate sequence splits into 1 to " + std::to_string(blocks) + " parts");
    std::vector<double> length(blocks);
    for (std::size_t index = 0; index < blocks; ++index)
        length[index] = (index + 1 < blocks ? sequence.blocks[index + 1].events.front().time : sequence.stop) -
                        sequence.blocks[index].events.front().time;

    // BALANCED CUTS
    // longest[k][n]: the longest share when the first n blocks go into k parts
    const double none = 1e300;
    std::vector<std::vector<double>> longest(parts + 1, std::vector<double>(blocks + 1, none));
    std::vector<std::vector<std::size_t>> cut(parts + 1, std::vector<std::size_t>(blocks + 1, 0));
    longest[0][0] = 0;
    for (int count = 1; count <= parts; ++count)
        for (std::size_t end = count; end <= blocks; ++end) {
            double share = 0;
            for (std::size_t start = end; start-- > static_cast<std::size_t>(count - 1);) {
                share += length[start];
                const double worst = std::max(longest[count - 1][start], share);
                if (worst < longest[count][end]) {
                    longest[count][end] = worst;
                    cut[count][end] = start;
                }
            }
        }

    std::vector<GateStimulus> result(parts);
    std::size_t end = blocks;
    for (int count = parts; count >= 1; --count) {
        const std::size_t start = cut[count][end];
        result[count - 1] = gate_part(sequence, start, end);
        end = start;
    }
    return result;
}

void write_events(const std::string& path, const std::vector<GateEvent>& events) {
    std::ofstream out(path);
    if (!out) throw MeasureError(path + ": can't write");
    char line[64];
    for (const auto& event : events) {
        std::snprintf(line, sizeof line, "%.12g %s\n", event.time, event.kind.c_str());
        out << line;
    }
    if (!out) throw MeasureError(path + ": write failed");
}

std::vector<GateEvent> read_events(const std::string& path) {
    std::vector<GateEvent> events;
    for (const auto& row : read_rows(path, 2)) {
        const std::string where = path + ", event " + std::to_string(events.size() + 1);
        const std::string& kind = row[1];
        if (kind != "idle" && kind != "on" && kind != "off" && kind != "change" && kind != "end")
            throw MeasureError(where + ": unknown kind '" + kind + "'");
        const double time = number_field(row[0], where);
        if (!events.empty() && time <= events.back().time) throw MeasureError(where + ": events out of order");
        if (!events.empty() && events.back().kind == "end") throw MeasureError(where + ": events after the end");
        events.push_back({time, kind});
    }
    if (events.size() < 2 || events.back().kind != "end") throw MeasureError(path + ": the event list has no end");
    return events;
}

ClockSweep clock_sweep(double start_ghz, double end_ghz, double ratio, int start_cycles, int end_cycles) {
    if (!(start_ghz > 0 && end_ghz > 0 && ratio > 1)) throw MeasureError("a sweep needs positive frequencies and a ratio above 1");
    if (start_cycles < 1 || end_cycles < 1) throw MeasureError("a sweep needs cycles at both ends");
    ClockSweep sweep;
    double time = sweep_clock_start, period = 1e-9 / start_ghz;

    for (int cycle = 0; cycle < start_cycles; ++cycle) {
        sweep.clock.cycle(time, period);
        time += period;
    }
    sweep.settle = time;

    const bool up = end_ghz > start_ghz;
    while (up ? 1e-9 / period < end_ghz : 1e-9 / period > end_ghz) {
        sweep.clock.cycle(time, period);
        time += period;
        period = up ? period / ratio : period * ratio;
    }

    period = 1e-9 / end_ghz;
    for (int cycle = 0; cycle < end_cycles; ++cycle) {
        sweep.clock.cycle(time, period);
        time += period;
    }
    sweep.stop = time;
    return sweep;
}

} // namespace strobe
