// Measurement code of the model
#include "measure.hpp"

#include <cmath>
#include <complex>
#include <numeric>
#include <stdexcept>
#include <string>

namespace zamfly {

namespace {

constexpr double kPi = 3.14159265358979323846;

void check_edges(const std::vector<double>& edges, size_t least) {
    if (edges.size() < least)
        throw std::invalid_argument("needs at least " + std::to_string(least) + " edges, got " + std::to_string(edges.size()));
    for (size_t k = 0; k < edges.size(); ++k) {
        if (!std::isfinite(edges[k])) throw std::invalid_argument("edge " + std::to_string(k) + " is not a number");
        if (k > 0 && !(edges[k] > edges[k - 1])) throw std::invalid_argument("edge " + std::to_string(k) + " does not follow the last");
    }
}

}  // namespace

int word_quarters(double word) {
    if (!std::isfinite(word)) throw std::invalid_argument("the word is not a number");
    double quarters = word * 4;
    long rounded = std::lround(quarters);
    if (std::fabs(quarters - rounded) > 1e-9 || rounded < 16 || rounded > 32)
        throw std::invalid_argument("the word must be 4 to 8 in quarter steps, not " + std::to_string(word));
    return static_cast<int>(rounded);
}

std::vector<int> half_period_steps(int quarters) {
    if (quarters < 16 || quarters > 32) throw std::invalid_argument("word out of range");
    const int whole = quarters / 4, fraction = quarters % 4;

    // The fraction's carry adds one step, so the pattern repeats after 4 / gcd(fraction, 4) edges.
    const int repeat = fraction == 0 ? 1 : 4 / std::gcd(fraction, 4);
    std::vector<int> steps;
    int accumulator = 0;
    for (int edge = 0; edge < repeat; ++edge) {
        accumulator += fraction;
        steps.push_back(whole + accumulator / 4);
        accumulator %= 4;
    }
    return steps;
}

size_t strongest(const std::vector<double>& values, const std::vector<bool>& allowed) {
    if (values.size() != allowed.size()) throw std::invalid_argument("values and mask differ in length");
    size_t best = values.size();
    for (size_t i = 0; i < values.size(); ++i) {
        if (!allowed[i]) continue;
        if (!std::isfinite(values[i])) throw std::invalid_argument("value " + std::to_string(i) + " is not a number");
        if (best == values.size() || values[i] > values[best]) best = i;
    }
    if (best == values.size()) throw std::invalid_argument("no value to pick from");
    return best;
}

// The lines fall at multiples of one over the pattern's repeat, as in "Design of a sub-Hz Resolution
// Fully Digital RF Frequency Synthesizer", section 3.3, equation 3.7. The output toggle halves the
// carrier, so the line spacing is taken from the toggled waveform itself.
Spur fractional_spur(double word, double phase_step) {
    if (!(phase_step > 0)) throw std::invalid_argument("the phase step must be positive");
    std::vector<int> steps = half_period_steps(word_quarters(word));
    if (steps.size() < 3)
        throw std::invalid_argument("W = " + std::to_string(word) + " repeats within one output period and has no fractional spur");

    // An odd pattern returns to the same output level only after two repeats
    if (steps.size() % 2) {
        std::vector<int> twice = steps;
        twice.insert(twice.end(), steps.begin(), steps.end());
        steps = twice;
    }
    std::vector<double> edges{0};
    for (int step : steps) edges.push_back(edges.back() + step);
    const double repeat = edges.back();
    const int carrier = static_cast<int>(steps.size() / 2);

    // Fourier lines of the toggled output, high from each even edge to the next
    std::vector<double> levels(2 * carrier, 0.0);
    std::vector<bool> allowed(2 * carrier, false);
    for (int m = 1; m < 2 * carrier; ++m) {
        const double theta = 2 * kPi * m / repeat;
        std::complex<double> line = 0;
        for (size_t k = 0; k + 1 < edges.size(); k += 2)
            line += (std::exp(std::complex<double>(0, -theta * edges[k])) - std::exp(std::complex<double>(0, -theta * edges[k + 1])))
                    / std::complex<double>(0, theta);
        levels[m] = std::abs(line) / repeat;
        allowed[m] = m != carrier;
    }

    size_t pick = strongest(levels, allowed);
    Spur spur;
    spur.offset = std::abs(static_cast<int>(pick) - carrier) / (repeat * phase_step);
    spur.level_dbc = 20 * std::log10(levels[pick] / levels[carrier]);
    return spur;
}

std::vector<double> timing_jitter(const std::vector<double>& edges, double period) {
    if (!(period > 0) || !std::isfinite(period)) throw std::invalid_argument("the nominal period must be positive");
    check_edges(edges, 2);
    std::vector<double> jitter;
    for (size_t k = 0; k < edges.size(); ++k) jitter.push_back(edges[k] - edges[0] - k * period);
    return jitter;
}

std::vector<double> cycle_to_cycle(const std::vector<double>& edges) {
    check_edges(edges, 3);
    std::vector<double> jitter;
    for (size_t k = 0; k + 2 < edges.size(); ++k) jitter.push_back(edges[k + 2] - 2 * edges[k + 1] + edges[k]);
    return jitter;
}

double rms(const std::vector<double>& values) {
    if (values.empty()) throw std::invalid_argument("no values");
    double sum = 0;
    for (double value : values) {
        if (!std::isfinite(value)) throw std::invalid_argument("a value is not a number");
        sum += value * value;
    }
    return std::sqrt(sum / values.size());
}

// sigma_y(T) = j_c2c / (sqrt(2) T), "Design of a sub-Hz Resolution Fully Digital RF Frequency
// Synthesizer", section 2.3.2, equation 2.16
double allan_deviation(double cycle_to_cycle_rms, double period) {
    if (!(period > 0) || !std::isfinite(period)) throw std::invalid_argument("the period must be positive");
    if (!(cycle_to_cycle_rms >= 0) || !std::isfinite(cycle_to_cycle_rms)) throw std::invalid_argument("the jitter must be a positive number");
    return cycle_to_cycle_rms / (std::sqrt(2.0) * period);
}

double allan_deviation(const std::vector<double>& edges, double period) {
    return allan_deviation(rms(cycle_to_cycle(edges)), period);
}

}  // namespace zamfly
