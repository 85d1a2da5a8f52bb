// Loop analysis tests
#include <cmath>
#include <complex>

#include "check.hpp"
#include "loop.hpp"

using namespace zamfly;

namespace {

const double kPi = std::acos(-1.0);

Loop nominal() {
    Loop loop;
    loop.icp = 15e-6;
    loop.kvco = 300e6;
    loop.r1 = 15e3;
    loop.c1 = 80e-12;
    loop.c2 = 2e-12;
    return loop;
}

// -3 dB point of the continuous-time loop, written out on its own
double continuous_bandwidth(const Loop& loop) {
    auto gain = [&](double f) {
        std::complex<double> s(0, 2 * kPi * f);
        std::complex<double> z = (loop.r1 + 1.0 / (s * loop.c1)) * (1.0 / (s * loop.c2)) / (loop.r1 + 1.0 / (s * loop.c1) + 1.0 / (s * loop.c2));
        std::complex<double> open = loop.icp * loop.kvco * z / (double(loop.divide) * s);
        return std::abs(open / (1.0 + open));
    };
    double low = 1e5, high = 1e8;
    while (gain(high) > 1 / std::sqrt(2.0)) high *= 2;
    for (double f = 1e5; f < high; f *= 1.001)
        if (gain(f) < 1 / std::sqrt(2.0)) {
            high = f;
            low = f / 1.001;
            break;
        }
    for (int i = 0; i < 60; ++i) {
        double middle = (low + high) / 2;
        (gain(middle) >= 1 / std::sqrt(2.0) ? low : high) = middle;
    }
    return low;
}

}  // namespace

TEST(sampled_loop_tends_to_continuous) {
    // With a 400 MHz reference and the same divider the sampling barely shows.
    Loop fast = nominal();
    fast.period = 2.5e-9;
    check::near(closed_loop_response(fast).bandwidth / continuous_bandwidth(fast), 1, 0.01, "bandwidth");
}

TEST(nominal_loop_budget) {
    Response response = closed_loop_response(nominal());
    check::expect(response.bandwidth > 1.5e6 && response.bandwidth < 2.6e6, "bandwidth near 2 MHz: " + std::to_string(response.bandwidth));
    check::expect(response.peaking_db > 0.3 && response.peaking_db < 1.2, "peaking near 0.7 dB: " + std::to_string(response.peaking_db));

    // Twice the pump current is far from the same loop
    Loop doubled = nominal();
    doubled.icp *= 2;
    check::expect(closed_loop_response(doubled).bandwidth > 1.4 * response.bandwidth, "twice the current widens the loop");

    // Half R1 lowers the damping and raises the peaking
    Loop half = nominal();
    half.r1 /= 2;
    check::expect(closed_loop_response(half).peaking_db > response.peaking_db + 0.5, "half R1 peaks more");
}

TEST(sampled_step_sign) {
    std::vector<double> errors = sampled_errors(nominal(), std::vector<double>(2000, 100e-12));
    check::near(errors[0], 100e-12, 1e-20, "first cycle sees the whole step");
    check::expect(errors[1] < errors[0] && errors[1] > 0, "the loop pulls the error down");
    check::expect(std::fabs(errors.back()) < 1e-15, "settles");
}

TEST(poles_match_step_response) {
    // The slowest pole sets the step's tail: its ratio from cycle to cycle
    Loop loop = nominal();
    double slowest = 0;
    for (auto pole : closed_loop_poles(loop)) slowest = std::fmax(slowest, std::abs(pole));
    std::vector<double> errors = sampled_errors(loop, std::vector<double>(1000, 1.0));
    check::near(errors[900] / errors[899], slowest, 1e-4, "tail ratio");
}

TEST(unstable_loop_fails) {
    Loop loop = nominal();
    loop.icp = 2e-3;
    check::throws([&] { closed_loop_response(loop); }, "a hundred times the current");
    loop = nominal();
    loop.kvco = 0;
    check::throws([&] { closed_loop_response(loop); }, "no gain");
}

TEST(reference_spur_known_answer) {
    // 5.93 mV at 50 MHz and 300 MHz/V swing the ring by 1.779 MHz, an index of 0.03558 and sidebands of -35.0 dBc
    Loop loop = nominal();
    check::near(reference_spur_dbc(loop, 5.93e-3), -35.0, 0.01, "-35 dBc");
    check::near(reference_spur_dbc(loop, 2 * 5.93e-3) - reference_spur_dbc(loop, 5.93e-3), 6.02, 0.01, "twice the ripple");
    loop.kvco = 150e6;
    check::near(reference_spur_dbc(loop, 5.93e-3), -41.02, 0.01, "half the gain");
    check::throws([&] { reference_spur_dbc(loop, 0); }, "no ripple");
    check::throws([&] { reference_spur_dbc(loop, -5.93e-3); }, "negative ripple");
    check::throws([&] { reference_spur_dbc(loop, std::nan("")); }, "NaN ripple");
    loop.kvco = 0;
    check::throws([&] { reference_spur_dbc(loop, 5.93e-3); }, "no gain");
}

TEST(reference_ripple_through_the_filter) {
    // R1 in series with C1, all of it beside C2 and the ring's input, written out at 50 MHz
    Loop loop = nominal();
    const double ring_input = 20e-15;
    std::complex<double> s(0, 2 * kPi * 50e6);
    std::complex<double> branch = loop.r1 + 1.0 / (s * loop.c1), shunt = 1.0 / (s * (loop.c2 + ring_input));
    double z = std::abs(branch * shunt / (branch + shunt));
    check::near(z, 1568.0, 2.0, "about 1.57 kohm");
    check::near(reference_ripple(loop, 1e-6, ring_input), 1e-6 * z, 1e-12, "1 uA");
    check::near(reference_ripple(loop, 2e-6, ring_input) / reference_ripple(loop, 1e-6, ring_input), 2, 1e-12, "twice the current");
    check::expect(reference_ripple(loop, 1e-6, 0) > reference_ripple(loop, 1e-6, ring_input), "the ring's input lowers the ripple");
    check::near(reference_ripple(loop, 1e-6, 2e-12) / reference_ripple(loop, 1e-6, 0), 0.5, 0.01, "doubled C2 halves it");

    // 3.78 uA gives the 5.93 mV of -35 dBc
    check::near(reference_spur_dbc(loop, reference_ripple(loop, 5.93e-3 / z, ring_input)), -35.0, 0.01, "-35 dBc");
    check::throws([&] { reference_ripple(loop, 0, ring_input); }, "no current");
    check::throws([&] { reference_ripple(loop, std::nan(""), ring_input); }, "NaN current");
    check::throws([&] { reference_ripple(loop, 1e-6, -1e-15); }, "negative input");
    check::throws([&] { reference_ripple(loop, 1e-6, std::nan("")); }, "NaN input");
}

TEST(pump_current_of_code_and_vctrl) {
    Blocks blocks = check::round_blocks();
    blocks.values["lock_i50"] = 30e-9;
    check::near(lock_figure(blocks, "lock_i50", 3, 0.9), 30e-9, 0, "worst case without a curve");
    blocks.values["lock_i50_c3_v700"] = 14e-9;
    blocks.values["lock_i50_c3_v900"] = 4e-9;
    blocks.values["lock_charge_c3_v800"] = 1e-15;
    check::near(lock_figure(blocks, "lock_i50", 3, 0.8), 9e-9, 1e-18, "between points");
    check::near(lock_figure(blocks, "lock_i50", 3, 0.5), 14e-9, 0, "held before the first point");
    check::near(lock_charge(blocks, 3, 0.9), 1e-15, 0, "charge points are their own");
    blocks.values.erase("lock_i50");
    check::throws([&] { lock_figure(blocks, "lock_i50", 2, 0.9); }, "no current for code 2");
}

TEST(lock_point_of_band) {
    Pll pll(check::round_blocks());
    LockPoint point = lock_point(pll, 4);
    check::near(point.vctrl, 0.9, 1e-9, "vctrl");
    check::near(point.kvco, 300e6, 1e3, "gain");
    check::near(lock_point(pll, 5).vctrl, 0.9 - 40.0 / 300, 1e-9, "band 5");
    Blocks low = check::round_blocks();
    for (auto& [name, value] : low.values)
        if (name.rfind("f_b", 0) == 0) value = 100;
    Pll slow(low);
    check::throws([&] { lock_point(slow, 4); }, "no band reaches 400 MHz");
}

TEST(event_driven_matches_sampled) {
    Blocks blocks = check::round_blocks();
    Pll locked = locked_pll(blocks, 4, 1, 15);
    std::vector<double> delay(60, 20e-12);
    std::vector<double> event = event_errors(locked, delay);
    std::vector<double> sampled = sampled_errors(Loop::from(blocks, 1, 300e6), delay);
    double worst = 0;
    for (size_t k = 0; k < delay.size(); ++k) worst = std::fmax(worst, std::fabs(event[k] - sampled[k]));
    check::expect(worst < 0.05 * 20e-12, "within 5% of the step: " + std::to_string(worst / 20e-12 * 100) + "%");
    check::near(event[0], 20e-12, 0.2e-12, "first cycle");
}

TEST(lock_charge_of_code_and_vctrl) {
    Blocks blocks = check::round_blocks();
    blocks.values["lock_charge"] = -3e-15;
    check::near(lock_charge(blocks, 2, 0.9), -3e-15, 0, "worst case without a curve");
    blocks.values["lock_charge_c2_v700"] = -1e-15;
    blocks.values["lock_charge_c2_v900"] = -2e-15;
    blocks.values["lock_charge_c1_v800"] = 5e-15;
    check::near(lock_charge(blocks, 2, 0.8), -1.5e-15, 1e-24, "between points");
    check::near(lock_charge(blocks, 2, 1.2), -2e-15, 0, "held past the last point");
    check::near(lock_charge(blocks, 1, 0.9), 5e-15, 0, "code 1");
    blocks.values.erase("lock_charge");
    check::throws([&] { lock_charge(blocks, 3, 0.9); }, "no charge for code 3");
}
