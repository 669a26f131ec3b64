#include <cmath>
#include <string>

#include "check.hpp"
#include "linear.hpp"

using namespace strobe::model;
using checks::check;
using checks::near;

namespace {

constexpr double pi = 3.14159265358979323846;

// 16 uA at 27 GHz/V and N = 16 on R 1.5k, C1 160p, C2 5.33p
LinearLoop plan_loop() {
    LinearLoop loop;
    loop.icp = 16e-6;
    loop.ring_slope = 27e9;
    loop.reg_gain = 1;
    loop.reg_pole = 150e6;
    loop.ratio = 16;
    loop.r = 1500;
    loop.c1 = 160e-12;
    loop.c2 = 5.33e-12;
    loop.delay = 1.25e-9;
    loop.output = 6.4e9;
    return loop;
}

// By hand: Z = (1 + sRC1) / (s (C1 + C2) (1 + sR C1 C2 / (C1 + C2)))
void filter() {
    const LinearLoop loop = plan_loop();
    const Complex low = filter_impedance(loop, 1e6), high = filter_impedance(loop, 100e6);
    near(low.real(), 1401.53, 0.05, "Z at 1 MHz, real (ohm)");
    near(low.imag(), -1030.78, 0.05, "Z at 1 MHz, imaginary (ohm)");
    near(high.real(), 57.029, 0.005, "Z at 100 MHz, real (ohm)");
    near(high.imag(), -286.871, 0.005, "Z at 100 MHz, imaginary (ohm)");
}

// With C2, the regulator pole and the delay removed, the loop is the classic second order:
// wn^2 = Icp Kvco / (N C1) gives 2.067 MHz, zeta = R C1 wn / 2 = 1.559, and the -3 dB frequency
// wn (1 + 2 zeta^2 + ((1 + 2 zeta^2)^2 + 1)^0.5)^0.5 is 7.103 MHz.
void second_order() {
    LinearLoop loop = plan_loop();
    loop.c2 = 0;
    loop.reg_pole = 0;
    loop.delay = 0;
    const Response response = closed_loop_response(loop);
    near(response.bandwidth / 1e6, 7.1035, 0.002, "second-order -3 dB bandwidth (MHz)");
    check(response.peaking_db > 0 && response.peaking_db < 1.0, "second-order peaking is small and positive");

    loop.icp *= 2;
    check(closed_loop_response(loop).bandwidth > 1.3 * response.bandwidth, "twice the current widens the bandwidth");
}

// The design point: 10.0 MHz and 0.8 dB with a 150 MHz regulator pole and a half-period delay
void plan_check() {
    const Response response = closed_loop_response(plan_loop());
    near(response.bandwidth / 1e6, 10.05, 0.1, "plan loop bandwidth (MHz)");
    near(response.peaking_db, 0.81, 0.03, "plan loop peaking (dB)");
}

void transfers() {
    const LinearLoop loop = plan_loop();
    near(std::abs(from_reference(loop, 1e3)), 16, 0.01, "reference to output at 1 kHz is N");
    near(std::abs(from_ring(loop, 1e3)), 0, 1e-3, "ring noise is suppressed in band");
    near(std::abs(from_ring(loop, 2e9)), 1, 1e-3, "ring noise passes far out of band");

    // Far inside a wide loop, VREG reaches the output only through Icp R: 2 pi N / (Icp |Z|)
    LinearLoop wide = loop;
    wide.icp = 0.16;
    wide.c2 = 1e-18;
    wide.reg_pole = 0;
    wide.delay = 0;
    near(std::abs(from_vreg(wide, 30e6)), 0.418777, 0.0008, "VREG to output phase in band (rad/V)");

    // A flat 1e-12 rad^2/Hz through a flat transfer: (1e-12 x 199 MHz)^0.5 / (2 pi 6.4 GHz)
    const auto flat = [](const LinearLoop&, double) { return Complex(1, 0); };
    near(integrated_jitter(loop, [](double) { return 1e-12; }, flat, 1e6, 200e6) * 1e15, 350.806, 0.4, "integrated jitter (fs)");
}

void step_response() {
    const LinearLoop loop = plan_loop();
    std::vector<double> times;
    for (int k = 0; k <= 400; ++k) times.push_back(k * 2.5e-9);
    const auto errors = step_error(loop, 10e-12, times);
    near(errors.front() * 1e12, -10, 1e-9, "the error starts at minus the step (ps)");
    check(errors[5] > errors[0] && errors[5] < 0, "the error shrinks without crossing at once");
    near(errors.back() * 1e12, 0, 0.1, "the error settles (ps)");
    const auto larger = step_error(loop, 20e-12, times);
    near(larger[20], 2 * errors[20], 1e-15, "the response is linear in the step");
}

} // namespace

int main() {
    filter();
    second_order();
    plan_check();
    transfers();
    step_response();
    return checks::summary("test_linear");
}
