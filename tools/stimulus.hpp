#pragma once

#include <string>
#include <vector>

namespace strobe {

// A digital signal as ngspice PWL points for a source that feeds an inverting kit stage, so the
// source carries the complement of the signal. Times go out in whole picoseconds, because a
// breakpoint a fraction of a step off the 1 ps grid can make the time step collapse.
class Pwl {
public:
    explicit Pwl(bool high, double edge = 10e-12);

    void rise(double at) { change(at, true); }
    void fall(double at) { change(at, false); }
    void cycle(double start, double period); // falls at start, rises half a period later

    bool high() const { return level_; }
    // "NAME PLUS MINUS pwl(...)"; throws if two points round to the same picosecond
    std::string source(const std::string& name, const std::string& plus, const std::string& minus) const;

private:
    void change(double at, bool high);

    double edge_;
    bool level_;
    std::vector<long> time_ps_;
    std::vector<bool> source_high_;
};

// GATE SEQUENCE
// Kinds of event in the gate bench, each holding until the next:
//   idle     reset released with en low, no output pulse allowed
//   on       ck_out must start within 5 periods
//   off      ck_out must stop within 4 periods
//   change   reset of a channel change, ck_out must already be low and stay low
//   end      end of the run
struct GateEvent {
    double time = 0;
    std::string kind;
};

struct GateStimulus {
    Pwl clock{true}, enable{false}, reset_n{false};
    std::vector<GateEvent> events;
    double stop = 0;
    double shift = 0; // whole periods; an event at t here is at t + shift in the one-run sequence
};

constexpr double reference_period = 2.5e-9; // 400 MHz
constexpr int gate_phases = 16;

// The whole sequence as one run
GateStimulus gate_stimulus(double period);

// The same sequence as independent runs of about equal length. Every part repeats the ring
// start-up and the release with en low, then runs its share of the blocks moved earlier by whole
// periods, so each event keeps its phase to ck. A part ends where the next part's share begins.
std::vector<GateStimulus> gate_parts(double period, int parts);
void write_events(const std::string& path, const std::vector<GateEvent>& events);
std::vector<GateEvent> read_events(const std::string& path);

// CLOCK SWEEP
// Holds start_ghz for start_cycles, then sweeps geometrically by ratio a cycle towards end_ghz
// and holds end_ghz for end_cycles. settle is the end of the steady stretch.
struct ClockSweep {
    Pwl clock{true};
    double settle = 0;
    double stop = 0;
};

constexpr double sweep_clock_start = 0.5e-9;

ClockSweep clock_sweep(double start_ghz, double end_ghz, double ratio, int start_cycles, int end_cycles);

} // namespace strobe
