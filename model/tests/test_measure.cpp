// Spur law and Allan deviation tests
#include <cmath>
#include <complex>
#include <limits>

#include "check.hpp"
#include "measure.hpp"

using namespace zamfly;

namespace {

constexpr double kDelta = 312.5e-12;

// Line of the toggled waveform by a plain DFT of its samples, 64 a phase step
double sampled_line(const std::vector<int>& steps, int line) {
    std::vector<int> pattern = steps;
    if (pattern.size() % 2) pattern.insert(pattern.end(), steps.begin(), steps.end());
    std::vector<double> samples;
    double level = 1;
    for (int step : pattern) {
        for (int i = 0; i < 64 * step; ++i) samples.push_back(level);
        level = 1 - level;
    }
    std::complex<double> sum = 0;
    const double pi = std::acos(-1.0);
    for (size_t n = 0; n < samples.size(); ++n)
        sum += samples[n] * std::exp(std::complex<double>(0, -2 * pi * line * double(n) / samples.size()));
    return std::abs(sum) / samples.size();
}

}  // namespace

TEST(accumulator_patterns) {
    check::expect(half_period_steps(21) == std::vector<int>({5, 5, 5, 6}), "W = 5.25 steps 5, 5, 5, 6");
    check::expect(half_period_steps(17) == std::vector<int>({4, 4, 4, 5}), "W = 4.25 steps 4, 4, 4, 5");
    check::expect(half_period_steps(19) == std::vector<int>({4, 5, 5, 5}), "W = 4.75 steps 4, 5, 5, 5");
    check::expect(half_period_steps(18) == std::vector<int>({4, 5}), "W = 4.5 steps 4, 5");
    check::expect(half_period_steps(16) == std::vector<int>({4}), "W = 4 steps 4");
}

TEST(spur_offset_known_answer) {
    // The pattern of W = 5.25 repeats every 21 steps, which holds two output periods.
    check::near(fractional_spur(5.25).offset, 1 / (21 * kDelta), 1, "W = 5.25");
    check::near(fractional_spur(4.25).offset, 1 / (17 * kDelta), 1, "W = 4.25");
    check::near(fractional_spur(4.75).offset, 1 / (19 * kDelta), 1, "W = 4.75");
    check::near(fractional_spur(5.25).offset, 152.381e6, 0.001e6, "W = 5.25 in MHz");
}

TEST(spur_offset_not_halved_or_doubled) {
    double offset = fractional_spur(5.25).offset;
    double carrier = 1 / (2 * 5.25 * kDelta);
    check::expect(std::fabs(offset - carrier / 4) > 0.1 * carrier, "offset is not a quarter of the carrier");
    check::expect(std::fabs(offset - carrier) > 0.1 * carrier, "offset is not the carrier");
    check::near(offset, carrier / 2, 1, "offset is half the carrier");
}

TEST(spur_level_against_plain_dft) {
    for (int quarters : {17, 19, 21, 23}) {
        std::vector<int> steps = half_period_steps(quarters);
        double carrier = sampled_line(steps, 2), lower = sampled_line(steps, 1), upper = sampled_line(steps, 3);
        double expected = 20 * std::log10(std::max(lower, upper) / carrier);
        check::near(fractional_spur(quarters / 4.0).level_dbc, expected, 0.01, "level at " + std::to_string(quarters) + " quarters");
        check::expect(fractional_spur(quarters / 4.0).level_dbc < 0, "spur below the carrier");
    }
}

TEST(spur_refuses_words_without_spur_and_bad_words) {
    check::throws([] { fractional_spur(4); }, "W = 4");
    check::throws([] { fractional_spur(4.5); }, "W = 4.5");
    check::throws([] { fractional_spur(3.75); }, "W = 3.75");
    check::throws([] { fractional_spur(8.25); }, "W = 8.25");
    check::throws([] { fractional_spur(5.1); }, "W = 5.1");
    check::throws([] { fractional_spur(std::numeric_limits<double>::quiet_NaN()); }, "W = NaN");
}

TEST(strongest_in_both_orders) {
    check::expect(strongest({1, 3}, {true, true}) == 1, "larger second");
    check::expect(strongest({3, 1}, {true, true}) == 0, "larger first");
    check::expect(strongest({-20, -6}, {true, true}) == 1, "dB values, larger second");
    check::expect(strongest({-6, -20}, {true, true}) == 0, "dB values, larger first");
    check::expect(strongest({5, 1, 2}, {false, true, true}) == 2, "masked largest skipped");
    check::throws([] { strongest({1, 2}, {false, false}); }, "nothing allowed");
    check::throws([] { strongest({1, std::nan("")}, {true, true}); }, "NaN");
    check::throws([] { strongest({1, 2}, {true}); }, "mask length");
}

TEST(allan_deviation_known_answer) {
    // Alternating 1 ps error gives a cycle-to-cycle jitter of 4 ps every cycle
    const double period = 2.5e-9, error = 1e-12;
    std::vector<double> edges;
    for (int k = 0; k < 101; ++k) edges.push_back(k * period + (k % 2 ? -error : error));
    check::near(rms(cycle_to_cycle(edges)), 4 * error, 1e-18, "c2c rms");
    check::near(allan_deviation(edges, period), 4 * error / (std::sqrt(2.0) * period), 1e-12, "sigma_y");
    check::near(allan_deviation(1e-12, 2.5e-9), 2.8284271e-4, 1e-10, "sigma_y of 1 ps at 2.5 ns");
    check::expect(std::fabs(allan_deviation(1e-12, 2.5e-9) - 1e-12 / 2.5e-9) > 1e-5, "the root two is there");
}

TEST(timing_jitter_sign) {
    // A clock whose period is 1 ps long runs late, so its timing jitter grows positive.
    std::vector<double> edges;
    for (int k = 0; k < 5; ++k) edges.push_back(k * 2.501e-9);
    std::vector<double> jitter = timing_jitter(edges, 2.5e-9);
    check::near(jitter[3], 3e-12, 1e-18, "late clock");
    check::expect(jitter[4] > jitter[1], "grows");
    std::vector<double> early;
    for (int k = 0; k < 5; ++k) early.push_back(k * 2.499e-9);
    check::near(timing_jitter(early, 2.5e-9)[3], -3e-12, 1e-18, "early clock");
}

TEST(jitter_refuses_bad_input) {
    check::throws([] { cycle_to_cycle({0, 1e-9}); }, "two edges");
    check::throws([] { cycle_to_cycle({0, 2e-9, 1e-9}); }, "edges out of order");
    check::throws([] { cycle_to_cycle({0, std::nan(""), 2e-9}); }, "NaN edge");
    check::throws([] { timing_jitter({0, 1e-9, 2e-9}, 0); }, "zero period");
    check::throws([] { allan_deviation(1e-12, -1); }, "negative period");
    check::throws([] { rms({}); }, "no values");
}
