#include <cmath>
#include <string>
#include <vector>

#include "blocks.hpp"
#include "check.hpp"
#include "events.hpp"
#include "simulator.hpp"

using namespace strobe::model;
using checks::check;
using checks::near;

namespace {

LoopFit fit;

void event_order() {
    EventQueue<char> queue;
    queue.push(2.0, 'a');
    queue.push(1.0, 'b');
    queue.push(1.0, 'c');
    queue.push(0.5, 'd');
    queue.push(1.0, 'e');
    std::string order;
    while (!queue.empty()) order += queue.pop().payload;
    check(order == "dbcea", "later time pushed first, equal times in push order: got " + order);

    queue.push(0.5, 'x');
    queue.push(2.0, 'y');
    queue.push(0.5, 'z');
    order.clear();
    while (!queue.empty()) order += queue.pop().payload;
    check(order == "xzy", "earlier time pushed first: got " + order);
}

// Band 5, code 3 at VMID runs free at 3.112 GHz and divides from 3.114 to 7.752 GHz in.
void ilfd_states() {
    const auto divide = ilfd_response(fit, 5, 3, true, 0.45, 6.4e9);
    check(divide.state == IlfdState::divide, "6.4 GHz in divides");
    near(divide.frequency / 1e9, 3.2, 1e-9, "divided output (GHz)");

    const auto pass = ilfd_response(fit, 5, 3, true, 0.45, 8.5e9);
    check(pass.state == IlfdState::pass, "8.5 GHz in passes through");
    near(pass.frequency / 1e9, 8.5, 1e-9, "passed output (GHz)");

    const auto below = ilfd_response(fit, 5, 3, true, 0.45, 2.9e9);
    check(below.state == IlfdState::below, "2.9 GHz in is below the range");
    near(below.frequency / 1e9, 2.05, 0.005, "output below the range (GHz)");

    const auto free = ilfd_response(fit, 5, 3, false, 0.45, 6.4e9);
    check(free.state == IlfdState::free, "injection off runs free");
    near(free.frequency / 1e9, 3.112, 1e-4, "free-running output (GHz)");

    near(ilfd_response(fit, 5, 3, false, 0.50, 0).frequency / ilfd_response(fit, 5, 3, false, 0.45, 0).frequency,
         fit.ring_frequency(5, 0.50) / fit.ring_frequency(5, 0.45), 1e-12, "the ILFD tracks the ring over VREG");
}

struct StepRun {
    RunRecord record;
    std::vector<double> errors;
};

// Channel 3 from its lock point, ref placed so that the first error is the given one
StepRun phase_step(double error, int cycles, const LoopFit& with = fit) {
    const OperatingPoint point = lock_point(with, 3);
    PresetController controller(point.band, point.code, 3, with.pump_code[3], 0);
    LoopSimulator simulator(with, controller);
    AnalogState start;
    start.v1 = start.v2 = point.vctrl;
    start.vreg = vreg_target(with, point.vctrl, segment_count);
    simulator.preset(start);
    RunOptions options;
    options.ref_start = 16 / with.ring_frequency(point.band, start.vreg) - error;
    options.stop = options.ref_start + (cycles - 0.5) * reference_period;
    StepRun run;
    run.record = simulator.run(options);
    const auto& div = run.record.div_edges;
    for (double edge : run.record.ref_edges) {
        double best = 1;
        for (double candidate : div)
            if (std::abs(candidate - edge) < std::abs(best)) best = candidate - edge;
        run.errors.push_back(best);
    }
    return run;
}

void step_sign() {
    const double start = lock_point(fit, 3).vctrl;
    const StepRun early = phase_step(-100e-12, 400);
    check(early.record.ref_edges.size() == 400, "400 ref edges");
    check(early.record.div_edges.size() == 400, "one div edge a ref cycle");
    check(early.record.ring_edges >= 16 * 399 && early.record.ring_edges <= 16 * 400 + 15, "N ring edges a div edge");
    near(early.errors.front() * 1e12, -100, 0.01, "first error (ps)");
    check(early.record.cycles[5].vctrl < start, "div early: VCTRL falls");
    check(early.errors[5] > early.errors[0], "div early: the error shrinks");
    near(early.errors.back() * 1e12, 8.448, 0.3, "settles at the offset (ps)");

    const StepRun late = phase_step(100e-12, 400);
    check(late.record.cycles[5].vctrl > start, "div late: VCTRL rises");
    check(late.errors[5] < late.errors[0], "div late: the error shrinks");
    near(late.errors.back() * 1e12, 8.448, 0.3, "settles at the offset from the other side (ps)");

    const StepRun again = phase_step(-100e-12, 400);
    check(again.record.div_edges == early.record.div_edges, "a second run gives the same edges");
}

// Settled with div first, the down current runs for the reset pulse plus the lead, so a 10%
// stronger up source moves the error earlier by 24.5 ps x 0.1 x 15.9086 / 15.8629.
void pump_mismatch() {
    LoopFit strong = fit;
    PumpLaw& law = strong.pump_law[3];
    law.zero += 0.1 * law.up.wide * strong.pfd_reset;
    law.up.gain *= 1.1;
    law.up.wide *= 1.1;
    const StepRun run = phase_step(0, 800, strong);
    const StepRun even = phase_step(0, 800);
    near((even.errors.back() - run.errors.back()) * 1e12, 2.4570, 0.01, "mismatch times the reset pulse (ps)");
}

// The charge of the first cycle, which the filter's two capacitors hold between them, is the
// law's charge at the detector's error. The law here gains 60% and 50% near zero.
void pulse_charge() {
    LoopFit bent = fit;
    PumpLaw& law = bent.pump_law[3];
    law.up = PumpSide{1.6 * law.up.wide, law.up.wide, 6e-12};
    law.down = PumpSide{1.5 * law.down.wide, law.down.wide, 12e-12};
    law.zero = 40e-18;
    const OperatingPoint point = lock_point(bent, 3);
    for (double error : {-50e-12, -4e-12, 3e-12, 30e-12}) {
        PresetController controller(point.band, point.code, 3, bent.pump_code[3], 0);
        LoopSimulator simulator(bent, controller);
        AnalogState start;
        start.v1 = start.v2 = point.vctrl;
        start.vreg = vreg_target(bent, point.vctrl, segment_count);
        simulator.preset(start);
        RunOptions options;
        options.ref_start = 16 / bent.ring_frequency(point.band, start.vreg) - error;
        options.stop = options.ref_start + 0.4 * reference_period;
        simulator.run(options);
        const double held = bent.c1() * (simulator.state().v1 - point.vctrl) + bent.c2() * (simulator.state().v2 - point.vctrl);
        const double expected = law.charge(error - bent.pump_offset) - bent.filter_leak * simulator.now();
        near(held * 1e18, expected * 1e18, 0.05, "charge of a cycle at " + std::to_string(error * 1e12) + " ps (aC)");
    }

    PumpLaw check_law;
    check_law.zero = 1e-18;
    check_law.up = PumpSide{30e-6, 10e-6, 5e-12};
    check_law.down = PumpSide{20e-6, 12e-6, 10e-12};
    near(check_law.charge(5e-12) * 1e18, 1 + 50 + 20 * 5 * (1 - std::exp(-1.0)), 1e-9, "law 5 ps ahead (aC)");
    near(check_law.charge(-10e-12) * 1e18, 1 - 120 - 8 * 10 * (1 - std::exp(-1.0)), 1e-9, "law 10 ps behind (aC)");
    near(check_law.small_signal() * 1e6, 25, 1e-12, "slope about zero (uA)");
}

// Above the upper edge the ILFD passes the ring, so each div edge takes half the ring edges.
void pass_through() {
    LoopFit narrow = fit;
    for (auto& edge : narrow.ilfd_lock_high[5]) edge = 0.9;
    PresetController controller(5, 3, 3, narrow.pump_code[3], 1.0);
    LoopSimulator simulator(narrow, controller);
    AnalogState start;
    start.v1 = start.v2 = 0.45;
    start.vreg = vreg_target(narrow, 0.45, segment_count);
    simulator.preset(start);
    RunOptions options;
    options.stop = 100e-9;
    const RunRecord record = simulator.run(options);
    near(static_cast<double>(record.ring_edges) / record.div_edges.size(), 8, 0.2, "ring edges a div edge in pass-through");
    check(record.cycles.back().ilfd == IlfdState::pass, "the ILFD is in pass-through");
}

// Ref stopped for 100 ns in lock: no ref edge inside the gap, and the div edges go on.
void ref_gap() {
    const OperatingPoint point = lock_point(fit, 3);
    PresetController controller(point.band, point.code, 3, fit.pump_code[3], 0);
    LoopSimulator simulator(fit, controller);
    AnalogState start;
    start.v1 = start.v2 = point.vctrl;
    start.vreg = vreg_target(fit, point.vctrl, segment_count);
    simulator.preset(start);
    RunOptions options;
    options.ref_start = 16 / fit.ring_frequency(point.band, start.vreg) - fit.pump_offset;
    options.stop = options.ref_start + 199.5 * reference_period;
    options.ref_gaps.push_back(RefGap{options.ref_start + 100 * reference_period, options.ref_start + 140 * reference_period});
    const RunRecord record = simulator.run(options);
    check(record.ref_edges.size() == 160, "40 ref edges left out of 200: got " + std::to_string(record.ref_edges.size()));
    bool inside = false;
    for (double edge : record.ref_edges) inside = inside || (edge > options.ref_gaps[0].from && edge < options.ref_gaps[0].until);
    check(!inside, "no ref edge inside the gap");
    check(record.div_edges.size() > 190, "div runs on through the gap");
}

// Hold high from power-good, pump off: VCTRL climbs to VMID with the precharge time constant.
class HoldController : public Controller {
public:
    ControlOutputs evaluate(const ControlInputs& inputs, double) override {
        ControlOutputs outputs;
        outputs.hold = inputs.pg;
        outputs.seg = 1;
        outputs.band = 5;
        outputs.code = 3;
        outputs.inj_en = true;
        return outputs;
    }
};

void precharge() {
    HoldController controller;
    LoopSimulator simulator(fit, controller);
    RunOptions options;
    options.ref_start = 2.5e-9;
    options.pg_time = 10e-9;
    options.stop = 10e-9 + fit.precharge_tau;
    simulator.run(options);
    near(simulator.state().v2, fit.vmid * (1 - std::exp(-1.0)), 0.5e-3, "VCTRL one time constant after power-good (V)");
    near(simulator.state().v1, simulator.state().v2, 1e-12, "R is shorted in hold");

    RunOptions longer = options;
    longer.ref_start = simulator.now() + 1e-9;
    longer.stop = simulator.now() + 20 * fit.precharge_tau;
    simulator.run(longer);
    near(simulator.state().vreg, fit.reg_ceiling[0], 1e-4, "one segment holds VREG at its ceiling (V)");
}

// Logs what the logic would see: clock edges, and register writes taken once the register reset,
// like strobe_ctrl's, is released on the second rising ref edge after pg.
class Probe : public Controller {
public:
    std::vector<double> ref_rises, div_rises;
    std::vector<double> write_times;
    std::vector<int> write_data;
    int value = 0;

    ControlOutputs evaluate(const ControlInputs& inputs, double time) override {
        if (inputs.ref_clk && !last_.ref_clk) {
            ref_rises.push_back(time);
            if (inputs.pg && ++edges_ > reset_sync_edges && inputs.reg_wr && inputs.reg_addr == reg_ctrl) {
                write_times.push_back(time);
                write_data.push_back(inputs.reg_wdata);
                value = inputs.reg_wdata;
            }
        }
        if (inputs.div_clk && !last_.div_clk) div_rises.push_back(time);
        last_ = inputs;
        ControlOutputs outputs;
        outputs.band = 5;
        outputs.code = 3;
        outputs.mod = 3;
        outputs.inj_en = true;
        outputs.seg = 0xf;
        outputs.reg_rdata = inputs.reg_addr == reg_ctrl ? value : 0x5a;
        return outputs;
    }

private:
    ControlInputs last_;
    int edges_ = 0;
};

AnalogState at_vmid() {
    AnalogState start;
    start.v1 = start.v2 = fit.vmid;
    start.vreg = vreg_target(fit, fit.vmid, segment_count);
    return start;
}

// pg at 10 ns meets the ref edge at 10 ns, so the reset is released at 12.5 ns and the write,
// presented at the falling edge of 13.75 ns, is taken at 15 ns.
void write_after_reset() {
    Probe probe;
    LoopSimulator simulator(fit, probe);
    RunOptions options = cold_start(0);
    options.stop = 40e-9;
    simulator.run(options);
    check(probe.write_times.size() == 1, "one CTRL write taken after the reset: got " + std::to_string(probe.write_times.size()));
    if (!probe.write_times.empty()) near(probe.write_times[0] * 1e9, 15.0, 1e-6, "write taken at (ns)");
    check(probe.value == ctrl_value(0), "CTRL holds channel 0, run and output enable");
    check(cold_start(3).writes.empty(), "channel 3 is the reset value and needs no write");

    Probe late;
    LoopSimulator again(fit, late);
    options.pg_time = 11e-9;
    options.writes[0].time = 11e-9;
    again.run(options);
    check(late.write_times.size() == 1 && std::abs(late.write_times[0] - 17.5e-9) < 1e-15, "pg between edges: write taken at 17.5 ns");

    // without the edge count the write lands while the reset holds, and is lost
    Probe early;
    LoopSimulator lost(fit, early);
    RunOptions plain = cold_start(0);
    plain.stop = 40e-9;
    plain.writes[0].after_pg_edges = 0;
    lost.run(plain);
    check(early.write_times.empty(), "a write at power-good is lost in the reset");
}

// A read shows reg_rdata of its address at its time, and leaves the trace alone.
void register_read() {
    Probe probe;
    LoopSimulator simulator(fit, probe);
    simulator.preset(at_vmid());
    RunOptions options = cold_start(0);
    options.stop = 30e-9;
    options.reads.push_back(RegisterRead{12e-9, reg_ctrl});
    options.reads.push_back(RegisterRead{20e-9, reg_ctrl});
    options.reads.push_back(RegisterRead{20e-9, reg_status});
    const RunRecord record = simulator.run(options);
    check(record.reads.size() == 3, "three reads");
    if (record.reads.size() != 3) return;
    check(record.reads[0].data == 0 && record.reads[1].data == ctrl_value(0), "CTRL before and after the write");
    check(record.reads[2].data == 0x5a && record.reads[2].address == reg_status, "STATUS read at the same time");
    near(record.reads[1].time * 1e9, 20.0, 1e-9, "read time (ns)");
    bool shown = false;
    for (const auto& change : record.changes) shown = shown || (change.address == reg_ctrl && change.time > 16e-9);
    check(!shown, "no read in the trace after the write");
    check(simulator.outputs().reg_rdata == 0x5a, "reg_rdata shows STATUS between reads");
}

// Ref reaches the logic exactly ref_delay late, and each div edge between 0 and div_spread late, in
// order, the same for the same seed.
struct SeenEdges {
    RunRecord record;
    std::vector<double> ref, div;
};

SeenEdges seen(double ref_delay, double spread, unsigned seed) {
    Probe probe;
    LoopSimulator simulator(fit, probe);
    simulator.preset(at_vmid());
    RunOptions options;
    options.pg_time = 1e-9;
    options.ref_start = 2e-9;
    options.stop = 60e-9;
    options.ref_delay = ref_delay;
    options.div_spread = spread;
    options.seed = seed;
    SeenEdges result;
    result.record = simulator.run(options);
    result.ref = probe.ref_rises;
    result.div = probe.div_rises;
    return result;
}

void logic_delays() {
    const SeenEdges first = seen(30e-12, 40e-12, 7);
    check(first.ref.size() == first.record.ref_edges.size(), "every ref edge reaches the logic");
    double worst_ref = 0;
    for (std::size_t k = 0; k < std::min(first.ref.size(), first.record.ref_edges.size()); ++k)
        worst_ref = std::max(worst_ref, std::abs(first.ref[k] - first.record.ref_edges[k] - 30e-12));
    check(worst_ref < 1e-15, "ref reaches the logic 30 ps late");

    check(first.div.size() == first.record.div_edges.size() && first.div.size() > 10, "every div edge reaches the logic");
    double low = 1, high = -1;
    bool ordered = true;
    for (std::size_t k = 0; k < std::min(first.div.size(), first.record.div_edges.size()); ++k) {
        const double late = first.div[k] - first.record.div_edges[k];
        low = std::min(low, late);
        high = std::max(high, late);
        if (k > 0 && first.div[k] < first.div[k - 1]) ordered = false;
    }
    check(low >= 0 && high <= 40e-12, "div reaches the logic 0 to 40 ps late");
    check(high - low > 10e-12, "the div delays are drawn, not fixed");
    check(ordered, "div edges reach the logic in order");

    check(seen(30e-12, 40e-12, 7).div == first.div, "the same seed gives the same edges");
    check(seen(30e-12, 40e-12, 8).div != first.div, "another seed gives other edges");
    const SeenEdges plain = seen(0, 0, 7);
    check(plain.div == plain.record.div_edges, "without delays the logic sees div at the edge");
}

// A run in steps stops where its condition holds, and takes writes and gaps that lie ahead.
void run_in_steps() {
    Probe probe;
    LoopSimulator simulator(fit, probe);
    simulator.preset(at_vmid());
    RunOptions options;
    options.ref_start = 2.5e-9;
    simulator.start(options);
    const bool stopped = simulator.run_until(100e-9, [](const OutputChange&) { return false; });
    check(!stopped && std::abs(simulator.now() - 100e-9) < 1e-18, "runs to the given time");

    simulator.add_write(RegisterWrite{simulator.now(), reg_ctrl, 0x13});
    const bool written = simulator.run_until(200e-9, [](const OutputChange& change) { return change.outputs.reg_rdata == 0x13; });
    check(written, "the condition stops the run");
    check(probe.write_times.size() == 1 && simulator.now() < 105e-9, "stopped at the write's edge");

    bool refused = false;
    try {
        simulator.add_gap(RefGap{simulator.now(), simulator.now() + 10e-9});
    } catch (const std::invalid_argument&) {
        refused = true;
    }
    check(refused, "a gap over the queued ref edge is refused");
    refused = false;
    try {
        simulator.add_write(RegisterWrite{50e-9, reg_ctrl, 1});
    } catch (const std::invalid_argument&) {
        refused = true;
    }
    check(refused, "a write in the past is refused");

    const std::size_t before = simulator.record().ref_edges.size();
    simulator.add_gap(RefGap{150e-9, 170e-9});
    simulator.run_until(200e-9);
    check(simulator.record().ref_edges.size() - before == 38 - 8, "the gap leaves out eight ref edges");
}

// The detector on steady currents of 10 uA up and 8 uA down with a 30 ps reset
void detector_sweep() {
    const double up = 10e-6, down = 8e-6, reset = 30e-12, period = 2.5e-9;
    const PumpLaw law = steady_law(up, down, reset);
    const DetectorTiming timing{reset, reset, reset};
    std::vector<double> ref, aligned, none;
    for (int k = 0; k < 5; ++k) ref.push_back(0.1e-9 + k * period);

    // div stopped: up holds through every ref fall
    const DetectorRun held = detector_current(law, timing, ref, none, 0.1e-9, 10.1e-9);
    near(held.mean * 1e6, 10, 1e-9, "div stopped gives the whole up current (uA)");
    check(held.up_pulses == 1 && held.resets == 0, "div stopped: one up pulse and no reset");
    near(detector_current(law, timing, none, ref, 0.1e-9, 10.1e-9).mean * 1e6, -8, 1e-9, "ref stopped gives the whole down current (uA)");

    // Aligned edges: both currents for the reset pulse each cycle
    const DetectorRun even = detector_current(law, timing, ref, ref, 0.1e-9, 10.1e-9);
    near(even.mean * 1e9, (up - down) * reset / period * 1e9, 1e-6, "aligned edges give the overlap only (nA)");
    check(even.resets == 4, "aligned edges reset once a cycle in the window");

    // Worked by hand: up from 0 to 1 ns and from 2.5 to 6 ns, each plus the reset, against two
    // down pulses of the reset alone, over 7.5 ns: (10 x 4.56 - 8 x 0.06) fC / 7.5 ns
    const std::vector<double> slow{1.0e-9, 6.0e-9}, three{0, 2.5e-9, 5.0e-9};
    const DetectorRun hand = detector_current(law, timing, three, slow, 0, 7.5e-9);
    near(hand.mean * 1e6, 45.12 / 7.5, 1e-9, "div slow, worked by hand (uA)");
    check(hand.up_pulses == 2 && hand.down_pulses == 2 && hand.resets == 2, "div slow: two pulses each side");

    // div at 1.25 times ref: net down, and by the mirror of the slow case
    std::vector<double> fast;
    for (int k = 0; k < 25; ++k) fast.push_back(0.05e-9 + k * period / 1.25);
    std::vector<double> fast_ref;
    for (int k = 0; k < 20; ++k) fast_ref.push_back(0.3e-9 + k * period);
    const double net = detector_current(law, timing, fast_ref, fast, 0.3e-9, 0.3e-9 + 15 * period).mean;
    check(net < -0.5 * down, "div fast gives net down current");
    const double mirrored = detector_current(steady_law(down, up, reset), timing, fast, fast_ref, 0.3e-9, 0.3e-9 + 15 * period).mean;
    near(net * 1e9, -mirrored * 1e9, 1e-6, "swapping ref and div with the currents turns the sign (nA)");

    // A ref edge that meets the reset is lost: 40 ps up and 30 ps down in 2.5 ns
    const DetectorRun lost = detector_current(law, timing, {0, 0.03e-9}, {0.01e-9}, 0, period);
    near(lost.mean * 1e9, (up * 40e-12 - down * 30e-12) / period * 1e9, 1e-6, "an edge during the reset is lost (nA)");
    check(lost.up_pulses == 1, "the lost edge starts no pulse");

    // Blind for 100 ps after the edge that starts a reset: div 60 ps after that edge is lost and
    // 140 ps after it is not. ref at 0 and 2.5 ns, div at 1 ns resets, then div again.
    const DetectorTiming blind{reset, 100e-12, 100e-12};
    const DetectorRun lost_div = detector_current(law, blind, {0, 2.5e-9}, {1e-9, 1.06e-9}, 0, 2.5e-9);
    check(lost_div.down_pulses == 1, "a div edge 60 ps after the reset's start is lost");
    near(lost_div.mean * 1e9, (up * (1e-9 + reset) - down * reset) / period * 1e9, 1e-6, "the lost edge carries no charge (nA)");
    const DetectorRun kept_div = detector_current(law, blind, {0, 2.5e-9}, {1e-9, 1.14e-9}, 0, 2.5e-9);
    check(kept_div.down_pulses == 2, "a div edge 140 ps after the reset's start sets its flop");
    near(kept_div.mean * 1e9, (up * (1e-9 + reset) - down * (reset + 2.5e-9 - 1.14e-9)) / period * 1e9, 1e-6,
         "the kept edge holds down to the window's end (nA)");
    // div 98 ps after the reset's start lies within a 5 ps margin of its 100 ps blind time, and
    // the same edge at 106 ps does not
    const DetectorTiming near{reset, 100e-12, 100e-12, 5e-12};
    check(detector_current(law, near, {0, 2.5e-9}, {1e-9, 1.098e-9}, 0, 2.5e-9).near_blind == 1, "an edge 2 ps short of its blind time is near it");
    check(detector_current(law, near, {0, 2.5e-9}, {1e-9, 1.106e-9}, 0, 2.5e-9).near_blind == 0, "an edge 6 ps past its blind time is not");
    check(detector_current(law, blind, {0, 2.5e-9}, {1e-9, 1.098e-9}, 0, 2.5e-9).near_blind == 0, "no margin, no near edge");
    const DetectorTiming blind_ref_only{reset, 100e-12, reset};
    check(detector_current(law, blind_ref_only, {0, 2.5e-9}, {1e-9, 1.06e-9}, 0, 2.5e-9).down_pulses == 2,
          "each input takes its own blind time");
    checks::throws<std::invalid_argument>([&] { detector_current(law, DetectorTiming{reset, -1e-12, reset}, ref, none, 0, 1e-9); },
                                          "negative", "a negative blind time");

    checks::throws<std::invalid_argument>([&] { detector_current(law, timing, {1e-9, 0.5e-9}, none, 0, 2e-9); }, "do not rise",
                                          "edges out of order");
    checks::throws<std::invalid_argument>([&] { detector_current(law, timing, ref, none, 2e-9, 1e-9); }, "window", "an empty window");
    checks::throws<std::invalid_argument>([&] { steady_law(10e-6, 0, reset); }, "positive", "no down current");
}

} // namespace

int main(int count, char** words) {
    if (count != 2) {
        std::fprintf(stderr, "usage: test_simulator CASES\n");
        return 2;
    }
    fit = read_fit(std::string(words[1]) + "/model_fit_tt.txt");
    event_order();
    ilfd_states();
    step_sign();
    pump_mismatch();
    pulse_charge();
    pass_through();
    ref_gap();
    precharge();
    write_after_reset();
    register_read();
    logic_delays();
    run_in_steps();
    detector_sweep();
    return checks::summary("test_simulator");
}
