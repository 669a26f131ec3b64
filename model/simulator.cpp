#include "simulator.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace strobe::model {

namespace {

constexpr double pi = 3.14159265358979323846;

AnalogState combine(const AnalogState& x, const AnalogState& rate, double h) {
    return AnalogState{x.v1 + h * rate.v1, x.v2 + h * rate.v2, x.vreg + h * rate.vreg, x.ring_phase + h * rate.ring_phase,
                       x.ilfd_phase + h * rate.ilfd_phase};
}

bool own_phase(IlfdState state) { return state == IlfdState::below || state == IlfdState::free; }

int bits(int value, int mask) { return value & mask; }

} // namespace

LoopSimulator::LoopSimulator(const LoopFit& fit, Controller& controller) : fit_(fit), controller_(controller) {}

void LoopSimulator::preset(const AnalogState& state, int tspc_count) {
    state_ = state;
    tspc_count_ = tspc_count;
    ilfd_count_ = 0;
}

// ANALOG STATE

// The pump runs the law of the channel that the TSPC's modulus selects.
double LoopSimulator::pump_current() const { return outputs_.pump_en ? detector_.current(law_) : 0.0; }

void LoopSimulator::pump_settings() { law_ = fit_.pump(bits(outputs_.mod, 3), bits(outputs_.icp, 0xf)); }

void LoopSimulator::pulse_charge() {
    if (!outputs_.pump_en) return;
    const double charge = detector_.reset_charge(law_, fit_.pfd_reset, now_);
    // The pump's devices leave saturation at the rails, so VCTRL stays between them
    if (outputs_.hold) {
        state_.v1 = state_.v2 = std::clamp(state_.v2 + charge / (fit_.c1() + fit_.c2()), 0.0, fit_.vdd);
    } else {
        state_.v2 = std::clamp(state_.v2 + charge / fit_.c2(), 0.0, fit_.vdd);
    }
}

double LoopSimulator::ilfd_own_frequency(const AnalogState& x) const {
    const int band = bits(outputs_.band, 7), code = bits(outputs_.code, 7);
    const double free = fit_.ilfd_frequency(band, code, x.vreg);
    if (ilfd_ == IlfdState::free) return free;
    const double half = 0.5 * fit_.ring_frequency(band, x.vreg);
    return half + fit_.ilfd_below_pull * (free - half);
}

AnalogState LoopSimulator::rates(const AnalogState& x) const {
    AnalogState rate;
    double current = pump_current();
    if ((current > 0 && x.v2 >= fit_.vdd) || (current < 0 && x.v2 <= 0)) current = 0;
    current -= fit_.filter_leak;
    if (outputs_.hold) {
        // R is shorted, so C1 and C2 move together towards the follower's VMID
        rate.v2 = (fit_.vmid - x.v2) / fit_.precharge_tau + current / (fit_.c1() + fit_.c2());
        rate.v1 = rate.v2;
    } else {
        const double through = (x.v2 - x.v1) / fit_.r();
        rate.v1 = through / fit_.c1();
        rate.v2 = (current - through) / fit_.c2();
    }
    rate.vreg = 2 * pi * fit_.reg_bandwidth * (vreg_target(fit_, x.v2, segments_) - x.vreg);
    rate.ring_phase = fit_.ring_frequency(bits(outputs_.band, 7), x.vreg);
    rate.ilfd_phase = own_phase(ilfd_) ? ilfd_own_frequency(x) : 0.0;
    return rate;
}

AnalogState LoopSimulator::integrate(const AnalogState& x, double h) const {
    const AnalogState k1 = rates(x);
    const AnalogState k2 = rates(combine(x, k1, h / 2));
    const AnalogState k3 = rates(combine(x, k2, h / 2));
    const AnalogState k4 = rates(combine(x, k3, h));
    AnalogState sum;
    sum.v1 = k1.v1 + 2 * k2.v1 + 2 * k3.v1 + k4.v1;
    sum.v2 = k1.v2 + 2 * k2.v2 + 2 * k3.v2 + k4.v2;
    sum.vreg = k1.vreg + 2 * k2.vreg + 2 * k3.vreg + k4.vreg;
    sum.ring_phase = k1.ring_phase + 2 * k2.ring_phase + 2 * k3.ring_phase + k4.ring_phase;
    sum.ilfd_phase = k1.ilfd_phase + 2 * k2.ilfd_phase + 2 * k3.ilfd_phase + k4.ilfd_phase;
    return combine(x, sum, h / 6);
}

// Time within a sub-step at which the phase reaches one cycle: Newton's method on the phase,
// started from a straight line between the sub-step's ends.
double LoopSimulator::crossing(const AnalogState& from, double h, double AnalogState::*phase) const {
    const double start = from.*phase, end = integrate(from, h).*phase;
    double guess = h * (1 - start) / (end - start);
    for (int iteration = 0; iteration < 8; ++iteration) {
        const AnalogState at = integrate(from, guess);
        const double miss = at.*phase - 1;
        if (std::abs(miss) < 1e-12) break;
        const double rate = rates(at).*phase;
        if (rate <= 0) break;
        guess = std::clamp(guess - miss / rate, 0.0, h);
    }
    return guess;
}

// Advances the analog state to target, or to the first ring or ILFD edge before it, which is
// then handled. Returns true when it stopped at an edge.
bool LoopSimulator::advance(double target) {
    while (now_ < target) {
        update_ilfd();
        const double h = std::min(options_.max_step, target - now_);
        const AnalogState next = integrate(state_, h);
        const bool ring = next.ring_phase >= 1;
        const bool ilfd = own_phase(ilfd_) && next.ilfd_phase >= 1;
        if (!ring && !ilfd) {
            state_ = next;
            now_ = (h == target - now_) ? target : now_ + h;
            continue;
        }
        const double at_ring = ring ? crossing(state_, h, &AnalogState::ring_phase) : h;
        const double at_ilfd = ilfd ? crossing(state_, h, &AnalogState::ilfd_phase) : h;
        const bool ring_first = ring && (!ilfd || at_ring <= at_ilfd);
        const double step = ring_first ? at_ring : at_ilfd;
        state_ = integrate(state_, step);
        now_ = std::min(target, now_ + step);
        if (ring_first) {
            state_.ring_phase = std::max(0.0, state_.ring_phase - 1);
            ring_edge();
        } else {
            state_.ilfd_phase = std::max(0.0, state_.ilfd_phase - 1);
            ilfd_edge();
        }
        return true;
    }
    return false;
}

// RING, ILFD AND TSPC

// The ILFD's state follows the ring frequency at the present VREG. Its output phase carries
// over when it moves between following the ring's edges and running on its own.
void LoopSimulator::update_ilfd() {
    const int band = bits(outputs_.band, 7), code = bits(outputs_.code, 7);
    const double input = fit_.ring_frequency(band, state_.vreg);
    const IlfdState next = ilfd_response(fit_, band, code, outputs_.inj_en, state_.vreg, input).state;
    if (next == ilfd_) return;
    if (own_phase(next) && !own_phase(ilfd_))
        state_.ilfd_phase = ilfd_ == IlfdState::divide ? 0.5 * (ilfd_count_ + state_.ring_phase) : state_.ring_phase;
    if (next == IlfdState::divide) ilfd_count_ = (own_phase(ilfd_) && state_.ilfd_phase >= 0.5) ? 1 : 0;
    ilfd_ = next;
}

void LoopSimulator::ring_edge() {
    ++record_.ring_edges;
    update_ilfd();
    if (ilfd_ == IlfdState::pass) {
        ilfd_edge();
    } else if (ilfd_ == IlfdState::divide && ++ilfd_count_ >= 2) {
        ilfd_count_ = 0;
        ilfd_edge();
    }
}

void LoopSimulator::ilfd_edge() {
    const int modulus = 5 + bits(outputs_.mod, 3);
    ++tspc_count_;
    if (tspc_count_ >= modulus) {
        tspc_count_ = 0;
        div_edge(true);
    } else if (tspc_count_ == modulus / 2) {
        div_edge(false);
    }
}

// DETECTOR

void LoopSimulator::div_edge(bool rising) {
    if (rising) {
        record_.div_edges.push_back(now_);
        if (detector_.div_rise(now_)) queue_.push(now_ + fit_.pfd_reset, Kind::pfd_reset);
    }
    if (options_.div_spread <= 0) {
        logic_div(rising);
        return;
    }
    // Equal times leave the queue in the order they were pushed, so the logic never sees two div
    // edges swapped.
    const double draw = static_cast<double>(random_() >> 11) * 0x1.0p-53;
    last_div_seen_ = std::max(last_div_seen_, now_ + draw * options_.div_spread);
    queue_.push(last_div_seen_, rising ? Kind::logic_div_rise : Kind::logic_div_fall);
}

// CONTROLLER

void LoopSimulator::evaluate() {
    const ControlOutputs before = outputs_;
    outputs_ = controller_.evaluate(inputs_, now_);
    pump_settings();
    ++record_.events;
    if (outputs_.hold && !before.hold) {
        const double total = fit_.c1() + fit_.c2();
        state_.v1 = state_.v2 = (fit_.c1() * state_.v1 + fit_.c2() * state_.v2) / total;
    }
    segments_ = 0;
    for (int segment = 0; segment < segment_count; ++segment) segments_ += (outputs_.seg >> segment) & 1;
    update_ilfd();
    const OutputChange change{now_, inputs_.reg_addr, outputs_};
    if (record_.changes.empty() || outputs_ != before) record_.changes.push_back(change);
    if (outputs_.lock && record_.lock_time < 0) record_.lock_time = now_;
    if (outputs_.cal_fail && record_.cal_fail_time < 0) record_.cal_fail_time = now_;
    if (condition_ && condition_(change)) done_ = true;
}

void LoopSimulator::logic_ref(bool rising) {
    if (rising) {
        if (inputs_.pg) ++pg_edges_;
    } else if (inputs_.reg_wr) {
        inputs_.reg_wr = false;
        inputs_.reg_addr = options_.idle_address;
    } else if (next_write_ < options_.writes.size()) {
        const RegisterWrite& write = options_.writes[next_write_];
        if (write.time <= now_ && (write.after_pg_edges == 0 || (inputs_.pg && pg_edges_ >= write.after_pg_edges))) {
            inputs_.reg_wr = true;
            inputs_.reg_addr = write.address;
            inputs_.reg_wdata = write.data;
            ++next_write_;
        }
    }
    inputs_.ref_clk = rising;
    evaluate();
}

void LoopSimulator::logic_div(bool rising) {
    inputs_.div_clk = rising;
    evaluate();
}

// reg_rdata is combinational, so a read needs no clock: the address is shown to the logic and
// taken back at the same instant.
void LoopSimulator::read() {
    const RegisterRead& request = options_.reads.at(next_read_++);
    const int address = inputs_.reg_addr;
    inputs_.reg_addr = request.address;
    const ControlOutputs seen = controller_.evaluate(inputs_, now_);
    record_.reads.push_back(ReadResult{now_, request.address, seen.reg_rdata, seen});
    inputs_.reg_addr = address;
    outputs_ = controller_.evaluate(inputs_, now_);
    pump_settings();
}

// EVENTS

double LoopSimulator::ref_time(long index) const {
    const double nominal = options_.ref_start + static_cast<double>(index) * reference_period;
    return nominal >= options_.step_time ? nominal + options_.step : nominal;
}

bool LoopSimulator::ref_missing(long index) const {
    const double time = ref_time(index);
    for (const auto& gap : options_.ref_gaps)
        if (time >= gap.from && time < gap.until) return true;
    return false;
}

// The detector's ref input lags the pin by the fitted offset, so the loop settles with div
// that much after ref, as the transistors do.
void LoopSimulator::schedule_ref() {
    while (ref_missing(ref_index_)) ++ref_index_;
    next_ref_ = ref_time(ref_index_);
    queue_.push(next_ref_, Kind::ref_rise);
    queue_.push(next_ref_ + fit_.pump_offset, Kind::ref_detector);
}

void LoopSimulator::handle(Kind kind) {
    switch (kind) {
    case Kind::ref_rise:
        record_.ref_edges.push_back(now_);
        record_.cycles.push_back(CycleRecord{now_, state_.v2, state_.vreg, fit_.ring_frequency(bits(outputs_.band, 7), state_.vreg),
                                             bits(outputs_.band, 7), bits(outputs_.code, 7), ilfd_});
        if (options_.ref_delay > 0) queue_.push(now_ + options_.ref_delay, Kind::logic_ref_rise);
        else logic_ref(true);
        ++ref_index_;
        queue_.push(now_ + reference_period / 2, Kind::ref_fall);
        schedule_ref();
        break;
    case Kind::ref_fall:
        if (options_.ref_delay > 0) queue_.push(now_ + options_.ref_delay, Kind::logic_ref_fall);
        else logic_ref(false);
        break;
    case Kind::ref_detector:
        if (detector_.ref_rise(now_)) queue_.push(now_ + fit_.pfd_reset, Kind::pfd_reset);
        break;
    case Kind::pfd_reset:
        pulse_charge();
        detector_.reset_lands();
        break;
    case Kind::power_good:
        inputs_.pg = true;
        pg_edges_ = 0;
        evaluate();
        break;
    case Kind::logic_ref_rise: logic_ref(true); break;
    case Kind::logic_ref_fall: logic_ref(false); break;
    case Kind::logic_div_rise: logic_div(true); break;
    case Kind::logic_div_fall: logic_div(false); break;
    case Kind::read: read(); break;
    }
}

// RUNS

RunOptions cold_start(int channel_index, double pg_time) {
    RunOptions options;
    options.ref_start = reference_period;
    options.pg_time = pg_time;
    if (channel_index != reset_channel)
        options.writes.push_back(RegisterWrite{pg_time, reg_ctrl, ctrl_value(channel_index), reset_sync_edges});
    return options;
}

void LoopSimulator::start(const RunOptions& options) {
    if (std::abs(fit_.pump_offset) >= reference_period / 2) throw std::invalid_argument("the pump offset exceeds half a period");
    if (options.ref_start + fit_.pump_offset < now_) throw std::invalid_argument("ref starts before the run");
    for (const auto& gap : options.ref_gaps)
        if (!(gap.until > gap.from)) throw std::invalid_argument("a ref gap must end after it starts");
    for (std::size_t index = 1; index < options.writes.size(); ++index)
        if (options.writes[index].time < options.writes[index - 1].time) throw std::invalid_argument("register writes must come in time order");
    for (std::size_t index = 1; index < options.reads.size(); ++index)
        if (options.reads[index].time < options.reads[index - 1].time) throw std::invalid_argument("register reads must come in time order");
    if (options.ref_delay < 0 || options.div_spread < 0) throw std::invalid_argument("the logic's clock delays cannot be negative");
    options_ = options;
    record_ = RunRecord{};
    queue_ = EventQueue<Kind>{};
    random_.seed(options.seed);
    detector_.set_blind(fit_.pfd_blind_ref, fit_.pfd_blind_div);
    detector_.clear_all();
    done_ = false;
    ref_index_ = 0;
    last_div_seen_ = now_;
    pg_edges_ = 0;
    next_write_ = next_read_ = 0;
    inputs_ = ControlInputs{};
    inputs_.reg_addr = options.idle_address;

    inputs_.pg = options.pg_time <= now_;
    if (!inputs_.pg) queue_.push(options.pg_time, Kind::power_good);
    for (const auto& request : options.reads) {
        if (request.time < now_) throw std::invalid_argument("a register read lies before the run");
        queue_.push(request.time, Kind::read);
    }
    evaluate();
    schedule_ref();
}

bool LoopSimulator::run_until(double time, const OutputCondition& condition) {
    if (time < now_) throw std::invalid_argument("a run cannot go back in time");
    condition_ = condition;
    done_ = false;
    while (!done_) {
        const double target = queue_.empty() ? time : std::min(time, queue_.top().time);
        if (advance(target)) continue;
        if (queue_.empty() || queue_.top().time > time) break;
        const auto event = queue_.pop();
        now_ = event.time;
        handle(event.payload);
    }
    condition_ = nullptr;
    record_.last = outputs_;
    return done_;
}

void LoopSimulator::add_write(const RegisterWrite& write) {
    if (write.time < now_ || (!options_.writes.empty() && write.time < options_.writes.back().time))
        throw std::invalid_argument("a register write must lie ahead of the run and of every earlier write");
    options_.writes.push_back(write);
}

void LoopSimulator::add_read(const RegisterRead& request) {
    if (request.time < now_ || (!options_.reads.empty() && request.time < options_.reads.back().time))
        throw std::invalid_argument("a register read must lie ahead of the run and of every earlier read");
    options_.reads.push_back(request);
    queue_.push(request.time, Kind::read);
}

// The next rising edge is queued already, so a new gap must start after it.
void LoopSimulator::add_gap(const RefGap& gap) {
    if (!(gap.until > gap.from)) throw std::invalid_argument("a ref gap must end after it starts");
    if (gap.from <= next_ref_) throw std::invalid_argument("a ref gap must start after the next queued ref edge");
    options_.ref_gaps.push_back(gap);
}

RunRecord LoopSimulator::run(const RunOptions& options) {
    start(options);
    run_until(options.stop, options.stop_at_lock ? OutputCondition([](const OutputChange& change) { return change.outputs.lock; }) : nullptr);
    return record_;
}

} // namespace strobe::model
