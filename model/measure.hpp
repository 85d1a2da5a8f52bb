// Measurement code of the model
#pragma once

#include <cstddef>
#include <vector>

namespace zamfly {

constexpr double kPhaseStep = 312.5e-12;

// Word W in quarter steps from 4 to 8, as the register holds it
int word_quarters(double word);

// Half-periods in phase steps over one repeat of the first-order accumulator, from a clear fraction
std::vector<int> half_period_steps(int quarters);

struct Spur {
    double offset = 0;      // Hz from the carrier
    double level_dbc = 0;
};

// Strongest fractional spur of the toggled output between DC and the second harmonic.
// Throws for a word whose pattern repeats within one output period, which has none.
Spur fractional_spur(double word, double phase_step = kPhaseStep);

// Index of the largest value among the allowed ones; throws when none is allowed
size_t strongest(const std::vector<double>& values, const std::vector<bool>& allowed);

// Jitter of a list of rising edges against a nominal period
std::vector<double> timing_jitter(const std::vector<double>& edges, double period);
std::vector<double> cycle_to_cycle(const std::vector<double>& edges);
double rms(const std::vector<double>& values);

// Allan deviation at the clock period from the RMS cycle-to-cycle jitter
double allan_deviation(double cycle_to_cycle_rms, double period);
double allan_deviation(const std::vector<double>& edges, double period);

}  // namespace zamfly
