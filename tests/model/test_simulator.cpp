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
    PresetController controller(point.band, point.code, 3, icp_reset_code, 0);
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
    for (auto& current : strong.pump_up) current *= 1.1;
    const StepRun run = phase_step(0, 800, strong);
    const StepRun even = phase_step(0, 800);
    near((even.errors.back() - run.errors.back()) * 1e12, 2.4570, 0.01, "mismatch times the reset pulse (ps)");
}

// Above the upper edge the ILFD passes the ring, so each div edge takes half the ring edges.
void pass_through() {
    LoopFit narrow = fit;
    for (auto& edge : narrow.ilfd_lock_high[5]) edge = 0.9;
    PresetController controller(5, 3, 3, icp_reset_code, 1.0);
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
    PresetController controller(point.band, point.code, 3, icp_reset_code, 0);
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
    pass_through();
    ref_gap();
    precharge();
    return checks::summary("test_simulator");
}
