#pragma once

#include <limits>
#include <vector>

#include "blocks.hpp"
#include "controller.hpp"
#include "events.hpp"

namespace strobe::model {

struct RegisterWrite {
    double time; // presented at the first falling edge of ref from here on, so the next rising edge takes it
    int address, data;
};

struct RefGap {
    double from, until; // ref edges in [from, until) are left out
};

struct RunOptions {
    double stop = 0;
    double pg_time = 0;
    double ref_start = 0; // first rising edge of ref
    double step_time = std::numeric_limits<double>::infinity();
    double step = 0; // ref edges from step_time on come this much later
    std::vector<RefGap> ref_gaps;
    double max_step = 10e-12;
    bool stop_at_lock = false;
    std::vector<RegisterWrite> writes;
};

struct AnalogState {
    double v1 = 0;         // C1
    double v2 = 0;         // VCTRL
    double vreg = 0;
    double ring_phase = 0; // cycles since the last rising edge
    double ilfd_phase = 0; // cycles, while the ILFD runs on its own
};

struct CycleRecord {
    double time, vctrl, vreg, ring_frequency;
    int band, code;
    IlfdState ilfd;
};

struct RunRecord {
    std::vector<double> ref_edges; // rising, at the detector's ref input
    std::vector<double> div_edges; // rising, at the detector's div input
    std::vector<CycleRecord> cycles;
    double lock_time = -1, cal_fail_time = -1;
    ControlOutputs last;
    long ring_edges = 0, events = 0;
};

class LoopSimulator {
public:
    LoopSimulator(const LoopFit& fit, Controller& controller);

    void preset(const AnalogState& state, int tspc_count = 0);
    RunRecord run(const RunOptions& options);
    const AnalogState& state() const { return state_; }
    double now() const { return now_; }

private:
    enum class Kind { ref_rise, ref_fall, ref_detector, pfd_reset, power_good };

    AnalogState rates(const AnalogState& x) const;
    AnalogState integrate(const AnalogState& x, double h) const;
    double crossing(const AnalogState& from, double h, double AnalogState::*phase) const;
    double pump_current() const;
    double ilfd_own_frequency(const AnalogState& x) const;
    double ref_time(long index) const;
    bool ref_missing(long index) const;
    void schedule_ref();

    bool advance(double target);
    void handle(Kind kind);
    void evaluate();
    void update_ilfd();
    void ring_edge();
    void ilfd_edge();
    void div_edge(bool rising);
    void detector_check();

    const LoopFit& fit_;
    Controller& controller_;
    RunOptions options_;
    RunRecord record_;
    EventQueue<Kind> queue_;

    AnalogState state_;
    double now_ = 0;
    ControlInputs inputs_;
    ControlOutputs outputs_;
    int segments_ = 0;
    IlfdState ilfd_ = IlfdState::divide;
    int ilfd_count_ = 0; // ring edges since the last ILFD edge, while dividing
    int tspc_count_ = 0;
    bool up_ = false, down_ = false, resetting_ = false;
    long ref_index_ = 0;
    std::size_t next_write_ = 0;
    bool done_ = false;
};

} // namespace strobe::model
