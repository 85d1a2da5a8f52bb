// Loop analysis
#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <regex>
#include <stdexcept>
#include <string>

namespace zamfly {

namespace {

constexpr double kPi = 3.14159265358979323846;

std::complex<double> impedance(const Loop& loop, double frequency) {
    std::complex<double> s(0, 2 * kPi * frequency);
    std::complex<double> zero_branch = loop.r1 + 1.0 / (s * loop.c1);
    std::complex<double> ripple = 1.0 / (s * loop.c2);
    return zero_branch * ripple / (zero_branch + ripple);
}

void check(const Loop& loop) {
    if (!(loop.icp > 0 && loop.kvco > 0 && loop.r1 > 0 && loop.c1 > 0 && loop.c2 > 0 && loop.period > 0 && loop.divide > 0))
        throw std::invalid_argument("the loop needs positive pump current, gain, R1, C1, C2 and period");
}

double magnitude(const Loop& loop, double frequency) { return std::abs(closed_loop(loop, frequency)); }

}  // namespace

Loop Loop::from(const Blocks& blocks, int pump_code, double kvco) {
    if (pump_code < 0 || pump_code > 3) throw std::out_of_range("pump code " + std::to_string(pump_code));
    std::string code = std::to_string(pump_code);
    Loop loop;
    loop.icp = (blocks.at("icp_up_c" + code) + blocks.at("icp_dn_c" + code)) / 2 * 1e-6;
    loop.kvco = kvco;
    loop.r1 = blocks.at("r1");
    loop.c1 = blocks.at("c1");
    loop.c2 = blocks.at("c2");
    check(loop);
    return loop;
}

LockPoint lock_point(const Pll& pll, int band, double frequency) {
    // Scan the tuning curve in 1 mV steps for the first rising crossing
    const double first = 0.2, last = 1.6, step = 1e-3;
    double below = -1;
    for (double v = first; v < last; v += step) {
        if (pll.frequency(band, v) < frequency && pll.frequency(band, v + step) >= frequency) {
            below = v;
            break;
        }
    }
    if (below < 0) throw std::runtime_error("band " + std::to_string(band) + " never reaches the lock frequency");

    // Bisect the crossing
    double low = below, high = below + step;
    for (int i = 0; i < 60; ++i) {
        double middle = (low + high) / 2;
        (pll.frequency(band, middle) < frequency ? low : high) = middle;
    }
    LockPoint point;
    point.vctrl = (low + high) / 2;
    point.kvco = (pll.frequency(band, point.vctrl + 1e-3) - pll.frequency(band, point.vctrl - 1e-3)) / 2e-3;
    if (!(point.kvco > 0)) throw std::runtime_error("the tuning curve is flat at the lock point");
    return point;
}

std::complex<double> open_loop(const Loop& loop, double frequency) {
    check(loop);
    const double tau_z = loop.r1 * loop.c1;
    const double tau_p = loop.r1 * loop.c1 * loop.c2 / (loop.c1 + loop.c2);
    const double a = std::exp(-loop.period / tau_p);
    const double gain = loop.icp * loop.kvco * loop.period / loop.divide / (loop.c1 + loop.c2);
    std::complex<double> delay = std::exp(std::complex<double>(0, -2 * kPi * frequency * loop.period));
    std::complex<double> ramp = loop.period * delay / ((1.0 - delay) * (1.0 - delay));
    std::complex<double> pole = delay / (1.0 - delay) - a * delay / (1.0 - a * delay);
    return gain * (ramp + (tau_z - tau_p) * pole);
}

std::complex<double> closed_loop(const Loop& loop, double frequency) {
    std::complex<double> open = open_loop(loop, frequency);
    return open / (1.0 + open);
}

std::vector<double> sampled_errors(const Loop& loop, const std::vector<double>& reference_delay) {
    check(loop);
    const double tau_z = loop.r1 * loop.c1;
    const double tau_p = loop.r1 * loop.c1 * loop.c2 / (loop.c1 + loop.c2);
    const double gain = loop.icp * loop.kvco * loop.period / loop.divide;
    const size_t cycles = reference_delay.size();

    // Ring cycles gained by the charge of one cycle, by the time of each later divider edge
    std::vector<double> response(cycles + 1, 0.0);
    for (size_t m = 1; m <= cycles; ++m) {
        double t = m * loop.period;
        response[m] = gain / (loop.c1 + loop.c2) * (t + (tau_z - tau_p) * -std::expm1(-t / tau_p));
    }

    // A late reference leaves the divider early, so its charge is negative and delays the divider.
    std::vector<double> errors(cycles, 0.0);
    for (size_t k = 0; k < cycles; ++k) {
        double divider_delay = 0;
        for (size_t j = 0; j < k; ++j) divider_delay += errors[j] * response[k - j];
        errors[k] = reference_delay[k] - divider_delay;
    }
    return errors;
}

std::vector<std::complex<double>> closed_loop_poles(const Loop& loop) {
    check(loop);
    const double tau_z = loop.r1 * loop.c1;
    const double tau_p = loop.r1 * loop.c1 * loop.c2 / (loop.c1 + loop.c2);
    const double a = std::exp(-loop.period / tau_p);
    const double gain = loop.icp * loop.kvco * loop.period / loop.divide / (loop.c1 + loop.c2);
    const double t = loop.period, d = tau_z - tau_p;

    // 1 + L = 0 times (1 - w)^2 (1 - a w), with w = 1/z, is z^3 + c1 z^2 + c2 z + c3 = 0.
    std::complex<double> c1 = -(2 + a) + gain * (t + d * (1 - a));
    std::complex<double> c2 = (1 + 2 * a) - gain * (t * a + d * (1 - a));
    std::complex<double> c3 = -a;
    auto polynomial = [&](std::complex<double> z) { return ((z + c1) * z + c2) * z + c3; };

    // Durand-Kerner iteration from spread starting points
    std::vector<std::complex<double>> roots = {{0.4, 0.9}, {-0.7, 0.3}, {0.9, -0.2}};
    for (int iteration = 0; iteration < 500; ++iteration) {
        double moved = 0;
        for (size_t i = 0; i < roots.size(); ++i) {
            std::complex<double> denominator = 1;
            for (size_t j = 0; j < roots.size(); ++j)
                if (j != i) denominator *= roots[i] - roots[j];
            std::complex<double> change = polynomial(roots[i]) / denominator;
            roots[i] -= change;
            moved = std::max(moved, std::abs(change));
        }
        if (moved < 1e-15) break;
    }
    return roots;
}

Response closed_loop_response(const Loop& loop) {
    check(loop);
    const double nyquist = 0.5 / loop.period;

    // Check that every closed-loop pole lies inside the unit circle
    for (std::complex<double> pole : closed_loop_poles(loop))
        if (!(std::abs(pole) < 1)) throw std::runtime_error("the sampled loop is unstable, with a pole at |z| = " + std::to_string(std::abs(pole)));

    // Scan a log grid up to the Nyquist frequency
    const int points = 4000;
    const double first = 1e3;
    std::vector<double> grid(points), gain(points);
    for (int i = 0; i < points; ++i) {
        grid[i] = first * std::pow(nyquist * 0.999 / first, double(i) / (points - 1));
        gain[i] = magnitude(loop, grid[i]);
    }

    // Refine the peak by golden section around the largest point
    size_t top = std::max_element(gain.begin(), gain.end()) - gain.begin();
    double low = grid[top == 0 ? 0 : top - 1], high = grid[std::min<size_t>(top + 1, points - 1)];
    const double golden = 0.5 * (std::sqrt(5.0) - 1);
    for (int i = 0; i < 100; ++i) {
        double left = high - golden * (high - low), right = low + golden * (high - low);
        if (magnitude(loop, left) > magnitude(loop, right)) high = right; else low = left;
    }
    double peak = std::max(gain[top], magnitude(loop, (low + high) / 2));

    // Find the first -3 dB point after the peak, then bisect it
    const double half_power = 1 / std::sqrt(2.0);
    int corner = -1;
    for (int i = static_cast<int>(top); i < points; ++i)
        if (gain[i] < half_power) {
            corner = i;
            break;
        }
    if (corner <= 0) throw std::runtime_error("the closed loop stays above -3 dB up to the Nyquist frequency");
    low = grid[corner - 1];
    high = grid[corner];
    for (int i = 0; i < 100; ++i) {
        double middle = std::sqrt(low * high);
        (magnitude(loop, middle) >= half_power ? low : high) = middle;
    }

    Response response;
    response.bandwidth = std::sqrt(low * high);
    response.peaking_db = 20 * std::log10(std::max(peak, 1.0));
    return response;
}

double reference_ripple(const Loop& loop, double current, double ring_input) {
    check(loop);
    if (!(std::isfinite(current) && current > 0)) throw std::invalid_argument("the pump current at the reference frequency must be positive");
    if (!(std::isfinite(ring_input) && ring_input >= 0)) throw std::invalid_argument("the ring's input capacitance must not be negative");
    Loop loaded = loop;
    loaded.c2 += ring_input;
    return current * std::abs(impedance(loaded, 1 / loop.period));
}

double reference_spur_dbc(const Loop& loop, double ripple) {
    check(loop);
    if (!(std::isfinite(ripple) && ripple > 0)) throw std::invalid_argument("the vctrl ripple must be positive");

    // Each narrow-band FM sideband is half the modulation index.
    const double reference = 1 / loop.period;
    double index = loop.kvco * ripple / reference;
    return 20 * std::log10(index / 2);
}

double lock_figure(const Blocks& blocks, const std::string& name, int pump_code, double vctrl) {
    const std::regex point(name + "_c" + std::to_string(pump_code) + "_v([0-9]+)");
    std::vector<std::pair<double, double>> curve;
    for (const auto& [key, value] : blocks.values) {
        std::smatch match;
        if (std::regex_match(key, match, point)) curve.emplace_back(std::stod(match[1]) * 1e-3, value);
    }
    if (curve.empty()) return blocks.at(name);
    std::sort(curve.begin(), curve.end());
    if (vctrl <= curve.front().first) return curve.front().second;
    if (vctrl >= curve.back().first) return curve.back().second;
    size_t upper = 1;
    while (curve[upper].first < vctrl) ++upper;
    const auto& [v0, y0] = curve[upper - 1];
    const auto& [v1, y1] = curve[upper];
    return y0 + (y1 - y0) * (vctrl - v0) / (v1 - v0);
}

double lock_charge(const Blocks& blocks, int pump_code, double vctrl) { return lock_figure(blocks, "lock_charge", pump_code, vctrl); }

Pll locked_pll(const Blocks& blocks, int band, int pump_code, int preset_code, int settle_cycles) {
    Pll pll(blocks);
    LockPoint point = lock_point(pll, band);
    Controls controls;
    controls.band = band;
    controls.pump_code = pump_code;
    controls.pump_enable = true;
    controls.preset = false;
    controls.preset_code = preset_code;
    pll.set(controls);
    pll.set_filter(point.vctrl, point.vctrl);

    // Place the reference on the first divider edge
    Pll probe = pll;
    std::vector<double> edges = probe.advance(3 * kReferencePeriod);
    if (edges.empty()) throw std::runtime_error("the ring gives no divider edge at its lock point");
    pll.set_reference(edges.front(), kReferencePeriod);
    pll.advance(edges.front() + settle_cycles * kReferencePeriod - kReferencePeriod / 2);
    return pll;
}

std::vector<double> event_errors(const Pll& locked, const std::vector<double>& reference_delay) {
    // Run a copy with the reference delayed cycle by cycle against one without
    Pll quiet = locked, moved = locked;
    double start = locked.time() + kReferencePeriod / 2;
    double applied = 0;
    size_t first = locked.phase_errors().size();
    for (size_t k = 0; k < reference_delay.size(); ++k) {
        double edge = start + k * kReferencePeriod - kReferencePeriod / 4;
        moved.step_reference(edge, reference_delay[k] - applied);
        applied = reference_delay[k];
    }
    double until = start + (reference_delay.size() + 0.5) * kReferencePeriod;
    quiet.advance(until);
    moved.advance(until);

    const auto& a = moved.phase_errors();
    const auto& b = quiet.phase_errors();
    if (a.size() < first + reference_delay.size() || b.size() < first + reference_delay.size())
        throw std::runtime_error("the event-driven loop lost detector cycles after the reference moved");
    std::vector<double> errors;
    for (size_t k = 0; k < reference_delay.size(); ++k) errors.push_back(a[first + k] - b[first + k]);
    return errors;
}

}  // namespace zamfly
