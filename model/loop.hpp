// Loop analysis
#pragma once

#include <complex>
#include <string>
#include <vector>

#include "pll.hpp"

namespace zamfly {

constexpr double kReferencePeriod = 20e-9;
constexpr double kRingFrequency = 400e6;
constexpr int kDivide = 8;

// The loop as the sampled third-order model sees it
struct Loop {
    double icp = 0;          // A, mean of the up and down currents
    double kvco = 0;         // Hz/V at the lock point
    double r1 = 0, c1 = 0, c2 = 0;
    double period = kReferencePeriod;
    int divide = kDivide;

    static Loop from(const Blocks& blocks, int pump_code, double kvco);
};

struct Response {
    double bandwidth = 0;    // Hz, closed-loop -3 dB
    double peaking_db = 0;
};

// Vctrl of 400 MHz in a band and the slope of the tuning curve there
struct LockPoint {
    double vctrl = 0;
    double kvco = 0;         // Hz/V
};

LockPoint lock_point(const Pll& pll, int band, double frequency = kRingFrequency);

// Sampled open and closed loop at one offset frequency, reference phase to divider phase
std::complex<double> open_loop(const Loop& loop, double frequency);
std::complex<double> closed_loop(const Loop& loop, double frequency);
std::vector<std::complex<double>> closed_loop_poles(const Loop& loop);
Response closed_loop_response(const Loop& loop);

// PFD error (reference minus divider) of each cycle for a given reference delay of each cycle
std::vector<double> sampled_errors(const Loop& loop, const std::vector<double>& reference_delay);

// Vctrl ripple amplitude at the reference frequency from the amplitude of the pump's current there,
// through the filter with the ring's input capacitance on vctrl
double reference_ripple(const Loop& loop, double current, double ring_input);

// Ring spur at the reference offset from the vctrl ripple amplitude there, dBc
double reference_spur_dbc(const Loop& loop, double ripple);

// A pump figure of a cycle in lock at the code and vctrl, from <name>_c<code>_v<mV> where the pump
// bench gives them, else its worst case <name>
double lock_figure(const Blocks& blocks, const std::string& name, int pump_code, double vctrl);

// Net pump charge of a cycle in lock, C
double lock_charge(const Blocks& blocks, int pump_code, double vctrl);

// Event-driven loop in lock at the lock point of its band, its reference aligned with the divider
Pll locked_pll(const Blocks& blocks, int band, int pump_code, int preset_code, int settle_cycles = 300);

// Difference of two event-driven runs, one with its reference moved by delay[k] at cycle k
std::vector<double> event_errors(const Pll& locked, const std::vector<double>& reference_delay);

}  // namespace zamfly
