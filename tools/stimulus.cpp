#include "stimulus.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>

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

GateStimulus gate_stimulus(double period) {
    if (!(period > 20e-12 && period < 1e-9)) throw MeasureError("gate period outside 20 ps to 1 ns");
    GateStimulus stimulus;
    auto& events = stimulus.events;
    // In lock a reference cycle is a whole number of ring periods, so every step of the
    // sequencer keeps its phase to ck.
    const double reference = std::round(reference_period / period) * period;
    double time = 0.2e-9;

    // RING START-UP
    // Cycles shrink from 1 ns to the period over 3 ns while the gate is held in reset.
    while (time < 3.2e-9) {
        const double cycle = 1e-9 - (1e-9 - period) * time / 3.2e-9;
        stimulus.clock.cycle(time, cycle);
        time += cycle;
    }

    // RESET RELEASED WITH EN LOW
    double at = time + 6 * period;
    stimulus.reset_n.rise(at);
    events.push_back({at, "idle"});
    double base = at + 6 * period;

    // ENABLE, RESET AND RELEASE AT EVERY PHASE
    // The last block keeps rst_n low long enough for hold to take over from the latches.
    for (int phase = 0; phase < gate_phases; ++phase) {
        const double on = base + phase * period / gate_phases, cut = on + 5 * period;
        const double back = cut + (phase < gate_phases - 1 ? 2 : 14) * period, off = back + 5 * period;
        stimulus.enable.rise(on);
        stimulus.reset_n.fall(cut);
        stimulus.reset_n.rise(back);
        stimulus.enable.fall(off);
        events.push_back({on, "on"});
        events.push_back({cut, "off"});
        events.push_back({back, "on"});
        events.push_back({off, "off"});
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
        stimulus.enable.rise(on);
        stimulus.enable.fall(off);
        stimulus.reset_n.fall(change);
        stimulus.reset_n.rise(release);
        events.push_back({on, "on"});
        events.push_back({off, "off"});
        events.push_back({change, "change"});
        events.push_back({release, "idle"});
        base = release + reference - phase * period / gate_phases;
    }
    const double last_on = base + period;
    stimulus.enable.rise(last_on);
    events.push_back({last_on, "on"});

    stimulus.stop = last_on + 8 * period;
    while (time < stimulus.stop) {
        stimulus.clock.cycle(time, period);
        time += period;
    }
    events.push_back({stimulus.stop, "end"});
    return stimulus;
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
