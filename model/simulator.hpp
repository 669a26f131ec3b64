#pragma once

#include <functional>
#include <limits>
#include <random>
#include <vector>

#include "blocks.hpp"
#include "controller.hpp"
#include "detector.hpp"
#include "events.hpp"

namespace strobe::model {

struct RegisterWrite {
    double time; // presented at the first falling edge of ref from here on, so the next rising edge takes it
    int address, data;
    int after_pg_edges = 0; // and only once this many rising ref edges have reached the logic since pg rose
};

struct RegisterRead {
    double time;
    int address;
};

struct ReadResult {
    double time;
    int address, data;
    ControlOutputs outputs;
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
    std::vector<RegisterRead> reads;
    int idle_address = reg_status; // reg_addr outside writes and reads

    // The logic sees ref this much after the pin, and each div edge after a uniform draw from 0 to
    // div_spread, so that edges closer than that reach it in either order.
    double ref_delay = 0, div_spread = 0;
    unsigned seed = 1;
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

struct OutputChange {
    double time;
    int address; // reg_addr, which reg_rdata shows
    ControlOutputs outputs;
};

struct RunRecord {
    std::vector<double> ref_edges; // rising, at the detector's ref input
    std::vector<double> div_edges; // rising, at the detector's div input
    std::vector<CycleRecord> cycles;
    std::vector<OutputChange> changes; // the outputs at the start and after every change
    std::vector<ReadResult> reads;
    double lock_time = -1, cal_fail_time = -1;
    ControlOutputs last;
    long ring_edges = 0, events = 0;
};

using OutputCondition = std::function<bool(const OutputChange&)>;

// Power-good at pg_time into a cold loop with ref from one period on. The channel is written to
// CTRL at the first falling edge of ref after the logic's register reset is released, and channel
// 3, the reset value, needs no write.
RunOptions cold_start(int channel_index, double pg_time = 10e-9);

class LoopSimulator {
public:
    LoopSimulator(const LoopFit& fit, Controller& controller);

    void preset(const AnalogState& state, int tspc_count = 0);
    RunRecord run(const RunOptions& options);
    const AnalogState& state() const { return state_; }
    double now() const { return now_; }

    // A run in steps: start, then run_until as often as needed, adding writes, reads and ref gaps
    // that lie ahead of the present time.
    void start(const RunOptions& options);
    bool run_until(double time, const OutputCondition& condition = nullptr); // true when the condition stopped it
    void add_write(const RegisterWrite& write);
    void add_read(const RegisterRead& read);
    void add_gap(const RefGap& gap);
    const RunRecord& record() const { return record_; }
    const ControlOutputs& outputs() const { return outputs_; }

private:
    enum class Kind { ref_rise, ref_fall, ref_detector, pfd_reset, power_good, logic_ref_rise, logic_ref_fall, logic_div_rise,
                      logic_div_fall, read };

    AnalogState rates(const AnalogState& x) const;
    AnalogState integrate(const AnalogState& x, double h) const;
    double crossing(const AnalogState& from, double h, double AnalogState::*phase) const;
    double pump_current() const;
    void pump_settings();
    void pulse_charge();
    double ilfd_own_frequency(const AnalogState& x) const;
    double ref_time(long index) const;
    bool ref_missing(long index) const;
    void schedule_ref();

    bool advance(double target);
    void handle(Kind kind);
    void evaluate();
    void logic_ref(bool rising);
    void logic_div(bool rising);
    void read();
    void update_ilfd();
    void ring_edge();
    void ilfd_edge();
    void div_edge(bool rising);

    const LoopFit& fit_;
    Controller& controller_;
    RunOptions options_;
    RunRecord record_;
    EventQueue<Kind> queue_;
    OutputCondition condition_;
    std::mt19937_64 random_;

    AnalogState state_;
    double now_ = 0;
    ControlInputs inputs_;
    ControlOutputs outputs_;
    int segments_ = 0;
    IlfdState ilfd_ = IlfdState::divide;
    int ilfd_count_ = 0; // ring edges since the last ILFD edge, while dividing
    int tspc_count_ = 0;
    PhaseDetector detector_;
    PumpLaw law_;
    long ref_index_ = 0;
    double next_ref_ = 0;       // the rising edge already queued
    double last_div_seen_ = 0;  // the latest div edge queued for the logic
    int pg_edges_ = 0;          // rising ref edges at the logic since pg rose
    std::size_t next_write_ = 0, next_read_ = 0;
    bool done_ = false;
};

} // namespace strobe::model
