#include <fstream>
#include <sstream>
#include <string>

#include "blocks.hpp"
#include "check.hpp"
#include "fit.hpp"

using namespace strobe::model;
using checks::check;
using checks::near;
using checks::throws;

namespace {

std::string good_text;
std::string scratch;

std::string slurp(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

// Writes text to the scratch folder and reads it as a fit file
LoopFit from_text(const std::string& name, const std::string& text) {
    const std::string path = scratch + "/" + name;
    std::ofstream(path, std::ios::binary) << text;
    return read_fit(path);
}

std::string replaced(const std::string& from, const std::string& to) {
    const auto at = good_text.find(from);
    if (at == std::string::npos) throw std::logic_error("the good fit has no " + from);
    std::string text = good_text;
    text.replace(at, from.size(), to);
    return text;
}

std::string without_line(const std::string& key) {
    const auto at = good_text.find("\n" + key + " =");
    if (at == std::string::npos) throw std::logic_error("the good fit has no " + key);
    const auto end = good_text.find('\n', at + 1);
    return good_text.substr(0, at) + good_text.substr(end);
}

void good_file(const std::string& path) {
    const LoopFit fit = read_fit(path);
    check(fit.corner == "tt", "corner name");
    near(fit.ring_frequency(0, 0.35) / 1e9, 2.369, 2e-4, "band 0 at the window bottom (GHz)");
    near(fit.ring_frequency(7, 0.55) / 1e9, 10.915, 2e-4, "band 7 at the window top (GHz)");
    near(fit.c1() * 1e12, 160, 1e-9, "C1 (pF)");
    near(fit.r(), 1500, 1e-9, "R (ohm)");
    near(fit.pump_up[8] * 1e6, 15.9086, 1e-6, "up current at code 8 (uA)");
    near(fit.pfd_reset * 1e12, 24.5, 1e-9, "reset pulse (ps)");
    near(fit.pfd_blind_ref * 1e12, 105, 1e-9, "ref's blind time (ps)");
    near(fit.pfd_blind_div * 1e12, 110, 1e-9, "div's blind time (ps)");
    near(fit.reg_bandwidth / 1e6, 594, 1e-9, "regulator pole (MHz)");
    near(fit.reg_dropout * 1e3, 39, 1e-9, "dropout (mV)");

    near(fit.ilfd_frequency(5, 3, 0.5) / fit.ilfd_frequency(5, 3, 0.45), fit.ring_frequency(5, 0.5) / fit.ring_frequency(5, 0.45), 1e-9,
         "an ILFD written to follow the ring moves with it");

    const OperatingPoint point = lock_point(fit, 3);
    check(point.band == 5 && point.code == 3, "channel 3 keeps band 5, code 3");
    near(point.vreg, 0.451, 1e-3, "channel 3 lock VREG (V)");
    near(point.kvco / 1e9, 27.4, 0.05, "channel 3 Kvco (GHz/V)");
    near(lock_point(fit, 0).kvco / 1e9, 18.7, 0.05, "channel 0 Kvco (GHz/V)");
}

// Channel 0 run at code 7 with a law of its own, the others at code 8 with the steady currents
void pump_laws() {
    const std::string text = replaced("pump_gain_code = 8 8 8 8", "pump_gain_code = 7 8 8 8");
    std::string laws = text;
    auto swap = [&](const std::string& key, const std::string& first) {
        const auto at = laws.find("\n" + key + " = ") + key.size() + 4;
        laws.replace(at, laws.find(' ', at) - at, first);
    };
    swap("pump_gain_up_ua", "25");
    swap("pump_wide_up_ua", "14");
    swap("pump_gain_down_ua", "22");
    swap("pump_wide_down_ua", "13");
    swap("pump_knee_up_ps", "5");
    swap("pump_gain_zero_fc", "0.02");
    const LoopFit fit = from_text("laws.txt", laws);
    check(fit.pump_code[0] == 7 && fit.pump_code[3] == 8, "codes of the charge runs");
    const PumpLaw own = fit.pump(0, 7);
    near(own.small_signal() * 1e6, 23.5, 1e-9, "channel 0 slope about zero at its own code (uA)");
    near(own.charge(5e-12) * 1e18, 20 + 14 * 5 + 11 * 5 * (1 - std::exp(-1.0)), 1e-6, "channel 0 charge 5 ps ahead (aC)");
    const PumpLaw scaled = fit.pump(0, 14);
    near(scaled.up.gain / own.up.gain, 27.8400 / 13.9200, 1e-9, "code 14 scales the up side by the steady currents");
    near(scaled.down.wide / own.down.wide, 27.7600 / 13.8800, 1e-9, "code 14 scales the down side by the steady currents");
    near(scaled.up.knee, own.up.knee, 0, "a code keeps the knee");
    near(fit.pump(3, 8).up.gain * 1e6, 15.9086, 1e-9, "channel 3 at its own code (uA)");
    near(fit.pump(1, 0).small_signal(), 0, 0, "code 0 pumps nothing");

    throws<FitError>([] { from_text("code0.txt", replaced("pump_gain_code = 8 8 8 8", "pump_gain_code = 0 8 8 8")); }, "pump_gain_code",
                     "charge runs at code 0");
    throws<FitError>([] { from_text("code_half.txt", replaced("pump_gain_code = 8 8 8 8", "pump_gain_code = 8 7.5 8 8")); },
                     "pump_gain_code", "a code that is not whole");
    throws<FitError>([] { from_text("three.txt", replaced("pump_knee_up_ps = 10 10 10 10", "pump_knee_up_ps = 10 10 10")); },
                     "pump_knee_up_ps", "a law key short of a channel");
    throws<FitError>([] { from_text("gain.txt", replaced("pump_gain_down_ua = 15.8629", "pump_gain_down_ua = -15.8629")); },
                     "pump_gain_down_ua", "a negative gain");
    throws<FitError>([] { from_text("knee.txt", replaced("pump_knee_down_ps = 10", "pump_knee_down_ps = 0")); }, "pump_knee_down_ps",
                     "a knee of zero");
    throws<FitError>([] { from_text("no_wide.txt", without_line("pump_wide_up_ua")); }, "pump_wide_up_ua", "a missing wide slope");
}

// f = 2 + 3 (v - 0.4) + 5 (v - 0.4)^2 GHz
void ring_curve() {
    auto exact = [](double v) { return 1e9 * (2 + 3 * (v - 0.4) + 5 * (v - 0.4) * (v - 0.4)); };
    const RingCurve curve({0.3, 0.35, 0.4, 0.45, 0.5}, {exact(0.3), exact(0.35), exact(0.4), exact(0.45), exact(0.5)});
    near(curve.frequency(0.42) / 1e9, 2.062, 1e-9, "quadratic inside the points (GHz)");
    near(curve.slope(0.45) / 1e9, 3.5, 1e-9, "slope at 0.45 V (GHz/V)");
    near(curve.frequency(0.2) / 1e9, exact(0.3) / 1e9 - 2.0 * 0.1, 1e-9, "end tangent below the points (GHz)");
    near(curve.frequency(0.6) / 1e9, exact(0.5) / 1e9 + 4.0 * 0.1, 1e-9, "end tangent above the points (GHz)");
    near(curve.frequency(-1), 0, 0, "no negative frequency");
    near(curve.vreg_for(exact(0.47)), 0.47, 1e-9, "inverse (V)");
    throws<FitError>([] { RingCurve({0.3, 0.4, 0.5}, {2e9, 3e9, 2.5e9}); }, "falls", "a curve that falls is refused");
}

// Band 5's code 4 written as 3.1863 (1 + 2.5 x + 4 x^2) GHz with x = VREG - 0.45 V, much flatter than the ring
void ilfd_tracking() {
    const std::string flatter = "ilfd_band5_track_ghz = 2.51718 2.81988 3.1863 3.61645 4.11033";
    const LoopFit fit = from_text("flatter.txt", replaced("ilfd_band5_track_ghz = 1.8477 2.5093 3.1863 3.8787 4.5865", flatter));
    near(fit.ilfd_frequency(5, 3, 0.45) / 1e9, 3.1120, 1e-6, "table value at the table's VREG (GHz)");
    near(fit.ilfd_frequency(5, 3, 0.55) / fit.ilfd_frequency(5, 3, 0.45), 1.29, 1e-5, "code 3 moves as code 4 at 0.55 V");
    near(fit.ilfd_frequency(5, 3, 0.35) / fit.ilfd_frequency(5, 3, 0.45), 0.79, 1e-5, "code 3 moves as code 4 at 0.35 V");
    near(fit.ilfd_frequency(4, 3, 0.55) / fit.ilfd_frequency(4, 3, 0.45), fit.ring_frequency(4, 0.55) / fit.ring_frequency(4, 0.45), 1e-4,
         "another band keeps its own curve");
}

void broken_files() {
    throws<FitError>([] { from_text("missing.txt", without_line("filter_c2_pf")); }, "filter_c2_pf", "missing key");
    throws<FitError>([] { from_text("garbled.txt", replaced("reg_bandwidth_mhz = 594", "reg_bandwidth_mhz = 59x4")); },
                     "reg_bandwidth_mhz", "garbled number");
    throws<FitError>([] { from_text("garbled_list.txt", replaced("15.9086", "15.9O86")); }, "pump_up_ua", "garbled number in a list");
    throws<FitError>([] { from_text("truncated_line.txt", good_text.substr(0, good_text.size() / 2)); }, "truncated",
                     "file cut in the middle of a line");
    const auto boundary = good_text.rfind('\n', good_text.size() / 2) + 1;
    throws<FitError>([&] { from_text("truncated.txt", good_text.substr(0, boundary)); }, "missing key", "file cut at a line end");
    throws<FitError>([] { from_text("empty.txt", ""); }, "empty", "empty file");
    throws<FitError>([] { from_text("short.txt", replaced("0.4491 0.4499 0.4503", "0.4491 0.4499")); }, "reg_ceiling_v",
                     "too few values");
    throws<FitError>([] { from_text("order.txt", replaced("3.0298 4.1563", "4.1563 3.0298")); }, "ring_band3_ghz", "non-monotonic ring");
    throws<FitError>([] { from_text("negative.txt", replaced("1.9829", "-1.9829")); }, "pump_down_ua", "negative current");
    throws<FitError>([] { from_text("leak.txt", replaced("filter_leak_na = 0.12", "filter_leak_na = -0.12")); }, "filter_leak_na",
                     "negative leakage");
    throws<FitError>([] { from_text("unknown.txt", good_text + "filter_r3_ohm = 100\n"); }, "filter_r3_ohm", "unknown key");
    throws<FitError>([] { from_text("twice.txt", good_text + "pfd_reset_ps = 25\n"); }, "pfd_reset_ps", "key given twice");
    throws<FitError>([] { from_text("blind.txt", replaced("pfd_blind_ps = 105 110", "pfd_blind_ps = 105 20")); }, "pfd_blind_ps",
                     "a blind time under the reset pulse");
    throws<FitError>([] { from_text("blind.txt", without_line("pfd_blind_ps")); }, "pfd_blind_ps", "no blind times");
    throws<FitError>([] { from_text("edges.txt", replaced("ilfd_band2_lock_high_frac = 1.2455", "ilfd_band2_lock_high_frac = 0.4")); },
                     "ilfd_band2_lock_high_frac", "upper lock edge under the lower");
    throws<FitError>([] { from_text("no_track.txt", without_line("ilfd_band6_track_ghz")); }, "ilfd_band6_track_ghz",
                     "missing ILFD curve");
    throws<FitError>([] { from_text("track_order.txt", replaced("ilfd_band2_track_ghz = 1.3856 1.9083", "ilfd_band2_track_ghz = 1.9083 1.3856")); },
                     "ilfd_band2_track_ghz", "ILFD curve that does not rise");
    throws<FitError>([] { read_fit(scratch + "/no_such_fit.txt"); }, "cannot open", "missing file");
}

// The fits that make fits commits: each names its corner and places every channel's lock point
void committed_fits(const std::string& cases) {
    for (const std::string corner : {"tt", "ss", "ff"}) {
        const std::string path = cases + "/fit_" + corner + ".txt";
        try {
            const LoopFit fit = read_fit(path);
            check(fit.corner == corner, path + " names its corner");
            for (int index = 0; index < channel_count; ++index) {
                const OperatingPoint point = lock_point(fit, index);
                check(point.kvco > 0 && point.vctrl > 0, path + ": a lock point for channel " + std::to_string(index));
            }
        } catch (const FitError& error) {
            check(false, std::string("committed fit: ") + error.what());
        }
    }
}

} // namespace

int main(int count, char** words) {
    if (count != 3) {
        std::fprintf(stderr, "usage: test_fit CASES SCRATCH\n");
        return 2;
    }
    const std::string path = std::string(words[1]) + "/model_fit_tt.txt";
    scratch = words[2];
    good_text = slurp(path);
    if (good_text.empty()) {
        std::fprintf(stderr, "test_fit: cannot read %s\n", path.c_str());
        return 1;
    }
    good_file(path);
    ring_curve();
    ilfd_tracking();
    pump_laws();
    broken_files();
    committed_fits(words[1]);
    return checks::summary("test_fit");
}
