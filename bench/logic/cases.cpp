#include <algorithm>
#include <array>
#include <cstdarg>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "blocks.hpp"
#include "controller.hpp"
#include "fit.hpp"
#include "simulator.hpp"

using namespace strobe::model;

namespace {

constexpr double nanosecond = 1e-9, microsecond = 1e-6, millisecond = 1e-3;
constexpr double search_limit = 40 * microsecond;  // power-good or restart to lock, with room for a second search
constexpr double relock_limit = 10 * microsecond;  // re-acquire without a search
constexpr double settled_time = 2 * microsecond;   // lock must hold this long before the loop is judged
constexpr double frequency_tolerance = 1e-3;       // share of the channel, mean of the last cycles
constexpr int mean_cycles = 200;
constexpr double r1_leakage = 16e-9;               // filter leakage of case R1 in Design review
constexpr double hold_length = 2 * millisecond;

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));
std::string format(const char* pattern, ...) {
    char buffer[512];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(buffer, sizeof buffer, pattern, arguments);
    va_end(arguments);
    return buffer;
}

// CONTROL WINDOW

struct Window {
    double low = 0, high = 0;
};

Window read_window(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw UsageError("cannot open the control window " + path);
    std::map<std::string, double> values;
    for (std::string line; std::getline(in, line);) {
        std::istringstream words(line);
        std::string keyword, assignment;
        if (!(words >> keyword >> assignment) || keyword != ".param") continue;
        const auto equals = assignment.find('=');
        if (equals == std::string::npos) continue;
        const std::string name = assignment.substr(0, equals);
        if (name != "vctrl_lo" && name != "vctrl_hi") continue;
        char* end = nullptr;
        const std::string text = assignment.substr(equals + 1);
        const double value = std::strtod(text.c_str(), &end);
        if (end == text.c_str() || *end != '\0') throw UsageError(path + ": " + assignment + " is not a number");
        values[name] = value;
    }
    if (!values.count("vctrl_lo") || !values.count("vctrl_hi")) throw UsageError(path + " gives no vctrl_lo and vctrl_hi");
    Window window{values["vctrl_lo"], values["vctrl_hi"]};
    if (!(window.high > window.low)) throw UsageError(path + ": vctrl_hi must lie above vctrl_lo");
    return window;
}

// ONE LOOP AROUND THE VERILATED LOGIC

int loop_runs = 0;

class Loop {
public:
    Loop(const LoopFit& fit, const RunOptions& options)
        : fit_(std::make_unique<LoopFit>(fit)), controller_(make_rtl_controller()), simulator_(*fit_, *controller_) {
        simulator_.start(options);
        ++loop_runs;
    }

    const RunRecord& record() const { return simulator_.record(); }
    const ControlOutputs& outputs() const { return simulator_.outputs(); }
    const AnalogState& analog() const { return simulator_.state(); }
    double now() const { return simulator_.now(); }
    std::size_t mark() const { return record().changes.size(); }

    bool until(double time, const OutputCondition& condition = nullptr) { return simulator_.run_until(time, condition); }
    void wait(double time) { until(now() + time); }
    void cycles(int count) { until(now() + count * reference_period); }

    // Returns the time from now to lock, or -1
    double until_lock(double limit) {
        const double from = now();
        if (outputs().lock) return 0;
        return until(from + limit, [](const OutputChange& change) { return change.outputs.lock; }) ? now() - from : -1;
    }

    bool until_state(State state, double limit, const std::function<bool(const ControlOutputs&)>& also = nullptr) {
        return until(now() + limit, [&](const OutputChange& change) {
            return change.address == reg_status && status_of(change.outputs.reg_rdata).state == state && (!also || also(change.outputs));
        });
    }

    void write(int address, int data) { simulator_.add_write(RegisterWrite{now(), address, data}); }
    void write_ctrl(int channel, bool run = true, bool hold_request = false) { write(reg_ctrl, ctrl_value(channel, run, hold_request)); }

    // Ref stops 1.5 periods from now, which lies after the rising edge already queued
    RefGap stop_ref(double length) {
        const double from = now() + 1.5 * reference_period;
        simulator_.add_gap(RefGap{from, from + length});
        return RefGap{from, from + length};
    }

    ReadResult read(double time, int address) {
        simulator_.add_read(RegisterRead{time, address});
        until(time);
        return record().reads.back();
    }

private:
    std::unique_ptr<LoopFit> fit_;
    std::unique_ptr<Controller> controller_;
    LoopSimulator simulator_;
};

// MONITORS OVER THE OUTPUT TRACE

struct Tally {
    int entries[16] = {};
    int overlap = 0;      // pump enabled with hold closed
    int gate_faults = 0;  // gate enabled while held in reset
    int lock_hold = 0;    // lock with hold closed
    int lock_falls = 0;
    bool pump = false, gate = false, lock = false, lor = false;

    int entered(State state) const { return entries[static_cast<int>(state)]; }
    std::string faults() const {
        std::string text;
        if (overlap) text += format(", pump on with hold closed %d times", overlap);
        if (gate_faults) text += format(", gate enabled in reset %d times", gate_faults);
        if (lock_hold) text += format(", lock with hold closed %d times", lock_hold);
        return text;
    }
};

// From change index `from` on. A state is counted when STATUS shows it first, so the state that
// stands at `from` counts as entered.
Tally tally(const RunRecord& record, std::size_t from = 0) {
    Tally result;
    int state = -1;
    bool locked = false;
    for (std::size_t index = from; index < record.changes.size(); ++index) {
        const auto& change = record.changes[index];
        const auto& out = change.outputs;
        if (change.address == reg_status) {
            const int now = static_cast<int>(status_of(out.reg_rdata).state);
            if (now != state) ++result.entries[now & 15];
            state = now;
        }
        if (out.pump_en && out.hold) ++result.overlap;
        if (out.gate_en && !out.gate_rst_n) ++result.gate_faults;
        if (out.lock && out.hold) ++result.lock_hold;
        if (locked && !out.lock) ++result.lock_falls;
        locked = out.lock;
        result.pump |= out.pump_en;
        result.gate |= out.gate_en;
        result.lock |= out.lock;
        result.lor |= out.lor;
    }
    return result;
}

// THE LOOP IN LOCK

struct Settled {
    double ring = 0, vctrl = 0;
    bool dividing = true;
};

Settled settled(const RunRecord& record) {
    Settled result;
    const int count = std::min<int>(mean_cycles, static_cast<int>(record.cycles.size()));
    for (int k = 0; k < count; ++k) {
        const auto& cycle = record.cycles[record.cycles.size() - 1 - k];
        result.ring += cycle.ring_frequency / count;
        result.vctrl += cycle.vctrl / count;
        result.dividing = result.dividing && cycle.ilfd == IlfdState::divide;
    }
    return result;
}

Window window;

// Empty when the loop stands locked on the channel with the output running
std::string lock_problems(const Loop& loop, int index) {
    const auto& out = loop.outputs();
    const Settled now = settled(loop.record());
    const double target = channel(index).frequency;
    std::string text;
    if (!out.lock) text += ", lock low";
    if (out.cal_fail) text += ", cal_fail set";
    if (out.mod != channel(index).mod) text += format(", TSPC at modulus %d", 5 + out.mod);
    if (out.hold || !out.pump_en || !out.inj_en || out.seg != 0xf) text += ", loop not released";
    if (!out.gate_en || !out.gate_rst_n) text += ", output gated";
    if (!now.dividing) text += ", ILFD not dividing";
    if (std::abs(now.ring / target - 1) > frequency_tolerance) text += format(", ring at %.4f GHz", now.ring / 1e9);
    if (now.vctrl < window.low || now.vctrl > window.high) text += format(", VCTRL %.3f V outside the window", now.vctrl);
    return text;
}

std::string describe(const Loop& loop) {
    const Settled now = settled(loop.record());
    return format("band %d code %d, ring %.4f GHz, VCTRL %.4f V", loop.outputs().band, loop.outputs().code, now.ring / 1e9, now.vctrl);
}

// Held for the settling time with no drop of lock
std::string hold_lock(Loop& loop) {
    const std::size_t mark = loop.mark();
    loop.wait(settled_time);
    const Tally after = tally(loop.record(), mark);
    return after.lock_falls ? format(", lock fell %d times after it was declared", after.lock_falls) : "";
}

// VERDICTS

int case_count = 0, failure_count = 0;

void report(const std::string& name, const std::string& problems, const std::string& detail) {
    ++case_count;
    const bool pass = problems.empty();
    if (!pass) ++failure_count;
    std::printf("CASE %-34s %s  %s%s\n", name.c_str(), pass ? "PASS" : "FAIL", pass ? "" : (problems.substr(2) + "; ").c_str(), detail.c_str());
    std::fflush(stdout);
}

std::vector<std::string> only; // names to run, or empty for every case

// A case that throws is a failure with the reason, and the others go on.
void run_case(const std::string& name, const std::function<void()>& body) {
    if (!only.empty() && std::find(only.begin(), only.end(), name) == only.end()) return;
    try {
        body();
    } catch (const std::exception& error) {
        report(name, std::string(", could not run: ") + error.what(), "");
    }
}

std::string us(double seconds) { return format("%.3f us", seconds / microsecond); }

// FITS WITH A DIVIDER THAT DOES NOT BEHAVE LIKE THE FITTED ONE
// Only the ILFD's lock edges change, and each edit is placed between the fit's own ratios with
// VCTRL at VMID, as the search holds it. The ratio of a code is its input over twice its
// free-running output.

double ratio(const LoopFit& fit, int band, int code) {
    const double vreg = vreg_target(fit, fit.vmid, segment_count);
    return fit.ring_frequency(band, vreg) / (2 * fit.ilfd_frequency(band, code, vreg));
}

using EdgeEdit = std::function<void(const LoopFit& fit, int band, int code, double& low, double& high)>;

LoopFit with_edges(const LoopFit& fit, const EdgeEdit& edit) {
    LoopFit changed = fit;
    for (int band = 0; band < band_count; ++band)
        for (int code = 0; code < code_count; ++code) edit(fit, band, code, changed.ilfd_lock_low[band][code], changed.ilfd_lock_high[band][code]);
    return changed;
}

// Lock edges above the highest ratio of the band, so that no code divides
void out_of_reach(const LoopFit& fit, int band, int, double& low, double& high) {
    low = 1.5 * ratio(fit, band, 0);
    high = 1.1 * low;
}

// COLD START AND LOCK ON EVERY CHANNEL

struct Reference {
    bool locked = false;
    int band = -1, code = -1;
};

std::map<std::string, std::array<Reference, channel_count>> references;

void lock_cases(const LoopFit& fit) {
    double worst = 0;
    int locked = 0;
    for (int index = 0; index < channel_count; ++index) {
        const std::string name = "lock_" + fit.corner + "_ch" + std::to_string(index);
        run_case(name, [&] {
            Loop loop(fit, cold_start(index));
            const double pg = cold_start(index).pg_time;
            const double waited = loop.until_lock(search_limit);
            const double lock_time = waited < 0 ? -1 : loop.now() - pg;
            std::string problems = waited < 0 ? ", no lock within " + us(search_limit) : hold_lock(loop);
            problems += lock_problems(loop, index);
            const Tally all_run = tally(loop.record());
            problems += all_run.faults();
            if (all_run.lor) problems += ", lor set";
            const OperatingPoint point = lock_point(fit, index);
            if (lock_time >= 0) std::printf("%s_us = %.6g\n", name.c_str(), lock_time / microsecond);
            report(name, problems, format("lock %s after pg, %s (analysis: band %d code %d)", lock_time < 0 ? "none" : us(lock_time).c_str(),
                                          describe(loop).c_str(), point.band, point.code));
            Reference& reference = references[fit.corner][index];
            reference.locked = problems.empty();
            reference.band = loop.outputs().band;
            reference.code = loop.outputs().code;
            if (lock_time >= 0) ++locked;
            worst = std::max(worst, lock_time);
        });
    }
    if (locked == channel_count) std::printf("lock_%s_us = %.6g\n", fit.corner.c_str(), worst / microsecond);
}

const Reference& reference(const std::string& corner, int index) {
    const auto found = references.find(corner);
    if (found == references.end() || !found->second[index].locked)
        throw std::runtime_error("no clean lock of channel " + std::to_string(index) + " at " + corner + " to compare with");
    return found->second[index];
}

// CALIBRATION THAT MUST SUCCEED WITH A CHANGED DIVIDER

using Extra = std::function<std::string(const Loop&, std::string& note)>;

void expect_lock(const std::string& name, const LoopFit& fit, int index, int band, int code, std::string note, const Extra& extra = nullptr) {
    Loop loop(fit, cold_start(index));
    const double waited = loop.until_lock(search_limit);
    std::string problems = waited < 0 ? ", no lock within " + us(search_limit) : hold_lock(loop);
    problems += lock_problems(loop, index);
    problems += tally(loop.record()).faults();
    if (band >= 0 && loop.outputs().band != band) problems += format(", band %d where %d was expected", loop.outputs().band, band);
    if (code >= 0 && loop.outputs().code != code) problems += format(", code %d where %d was expected", loop.outputs().code, code);
    if (extra) problems += extra(loop, note);
    report(name, problems, note + describe(loop));
}

// Mean ring frequency over the final band's scan, from its entry to the release
double final_scan_frequency(const RunRecord& record) {
    double entry = -1, release = -1;
    bool held = false;
    for (const auto& change : record.changes) {
        if (change.address == reg_status && status_of(change.outputs.reg_rdata).state == State::final && entry < 0) entry = change.time;
        if (held && !change.outputs.hold && entry >= 0 && release < 0) release = change.time;
        held = change.outputs.hold;
    }
    double sum = 0;
    int count = 0;
    for (const auto& cycle : record.cycles)
        if (cycle.time > entry && cycle.time < release) {
            sum += cycle.ring_frequency;
            ++count;
        }
    return count ? sum / count : 0;
}

// A locked divider whose count sits at 63.5 in the final band reads 63 and 64 in turn (DR1). VMID
// is moved, within a few millivolts, so that the kept band runs at 6.35 GHz while VCTRL is held.
void half_count(const LoopFit& tt) {
    const Reference& clean = reference(tt.corner, 3);
    LoopFit fit = tt;
    const double target = 6.35e9;
    const double vreg = fit.ring[clean.band].vreg_for(target);
    fit.vmid = (vreg - fit.reg_offset) / fit.reg_gain;
    if (std::abs(fit.vmid - tt.vmid) > 10e-3 || vreg > fit.vdd - fit.reg_dropout)
        throw std::runtime_error(format("band %d needs VMID %.4f V for 6.35 GHz, too far from the fitted %.4f V", clean.band, fit.vmid, tt.vmid));
    const Extra held = [](const Loop& loop, std::string& note) {
        const double ring = final_scan_frequency(loop.record());
        note += format("final band scanned at %.4f GHz, a count of %.2f; ", ring / 1e9, 64 * ring / (channel(3).ratio * 400e6));
        return std::abs(ring - 6.35e9) > 2e6 ? std::string(", the final band was not scanned at 6.35 GHz") : std::string();
    };
    expect_lock("half_count_accepted", fit, 3, clean.band, clean.code, format("VMID %.4f V, ", fit.vmid), held);
}

// Codes 6 and 7 below their lower edge, so that codes 0 to 5 divide (DR2). The middle of the
// accepted codes 1 to 4 is code 2.
void passing_run(const LoopFit& tt) {
    const LoopFit fit = with_edges(tt, [](const LoopFit& fitted, int band, int code, double& low, double&) {
        if (code >= 6) low = 0.5 * (ratio(fitted, band, 5) + ratio(fitted, band, 6));
    });
    expect_lock("passing_run_codes_0_5", fit, 3, reference(tt.corner, 3).band, 2, "codes 6 and 7 below their range; ");
}

// Codes 0 to 4 pass the ring through (DR12). Only code 6 has dividing neighbours.
void pass_through_low_codes(const LoopFit& tt) {
    const LoopFit fit = with_edges(tt, [](const LoopFit& fitted, int band, int code, double&, double& high) {
        if (code <= 4) high = 0.5 * (ratio(fitted, band, 4) + ratio(fitted, band, 5));
    });
    expect_lock("pass_through_codes_0_4", fit, 3, reference(tt.corner, 3).band, 6, "codes 0 to 4 pass the ring through; ");
}

// CALIBRATION THAT MUST FAIL

void expect_cal_fail(const std::string& name, const LoopFit& fit, int index) {
    Loop loop(fit, cold_start(index));
    loop.wait(search_limit);
    const Tally all = tally(loop.record());
    const Status status = status_of(loop.outputs().reg_rdata);
    std::string problems;
    if (!loop.outputs().cal_fail) problems += ", cal_fail low";
    if (status.state != State::fail) problems += format(", state %s at the end", state_name(status.state));
    if (all.lock) problems += ", lock was declared";
    if (all.pump) problems += ", the pump was enabled";
    if (all.gate) problems += ", the output gate was enabled";
    if (!loop.outputs().hold || loop.outputs().gate_rst_n) problems += ", loop not parked";
    if (all.lor) problems += ", lor set";
    problems += all.faults();
    const double fail_time = loop.record().cal_fail_time;
    std::string detail = (fail_time < 0 ? std::string("no cal_fail") : "cal_fail " + us(fail_time - cold_start(index).pg_time) + " after pg") +
                         format(", %d trial and %d final band entries", all.entered(State::trial), all.entered(State::final));
    if (all.lock)
        detail += format(", locked at %s, ILFD %s", describe(loop).c_str(), state_name(loop.record().cycles.back().ilfd));
    report(name, problems, detail);
}

// RELEASED SHORT OF THE CHANNEL

// Every band and the ILFD run slower by one factor, so that band 7 at the regulator's ceiling
// reaches 97% of channel 3. The search ends in band 7 and releases the loop, whose windows then
// count 31 of the 32 cycles, and lock must never be declared.
void short_of_channel(const LoopFit& tt) {
    const double ceiling = tt.vdd - tt.reg_dropout;
    const double scale = 0.97 * channel(3).ratio * 400e6 / tt.ring_frequency(band_count - 1, ceiling);
    LoopFit fit = tt;
    for (int band = 0; band < band_count; ++band) {
        const RingCurve& curve = tt.ring[band];
        std::vector<double> vreg, frequency;
        for (int point = 0; point < 5; ++point) {
            vreg.push_back(curve.low() + point * (curve.high() - curve.low()) / 4);
            frequency.push_back(scale * curve.frequency(vreg.back()));
        }
        fit.ring[band] = RingCurve(vreg, frequency);
        for (double& free : fit.ilfd_free[band]) free *= scale;
    }

    Loop loop(fit, cold_start(3));
    loop.wait(search_limit);
    const Tally all = tally(loop.record());
    const Settled now = settled(loop.record());
    std::string problems;
    if (all.lock) problems += ", lock was declared";
    if (all.gate) problems += ", the output gate was enabled";
    if (!all.pump) problems += ", the loop was never released";
    if (loop.outputs().band != band_count - 1) problems += format(", band %d at the end", loop.outputs().band);
    problems += all.faults();
    report("short_of_channel_no_lock", problems,
           format("ring scaled by %.4f, %.2f divided cycles a 32-cycle window at the end; ", scale, 32 * now.ring / (channel(3).ratio * 400e6)) +
               describe(loop));
}

// With its lock edges above every input and no pull below them, every code runs at its own
// frequency with injection on (DR1).
void free_running(const LoopFit& tt) {
    LoopFit fit = with_edges(tt, out_of_reach);
    fit.ilfd_below_pull = 1;
    expect_cal_fail("free_running_refused", fit, 3);
}

// No code ever locks, and each runs below its range with the fitted pull. Near 64 its count then
// moves by under one count a code step, as a locked divider's does not at all.
void never_locks(const LoopFit& tt, int index) {
    const LoopFit fit = with_edges(tt, out_of_reach);
    expect_cal_fail("divider_never_locks_ch" + std::to_string(index), fit, index);
}

// At channel 0 the passed ring clock gives the fastest div clock, which the loss detector must not
// read as a loss of ref.
void pass_through_all(const LoopFit& tt, int index) {
    const LoopFit fit = with_edges(tt, [](const LoopFit& fitted, int band, int, double& low, double& high) {
        high = 0.9 * ratio(fitted, band, 7);
        low = std::min(low, 0.5 * high);
    });
    expect_cal_fail("pass_through_all_codes_ch" + std::to_string(index), fit, index);
}

// Every code divides over two thirds of a code step about the ratio of code 3, so at most one code
// divides at any input and none has dividing neighbours.
void no_code_passes(const LoopFit& tt, int index) {
    const LoopFit fit = with_edges(tt, [](const LoopFit& fitted, int band, int, double& low, double& high) {
        const double centre = ratio(fitted, band, 3), step = centre / ratio(fitted, band, 4) - 1;
        low = centre * (1 - step / 3);
        high = centre * (1 + step / 3);
    });
    expect_cal_fail("no_code_passes_ch" + std::to_string(index), fit, index);
}

// LOSS OF REFERENCE

// Ref and div edges meet at the logic within 20 ps for 10,000 locked cycles, and the order in which
// the logic sees them is drawn from a fixed seed (DR5).
void aligned_edges(const LoopFit& tt) {
    RunOptions options = cold_start(3);
    const double spread = 40e-12;
    options.ref_delay = tt.pump_offset + spread / 2;
    options.div_spread = spread;
    options.seed = 1;
    Loop loop(tt, options);
    const double waited = loop.until_lock(search_limit);
    std::string problems = waited < 0 ? ", no lock within " + us(search_limit) : "";
    const std::size_t mark = loop.mark();
    const std::size_t first_edge = loop.record().ref_edges.size();
    loop.cycles(10000);
    const Tally after = tally(loop.record(), mark);
    if (after.lock_falls) problems += format(", lock fell %d times", after.lock_falls);
    if (after.lor) problems += ", lor set";
    if (after.entered(State::lost)) problems += ", LOST entered";
    problems += lock_problems(loop, 3) + after.faults();

    // cycles whose div edge reached the logic within the spread of its ref edge
    const auto& ref = loop.record().ref_edges;
    const auto& div = loop.record().div_edges;
    int close = 0, counted = 0;
    for (std::size_t edge = first_edge; edge < ref.size(); ++edge) {
        const auto next = std::lower_bound(div.begin(), div.end(), ref[edge] - reference_period / 2);
        if (next == div.end()) break;
        ++counted;
        if (std::abs(*next - ref[edge] - tt.pump_offset) < spread / 2) ++close;
    }
    if (counted < 10000) problems += format(", only %d cycles counted", counted);
    report("aligned_edges_10000_cycles", problems, format("%d of %d div edges within 20 ps of ref at the logic, %s", close, counted, describe(loop).c_str()));
}

// Ref stopped for 100 ns inside a count window of the first trial (DR6)
void loss_in_first_trial(const LoopFit& tt) {
    const Reference& clean = reference(tt.corner, 3);
    Loop loop(tt, cold_start(3));
    std::string problems;
    if (!loop.until_state(State::trial, search_limit)) problems += ", no first trial";
    loop.cycles(72 * 2 + 30);
    const RefGap gap = loop.stop_ref(100 * nanosecond);
    loop.until(gap.until);
    const double waited = loop.until_lock(search_limit);
    if (waited < 0) problems += ", no lock within " + us(search_limit) + " of the gap";
    else problems += hold_lock(loop);
    problems += lock_problems(loop, 3);
    const Tally all = tally(loop.record());
    problems += all.faults();
    if (all.entered(State::lost) != 1) problems += format(", LOST entered %d times", all.entered(State::lost));
    if (all.entered(State::start) != 2) problems += format(", START entered %d times where 2 were expected", all.entered(State::start));
    if (!loop.outputs().lor) problems += ", lor not set";
    if (loop.outputs().band != clean.band) problems += format(", band %d where the clean search keeps %d", loop.outputs().band, clean.band);
    report("loss_in_first_trial", problems,
           format("ref stopped from %.1f ns, lock %s after ref returned, %s", gap.from / nanosecond,
                  waited < 0 ? "none" : us(waited).c_str(), describe(loop).c_str()));
}

// At ss, channel 0 locked, channel 3 written, and ref stopped for 100 ns while band 4 is on trial
// with VCTRL held at VMID (DR15)
void loss_in_channel_change(const LoopFit& ss) {
    const Reference& clean = reference(ss.corner, 3);
    Loop loop(ss, cold_start(0));
    std::string problems;
    if (loop.until_lock(search_limit) < 0) throw std::runtime_error("channel 0 did not lock first");
    loop.write_ctrl(3);
    const std::size_t mark = loop.mark();
    if (!loop.until_state(State::trial, search_limit, [](const ControlOutputs& out) { return out.band == 4 && out.mod == 3; }))
        throw std::runtime_error("band 4 never went on trial for channel 3");
    loop.cycles(72 + 30);
    const double held = loop.analog().v2;
    const bool hold = loop.outputs().hold;
    const RefGap gap = loop.stop_ref(100 * nanosecond);
    const double waited = loop.until_lock(search_limit);
    if (waited < 0) problems += ", no lock within " + us(search_limit) + " of the gap";
    else problems += hold_lock(loop);
    problems += lock_problems(loop, 3);
    const Tally after = tally(loop.record(), mark);
    problems += after.faults();
    if (!hold || std::abs(held - ss.vmid) > 5e-3) problems += format(", VCTRL %.4f V not held at VMID when ref stopped", held);
    if (after.entered(State::lost) != 1) problems += format(", LOST entered %d times", after.entered(State::lost));
    if (after.entered(State::start) != 2) problems += format(", %d searches after the write where 2 were expected", after.entered(State::start));
    if (loop.outputs().band != clean.band) problems += format(", band %d where the clean search keeps %d", loop.outputs().band, clean.band);
    report("loss_in_channel_change_" + ss.corner, problems,
           format("ref stopped from %.1f ns with VCTRL %.4f V, %s", gap.from / nanosecond, held, describe(loop).c_str()));
}

// HOLD, CHANNEL CHANGE AND RUN

// Locked on channel 3 with the filter leakage raised to 16 nA, then held for 2 ms by request or by
// a stopped ref, and released (R1). The ring, and so the div clock that must see ref return, runs on.
void long_hold(const LoopFit& tt, bool by_request) {
    const std::string name = by_request ? "hold_request_2ms_leakage" : "ref_stopped_2ms_leakage";
    LoopFit fit = tt;
    fit.filter_leak = r1_leakage;
    Loop loop(fit, cold_start(3));
    if (loop.until_lock(search_limit) < 0) throw std::runtime_error("channel 3 did not lock first");
    loop.wait(settled_time);
    const int band = loop.outputs().band, code = loop.outputs().code;
    const std::size_t mark = loop.mark();

    double end;
    if (by_request) {
        loop.write_ctrl(3, true, true);
        end = loop.now() + hold_length;
    } else {
        end = loop.stop_ref(hold_length).until;
    }
    loop.until(end - microsecond);
    const std::size_t div_before = loop.record().div_edges.size();
    loop.until(end - 10 * nanosecond);
    const auto parked = loop.outputs();
    const double vctrl = loop.analog().v2;
    const std::size_t div_late = loop.record().div_edges.size() - div_before;
    const ReadResult status = loop.read(loop.now() + 1 * nanosecond, reg_status);

    std::string problems;
    if (!parked.hold || parked.pump_en || parked.gate_en || parked.gate_rst_n || parked.lock) problems += ", not parked at the end of the hold";
    if (!status_of(status.data).held) problems += ", STATUS does not show held";
    if (std::abs(vctrl - fit.vmid) > 5e-3) problems += format(", VCTRL %.4f V at the end of the hold", vctrl);
    if (div_late < 300) problems += format(", %zu div edges in the last microsecond of the hold", div_late);

    if (by_request) loop.write_ctrl(3);
    const double waited = loop.until_lock(relock_limit + (by_request ? 0 : 2 * microsecond));
    if (waited < 0) problems += ", no lock within " + us(relock_limit);
    else problems += hold_lock(loop);
    problems += lock_problems(loop, 3);
    const Tally after = tally(loop.record(), mark);
    problems += after.faults();
    if (after.entered(State::free) || after.entered(State::start)) problems += ", a new search was run";
    if (loop.outputs().band != band || loop.outputs().code != code) problems += ", band or code changed";
    if (!by_request && !loop.outputs().lor) problems += ", lor not set";
    report(name, problems,
           format("VCTRL %.4f V and %zu div edges in the last microsecond of the hold, re-lock %s, %s", vctrl, div_late,
                  waited < 0 ? "none" : us(waited).c_str(), describe(loop).c_str()));
}

// A channel write while locked gates the output, resets the gate and closes hold 8 cycles later,
// and searches the new channel (R3).
void channel_change(const LoopFit& tt, int from, int to) {
    const Reference& clean = reference(tt.corner, to);
    Loop loop(tt, cold_start(from));
    if (loop.until_lock(search_limit) < 0) throw std::runtime_error("the first channel did not lock");
    loop.wait(settled_time);
    const std::size_t mark = loop.mark();
    loop.write_ctrl(to);
    loop.cycles(4);
    const double waited = loop.until_lock(search_limit);
    std::string problems = waited < 0 ? ", no lock within " + us(search_limit) + " of the write" : hold_lock(loop);
    problems += lock_problems(loop, to);
    const Tally after = tally(loop.record(), mark);
    problems += after.faults();

    double gate_off = -1, reset = -1, hold = -1;
    for (std::size_t index = mark; index < loop.record().changes.size(); ++index) {
        const auto& change = loop.record().changes[index];
        if (gate_off < 0 && !change.outputs.gate_en) gate_off = change.time;
        if (reset < 0 && !change.outputs.gate_rst_n) reset = change.time;
        if (hold < 0 && change.outputs.hold) hold = change.time;
    }
    const double drain = (reset - gate_off) / reference_period;
    if (gate_off < 0 || std::abs(drain - 8) > 0.01) problems += format(", gate reset %.2f cycles after gate_en fell", drain);
    if (hold != reset) problems += ", hold did not close with the gate reset";
    if (after.entered(State::free) < 3) problems += ", no full search";
    if (loop.outputs().band != clean.band) problems += format(", band %d where the clean search keeps %d", loop.outputs().band, clean.band);
    report(format("channel_change_%d_to_%d", from, to), problems,
           format("gate reset %.0f cycles after gate_en fell, lock %s after the write, %s", drain, waited < 0 ? "none" : us(waited).c_str(),
                  describe(loop).c_str()));
}

void run_cleared(const LoopFit& tt) {
    Loop loop(tt, cold_start(3));
    if (loop.until_lock(search_limit) < 0) throw std::runtime_error("channel 3 did not lock first");
    loop.wait(settled_time);
    const std::size_t mark = loop.mark();
    loop.write_ctrl(3, false);
    loop.cycles(2000);
    const auto parked = loop.outputs();
    std::string problems;
    if (status_of(parked.reg_rdata).state != State::park) problems += format(", state %s after 2000 cycles", state_name(status_of(parked.reg_rdata).state));
    if (!parked.hold || parked.pump_en || parked.gate_en || parked.gate_rst_n || parked.lock) problems += ", not parked";
    loop.write_ctrl(3);
    const double waited = loop.until_lock(search_limit);
    problems += waited < 0 ? ", no lock within " + us(search_limit) + " of run" : hold_lock(loop);
    problems += lock_problems(loop, 3);
    const Tally after = tally(loop.record(), mark);
    problems += after.faults();
    if (after.entered(State::free) < 3) problems += ", no full search";
    report("run_cleared", problems, format("parked 2000 cycles, lock %s after run was set, %s", waited < 0 ? "none" : us(waited).c_str(), describe(loop).c_str()));
}

// STATUS read while ref is stopped after lock, then lor cleared by writing 1 (R4)
void flags_while_stopped(const LoopFit& tt) {
    Loop loop(tt, cold_start(3));
    if (loop.until_lock(search_limit) < 0) throw std::runtime_error("channel 3 did not lock first");
    loop.wait(settled_time);
    const RefGap gap = loop.stop_ref(microsecond);
    const ReadResult during = loop.read(gap.from + 500 * nanosecond, reg_status);
    const Status status = status_of(during.data);
    std::string problems;
    if (status.lock || !status.lor || !status.held) problems += format(", STATUS 0x%02x while ref was stopped", during.data);
    if (during.outputs.lock || !during.outputs.lor) problems += ", lock or lor pins wrong while ref was stopped";
    loop.until(gap.until);
    const double waited = loop.until_lock(relock_limit);
    problems += waited < 0 ? ", no lock within " + us(relock_limit) + " of ref's return" : hold_lock(loop);
    problems += lock_problems(loop, 3);
    if (!loop.outputs().lor) problems += ", lor cleared without a write";
    loop.write(reg_status, 0x02);
    loop.cycles(4);
    if (loop.outputs().lor) problems += ", lor still set after writing 1";
    report("flags_while_ref_stopped", problems, format("STATUS 0x%02x 500 ns into the gap, re-lock %s", during.data, waited < 0 ? "none" : us(waited).c_str()));
}

} // namespace

int main(int count, char** words) {
    try {
        std::vector<LoopFit> fits;
        std::string window_path;
        for (int index = 1; index < count; ++index) {
            const std::string word = words[index];
            if (word == "--window" && index + 1 < count) {
                window_path = words[++index];
            } else if (word == "--only" && index + 1 < count) {
                std::istringstream list(words[++index]);
                for (std::string name; std::getline(list, name, ',');) only.push_back(name);
            } else if (word.rfind("--", 0) == 0) {
                throw UsageError("unknown option " + word);
            } else {
                fits.push_back(read_fit(word));
            }
        }
        if (window_path.empty() || fits.empty()) throw UsageError("usage: strobe_logic_bench --window WINDOW.inc [--only CASE,...] FIT...");
        window = read_window(window_path);

        std::map<std::string, const LoopFit*> corners;
        for (const auto& fit : fits) {
            if (corners.count(fit.corner)) throw UsageError("two fits of corner " + fit.corner);
            corners[fit.corner] = &fit;
        }
        auto corner = [&](const std::string& name) -> const LoopFit& {
            const auto found = corners.find(name);
            if (found == corners.end()) throw std::runtime_error("no fit of corner " + name + " was given");
            return *found->second;
        };

        for (const auto& fit : fits) lock_cases(fit);

        run_case("half_count_accepted", [&] { half_count(corner("tt")); });
        run_case("free_running_refused", [&] { free_running(corner("tt")); });
        run_case("passing_run_codes_0_5", [&] { passing_run(corner("tt")); });
        run_case("pass_through_codes_0_4", [&] { pass_through_low_codes(corner("tt")); });
        for (const int index : {3, 0}) {
            const std::string suffix = "_ch" + std::to_string(index);
            run_case("pass_through_all_codes" + suffix, [&] { pass_through_all(corner("tt"), index); });
        }
        for (int index = 0; index < channel_count; ++index) {
            const std::string suffix = "_ch" + std::to_string(index);
            run_case("no_code_passes" + suffix, [&] { no_code_passes(corner("tt"), index); });
            run_case("divider_never_locks" + suffix, [&] { never_locks(corner("tt"), index); });
        }
        run_case("short_of_channel_no_lock", [&] { short_of_channel(corner("tt")); });
        run_case("aligned_edges_10000_cycles", [&] { aligned_edges(corner("tt")); });
        run_case("loss_in_first_trial", [&] { loss_in_first_trial(corner("tt")); });
        run_case("loss_in_channel_change_ss", [&] { loss_in_channel_change(corner("ss")); });
        run_case("hold_request_2ms_leakage", [&] { long_hold(corner("tt"), true); });
        run_case("ref_stopped_2ms_leakage", [&] { long_hold(corner("tt"), false); });
        run_case("channel_change_3_to_1", [&] { channel_change(corner("tt"), 3, 1); });
        run_case("run_cleared", [&] { run_cleared(corner("tt")); });
        run_case("flags_while_ref_stopped", [&] { flags_while_stopped(corner("tt")); });

        std::printf("runs = %d\n", loop_runs);
        std::printf("bench cases: %d, failed: %d\n", case_count, failure_count);
        return failure_count == 0 ? 0 : 1;
    } catch (const UsageError& error) {
        std::fprintf(stderr, "strobe_logic_bench: %s\n", error.what());
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "strobe_logic_bench: %s\n", error.what());
        return 2;
    }
}
