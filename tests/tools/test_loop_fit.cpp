// Known-answer tests of the model fit made from the model bench's table.
#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "loop_fit.hpp"
#include "waveform.hpp"

using namespace strobe;

namespace {

int failures = 0, checks = 0;

void check(bool condition, const std::string& what) {
    ++checks;
    if (!condition) {
        ++failures;
        std::printf("FAIL %s\n", what.c_str());
    }
}

void near(double value, double expected, double tolerance, const std::string& what) {
    check(std::abs(value - expected) <= tolerance, what + ": got " + std::to_string(value) + ", expected " + std::to_string(expected));
}

void throws(const std::function<void()>& action, const std::string& text, const std::string& what) {
    try {
        action();
        check(false, what + ": no error raised");
    } catch (const MeasureError& error) {
        check(std::string(error.what()).find(text) != std::string::npos, what + ": message '" + error.what() + "' does not name " + text);
    }
}

double free_hz(int band, int code) { return (2e9 + 0.1e9 * band) * std::pow(1.04, code); }

// VREG = 0.99 VCTRL + 5 mV, a static error of 3 ps, the lock range of code 4 from 0.9 to
// 1.2 of twice its free frequency in band 2 and from 0.8 to 1.3 in band 5, and the below run
// 40% of the way from half the input to the free frequency.
std::string good_table(const std::string& edges_order = "25") {
    std::ostringstream text;
    text.precision(12);
    text << "corner tt 1.0 1.0 0.7\n";
    for (int band = 0; band < 8; ++band)
        for (int point = 4; point >= 0; --point) {
            const double vctrl = 0.35 + 0.05 * point;
            text << "sweep " << band << " " << vctrl << " " << 0.99 * vctrl + 0.005 << " " << (3e9 + 0.4e9 * band) * (1 + 10 * (vctrl - 0.35))
                 << " " << 1.5e9 + 0.2e9 * band + 8e9 * (vctrl - 0.35) << "\n";
        }
    text << "dropout 0.62\nceiling 0.446 0.447 0.448\nheld 0.448\n";
    text << "precharge 1e-9 " << 1e-9 + 20e-9 * std::log(0.448 / 0.005) << "\n";
    text << "leakage -5e-11\nvalues 1500 1.6e-10 5.33e-12\nrail 0.447\n";
    for (int band = 0; band < 8; ++band)
        for (int code = 0; code < 8; ++code) text << "free " << band << " " << code << " " << free_hz(band, code) << "\n";
    for (char band : edges_order) {
        const int b = band - '0';
        const double low = b == 2 ? 0.9 : 0.8, high = b == 2 ? 1.2 : 1.3;
        text << "edges " << b << " 4 " << 2 * low * free_hz(b, 4) << " " << 2 * high * free_hz(b, 4) << "\n";
    }
    const double input = 0.5 * 2 * free_hz(5, 3), half = input / 2;
    text << "below 5 3 " << input << " " << half + 0.4 * (free_hz(5, 3) - half) << "\n";
    for (int code = 1; code < 16; ++code) text << "pump " << code << " " << 2e-6 * code << " " << -1.99e-6 * code << "\n";
    text << "reset 0.0098 0.0098\nblind 105e-12 110e-12\npole 5.5e8\n";
    // A straight pump of 16 uA up and 22.5 uA down, 48 aC short with edges aligned, so the charge
    // is zero 3 ps ahead. Channel 1 runs at code 7 and pumps twice as hard.
    for (int channel = 0; channel < 4; ++channel)
        for (int error : {-100, -40, -20, -10, -5, 0, 5, 10, 20, 40, 100}) {
            const double scale = channel == 1 ? 2 : 1;
            const double charge = scale * (-48e-18 + (error > 0 ? 16e-6 : 22.5e-6) * error * 1e-12);
            text << "charge " << channel << " " << (channel == 1 ? 7 : 8) << " " << error << "e-12 " << charge / 2.5e-9 << "\n";
        }
    return text.str();
}

std::string fit_of(const std::string& table, bool provisional, LoopFitFigures* figures = nullptr) {
    std::istringstream in(table);
    std::ostringstream out;
    const LoopFitFigures found = write_loop_fit(read_loop_records(in, "table"), out, provisional);
    if (figures) *figures = found;
    return out.str();
}

std::vector<double> values(const std::string& fit, const std::string& key) {
    const auto at = fit.find("\n" + key + " = ");
    if (at == std::string::npos) return {};
    std::istringstream line(fit.substr(at + key.size() + 4, fit.find('\n', at + 1) - at - key.size() - 4));
    std::vector<double> found;
    for (double value; line >> value;) found.push_back(value);
    return found;
}

double value(const std::string& fit, const std::string& key) {
    const auto found = values(fit, key);
    check(found.size() == 1, key + " has one value");
    return found.empty() ? std::nan("") : found.front();
}

void known_answers() {
    LoopFitFigures figures;
    const std::string fit = fit_of(good_table(), false, &figures);
    near(value(fit, "reg_gain_v_per_v"), 0.99, 1e-5, "regulator gain");
    near(value(fit, "reg_offset_mv"), 5, 1e-3, "regulator offset (mV)");
    const auto grid = values(fit, "ring_vreg_v");
    check(grid.size() == 5, "five ring points");
    if (grid.size() == 5) {
        near(grid.front(), 0.99 * 0.35 + 0.005, 1e-5, "lowest ring point at the regulator's VREG (V)");
        near(grid.back(), 0.99 * 0.55 + 0.005, 1e-5, "points sorted by VCTRL (V)");
    }
    near(values(fit, "ring_band7_ghz").back(), 5.8 * 3, 1e-4, "band 7 at the window top (GHz)");
    near(values(fit, "ilfd_band1_track_ghz").front(), 1.7, 1e-4, "ILFD curve at the foot (GHz)");
    near(value(fit, "ilfd_vreg_v"), 0.447, 1e-9, "ILFD table's VREG (V)");
    near(value(fit, "reg_dropout_mv"), 80, 1e-2, "dropout (mV)");
    near(value(fit, "reg_bandwidth_mhz"), 550, 0.05, "pole (MHz)");
    near(value(fit, "filter_precharge_tau_ns"), 20, 1e-3, "precharge time constant (ns)");
    near(value(fit, "filter_leak_na"), 0.05, 1e-4, "leakage drawn from VCTRL (nA)");
    near(value(fit, "filter_c1_pf"), 160, 1e-9, "C1 (pF)");
    near(value(fit, "pfd_reset_ps"), 24.5, 1e-3, "reset pulse (ps)");
    near(values(fit, "pfd_blind_ps")[0], 105, 1e-9, "ref's blind time (ps)");
    near(values(fit, "pfd_blind_ps")[1], 110, 1e-9, "div's blind time (ps)");
    near(values(fit, "pump_up_ua")[8], 16, 1e-4, "up current at code 8 (uA)");
    near(values(fit, "pump_down_ua")[8], 15.92, 1e-4, "down current at code 8 (uA)");
    near(values(fit, "pump_up_ua")[0], 0, 0, "code 0 is off");
    near(figures.static_error * 1e12, 3, 1e-6, "static error (ps)");
    near(value(fit, "pump_offset_ps"), -0.125e-18 / 16e-6 * 1e12, 1e-4, "offset of 0.05 nA over a period (ps)");
    check(values(fit, "pump_gain_code") == std::vector<double>{8, 7, 8, 8}, "codes of the charge runs");
    near(values(fit, "pump_gain_up_ua")[0], 16, 1e-3, "channel 0 up gain (uA)");
    near(values(fit, "pump_wide_down_ua")[1], 45, 1e-3, "channel 1 down slope (uA)");
    near(values(fit, "pump_gain_zero_fc")[1], -0.096, 1e-6, "channel 1 charge aligned (fC)");
    check(figures.pump.find("ch1_pump_gain_ua = ") != std::string::npos, "the channels' figures come with the fit");
    near(value(fit, "ilfd_below_pull_frac"), 0.4, 1e-4, "pull below the range");

    // edges: measured bands as given, between them on the line, beyond them the nearest
    near(values(fit, "ilfd_band2_lock_low_frac")[0], 0.9, 1e-4, "band 2 lower edge");
    near(values(fit, "ilfd_band5_lock_high_frac")[7], 1.3, 1e-4, "band 5 upper edge, every code");
    near(values(fit, "ilfd_band3_lock_low_frac")[3], 0.9 - 0.1 / 3, 1e-4, "band 3 a third of the way");
    near(values(fit, "ilfd_band0_lock_high_frac")[0], 1.2, 1e-4, "band 0 takes band 2");
    near(values(fit, "ilfd_band7_lock_low_frac")[0], 0.8, 1e-4, "band 7 takes band 5");
    const std::string reversed = fit_of(good_table("52"), false);
    check(values(reversed, "ilfd_band3_lock_low_frac") == values(fit, "ilfd_band3_lock_low_frac"), "edges given in either order");

    const std::string provisional = fit_of(good_table(), true);
    near(value(provisional, "reg_bandwidth_mhz"), 1e6, 1, "provisional pole (MHz)");
    near(value(provisional, "pump_offset_ps"), 0, 0, "provisional offset");
    near(values(provisional, "pump_gain_up_ua")[2], 16, 1e-4, "provisional law at code 8's steady current (uA)");
    check(provisional.find("Provisional") != std::string::npos, "a provisional fit says so");
}

std::string without(const std::string& table, const std::string& start) {
    const auto at = table.find("\n" + start);
    if (at == std::string::npos) return table;
    return table.substr(0, at) + table.substr(table.find('\n', at + 1));
}

void bad_tables() {
    const std::string good = good_table();
    throws([] { fit_of("", false); }, "empty", "an empty table");
    throws([&] { fit_of(good.substr(0, good.size() - 1), false); }, "cut short", "a table without its last newline");
    throws([&] { fit_of(good + "spare 1\n", false); }, "unknown record", "an unknown record");
    throws([&] { fit_of(good + "held 0.45 0.46\n", false); }, "held takes 1", "a long record");
    throws([&] { fit_of(good + "held 0.45\n", false); }, "one 'held'", "a record given twice");
    throws([&] { fit_of(without(good, "pole"), false); }, "one 'pole'", "no pole in a final fit");
    throws([&] { fit_of(without(good, "blind"), false); }, "one 'blind'", "no blind times");
    throws([&] { fit_of(without(good, "blind") + "blind 105e-12 10e-12\n", false); }, "blind time under", "a blind time under the reset pulse");
    throws([&] { fit_of(without(good, "free 3 5"), false); }, "every band and code", "a missing free-running code");
    throws([&] { fit_of(without(good, "sweep 6 0.5"), false); }, "five sweep points", "a missing sweep point");
    throws([&] { fit_of(without(good, "pump 9"), false); }, "codes 1 to 15", "a missing pump code");
    throws([&] { fit_of(good + "edges 2 4 3e9 4e9\n", false); }, "twice", "edges of one band twice");
    std::string no_channel = good;
    while (no_channel.find("\ncharge 2 ") != std::string::npos) no_channel = without(no_channel, "charge 2 ");
    throws([&] { fit_of(no_channel, false); }, "channel 2", "a channel without charge runs");
    throws([&] { fit_of(without(good, "charge 3 8 0e-12"), false); }, "aligned", "no aligned run");
    throws([&] { fit_of(good + "charge 0 8 0e-12 1e-9\n", false); }, "two charge runs", "two charges at one offset");
    throws([&] { fit_of(good + "charge 0 9 1e-12 1e-9\n", false); }, "two codes", "a channel at two codes");
    throws([&] { fit_of(good + "charge 4 8 1e-12 1e-9\n", false); }, "charge channel", "a fifth channel");
    std::string garbled = good;
    garbled.replace(garbled.find("dropout 0.62"), 12, "dropout 0.6x");
    throws([&] { fit_of(garbled, false); }, "not a number", "a garbled number");
    std::ostringstream inside;
    inside.precision(12);
    inside << without(good, "below") << "below 5 3 " << 2 * free_hz(5, 3) << " " << free_hz(5, 3) << "\n";
    throws([&] { fit_of(inside.str(), false); }, "inside the lock range", "a below run inside the range");
}

} // namespace

int main() {
    known_answers();
    bad_tables();
    std::printf("test_loop_fit: %d checks, %d failed\n", checks, failures);
    return failures == 0 ? 0 : 1;
}
