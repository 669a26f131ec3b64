#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <string>
#include <vector>

#include "checks.hpp"
#include "stimulus.hpp"
#include "table.hpp"
#include "waveform.hpp"

using namespace strobe;
using namespace checks;

int main(int count, char** words) {
    const std::string folder = count > 1 ? words[1] : ".";

    // PWL TEXT
    // The source feeds an inverter, so a clock that falls at 200 ps has its source rise there.
    Pwl clock(true);
    clock.cycle(0.2e-9, 100e-12);
    check(clock.source("Vsrc", "src", "0") == "Vsrc src 0 pwl(0 0\n+ 200p 0 210p {vdd}\n+ 250p {vdd} 260p 0)\n",
          "one clock cycle as source points, got " + clock.source("Vsrc", "src", "0"));
    Pwl enable(false);
    enable.rise(1.2344e-9);
    check(enable.source("Ven", "en_src", "0") == "Ven en_src 0 pwl(0 {vdd}\n+ 1234p {vdd} 1244p 0)\n",
          "a rise rounded to whole picoseconds, got " + enable.source("Ven", "en_src", "0"));
    throws<MeasureError>([&] { enable.rise(2e-9); }, "a rise of a signal that is high");
    throws<MeasureError>([&] { enable.fall(1.2346e-9); }, "a change before the last one ends");

    // GATE SEQUENCE AT 6.4 GHZ
    const double period = 156e-12, reference = 16 * period;
    const auto gate = gate_stimulus(period);
    std::vector<double> on, off, change, idle;
    for (const auto& event : gate.events) {
        if (event.kind == "on") on.push_back(event.time);
        if (event.kind == "off") off.push_back(event.time);
        if (event.kind == "change") change.push_back(event.time);
        if (event.kind == "idle") idle.push_back(event.time);
    }
    check(change.size() == 16, "16 channel changes, got " + std::to_string(change.size()));
    check(idle.size() == 17 && on.size() == 49 && off.size() == 48, "release, enable and gating events of 32 blocks and the end");
    check(gate.events.back().kind == "end" && std::abs(gate.events.back().time - gate.stop) < 1e-15, "the run ends with its last event");

    // Each change resets the gate one reference cycle after en falls and releases it one cycle
    // later, and the 16 changes sit at 16 phases of the ring clock.
    bool one_cycle = true;
    std::set<long> phases;
    for (std::size_t index = 0; index < change.size(); ++index) {
        const double gated = off[32 + index];
        one_cycle = one_cycle && std::abs(change[index] - gated - reference) < 1e-15 && std::abs(idle[1 + index] - change[index] - reference) < 1e-15;
        const double phase = std::fmod(change[index] - change[0], period);
        phases.insert(std::lround(phase / (period / 16)) % 16);
    }
    check(one_cycle, "reset a reference cycle after the gate closes, and release a cycle after that");
    bool enabled_again = true;
    for (std::size_t index = 0; index < change.size(); ++index)
        enabled_again = enabled_again && std::abs(on[33 + index] - idle[1 + index] - reference - period / 16) < 1e-15;
    check(enabled_again, "en rises a reference cycle and a sixteenth of a period after every release");
    check(phases.size() == 16, "16 distinct phases of the channel change, got " + std::to_string(phases.size()));
    check(gate.enable.high() && gate.reset_n.high(), "the run ends enabled and out of reset");
    throws<MeasureError>([] { gate_stimulus(5e-12); }, "a period too short for 10 ps edges");

    // GATE SEQUENCE IN PARTS
    const auto whole = gate_parts(period, 1);
    check(whole.size() == 1 && whole[0].clock.source("Vsrc", "src", "0") == gate.clock.source("Vsrc", "src", "0") &&
              whole[0].enable.source("Ven", "en_src", "0") == gate.enable.source("Ven", "en_src", "0") &&
              whole[0].reset_n.source("Vrst", "rst_src", "0") == gate.reset_n.source("Vrst", "rst_src", "0") &&
              whole[0].events.size() == gate.events.size() && whole[0].shift == 0,
          "one part is the one-run sequence");

    const auto parts = gate_parts(period, 4);
    check(parts.size() == 4, "four parts");
    const auto lines = [](const std::string& text) { return static_cast<int>(std::count(text.begin(), text.end(), '\n')); };
    const std::string one_clock = gate.clock.source("Vsrc", "src", "0"), one_reset = gate.reset_n.source("Vrst", "rst_src", "0");
    const std::string release = one_reset.substr(0, one_reset.find('\n', one_reset.find('\n') + 1) + 1);
    std::vector<GateEvent> joined;
    int enable_lines = 0, reset_lines = 0;
    double longest = 0;
    for (std::size_t index = 0; index < parts.size(); ++index) {
        const auto& part = parts[index];
        const std::string name = "part " + std::to_string(index + 1);

        // Every part runs the one-run clock from power-up to its own stop, and releases the gate
        // at the same point with en low.
        const std::string clock = part.clock.source("Vsrc", "src", "0");
        check(clock.size() < one_clock.size() && one_clock.compare(0, clock.size() - 2, clock, 0, clock.size() - 2) == 0,
              name + " runs the start-up and clock of the one-run sequence");
        check(part.reset_n.source("Vrst", "rst_src", "0").rfind(release, 0) == 0, name + " releases the reset as the one-run sequence does");
        check(part.events.size() > 2 && part.events[0].kind == "idle" && part.events[0].time == gate.events[0].time,
              name + " begins with power-up and the release with en low");
        check(part.events[1].time - part.events[0].time >= 6 * period - 1e-15, name + " waits 6 periods after the release");
        near(1e12 * std::remainder(part.shift, period), 0, 1e-4, name + " moves by whole periods (ps off)");
        longest = std::max(longest, part.stop);

        // Events of the shares, shifted back, with the common release once and the last end
        for (std::size_t event = index == 0 ? 0 : 1; event < part.events.size(); ++event) {
            if (part.events[event].kind == "end" && index + 1 < parts.size()) continue;
            joined.push_back({part.events[event].time + part.shift, part.events[event].kind});
        }
        if (index + 1 < parts.size())
            near(part.stop + part.shift, parts[index + 1].events[1].time + parts[index + 1].shift, 1e-15,
                 name + " ends where the next share begins");
        enable_lines += lines(part.enable.source("Ven", "en_src", "0")) - 1;
        reset_lines += lines(part.reset_n.source("Vrst", "rst_src", "0")) - 2;
    }
    bool same = joined.size() == gate.events.size();
    for (std::size_t index = 0; same && index < joined.size(); ++index)
        same = joined[index].kind == gate.events[index].kind && std::abs(joined[index].time - gate.events[index].time) < 1e-15;
    check(same, "the events of the four parts are the events of the one-run sequence");
    check(enable_lines == lines(gate.enable.source("Ven", "en_src", "0")) - 1 &&
              reset_lines == lines(gate.reset_n.source("Vrst", "rst_src", "0")) - 2,
          "the parts change en and rst_n as often as the one-run sequence after the release");
    check(longest < 0.34 * gate.stop, "the longest part runs under a third of the one-run time, got " + std::to_string(longest / gate.stop));
    for (std::size_t index = 0; index + 1 < parts.size(); ++index)
        check(!parts[index].enable.high() && parts[index].reset_n.high(), "a part ends with en low and out of reset");
    throws<MeasureError>([&] { gate_parts(period, 0); }, "no parts");
    throws<MeasureError>([&] { gate_parts(period, 40); }, "more parts than blocks");

    // EVENT FILES
    const std::string list = folder + "/events.txt";
    write_events(list, gate.events);
    const auto read = read_events(list);
    check(read.size() == gate.events.size() && read[5].kind == gate.events[5].kind, "events read back whole");
    auto garble = [&](const std::string& text) {
        std::ofstream out(list);
        out << text;
    };
    garble("1e-9 idle\n2e-9 on\n");
    throws<MeasureError>([&] { read_events(list); }, "an event list without its end");
    garble("1e-9 idle\n2e-9 launch\n3e-9 end\n");
    throws<MeasureError>([&] { read_events(list); }, "an unknown event kind");
    garble("2e-9 idle\n1e-9 on\n3e-9 end\n");
    throws<MeasureError>([&] { read_events(list); }, "events out of order");
    garble("1e-9 idle\n2e-9\n3e-9 end\n");
    throws<MeasureError>([&] { read_events(list); }, "an event without a kind");
    garble("1e-9 idle\n2e-9x on\n3e-9 end\n");
    throws<MeasureError>([&] { read_events(list); }, "a garbled event time");
    throws<MeasureError>([&] { read_events(folder + "/absent.txt"); }, "a missing event list");

    // CLOCK SWEEPS
    const auto up = clock_sweep(3.2, 16, 1.012, 46, 10);
    near(up.settle, 0.5e-9 + 46 / 3.2e9, 1e-15, "the steady stretch holds 46 cycles of 3.2 GHz");
    check(up.stop > up.settle + 10 / 16e9, "the sweep ends with 10 cycles at 16 GHz");
    const auto down = clock_sweep(3.2, 0.5, 1.15, 31, 7);
    near(down.settle, 0.5e-9 + 31 / 3.2e9, 1e-15, "a down sweep's steady stretch");
    // 3.2 GHz falls below 0.5 GHz after 14 steps of 15%, then 7 cycles of 2 ns follow
    double period_down = 1 / 3.2e9, sweep_time = 0;
    while (1 / period_down > 0.5e9) {
        sweep_time += period_down;
        period_down *= 1.15;
    }
    near(down.stop, down.settle + sweep_time + 7 * 2e-9, 1e-15, "a down sweep's length");
    throws<MeasureError>([] { clock_sweep(3.2, 16, 1.0, 10, 10); }, "a sweep ratio of 1");
    throws<MeasureError>([] { clock_sweep(3.2, 16, 1.01, 0, 10); }, "a sweep with no steady cycles");

    return summary();
}
