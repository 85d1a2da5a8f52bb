// Event-driven loop model
#pragma once

#include <array>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace zamfly {

// Block parameters of one corner, read from "name = value" lines as the benches print them:
//   f_b<band>_v<mV> = MHz      ring frequency of each band at each vctrl point (vco bench)
//   icp_up_c<code>, icp_dn_c<code> = uA   pump currents of each code (pump bench)
//   r1 = ohm, c1 = F, c2 = F   loop filter (filter netlist)
//   reset_pulse = s            PFD reset pulse (pfd bench)
//   ladder_c<code> = V         preset ladder tap of each code 0 to 30 (ladder bench)
//   ladder_r = ohm             output resistance of the ladder and preset switch
//   offset_a ... offset_d = V  comparator core offsets (comparator bench)
//   trim_step = V              comparator trim step
//   lock_charge = C            net pump charge of a reference cycle in lock (pump bench)
//   lock_i50 = A               pump current at 50 MHz in a reference cycle in lock (pump bench), for the spur
//   ring_input = F             ring's input capacitance on vctrl at 50 MHz, for the spur
// A missing, repeated or garbled line makes read() throw.
struct Blocks {
    std::map<std::string, double> values;

    static Blocks read(const std::string& path);
    double at(const std::string& name) const;  // throws when absent
    bool has(const std::string& name) const;
};

// The logic's outputs that the analog loop sees
struct Controls {
    int band = 0;               // 0 to 7
    int pump_code = 0;          // 0 to 3
    bool pump_enable = false;
    bool preset = true;         // vctrl held at the ladder tap
    int preset_code = 14;       // 0 to 30, tap vdda (24 + code) / 76, code 14 is vmid
};

class Pll {
public:
    explicit Pll(const Blocks& blocks);

    // Reference rising edges at first + k * period, until stopped
    void set_reference(double first_edge, double period);
    void step_reference(double at, double shift);   // every edge from `at` on moves by shift
    void stop_reference(double from);               // no edge from `from` on

    void set(const Controls& controls);             // takes effect from time()
    std::vector<double> advance(double until);      // runs to until; fb rising edges in (time(), until]
    const std::vector<bool>& down_at_edges() const; // dn just before each fb edge of the last advance

    // Divider output edges of the last advance in time order, each with dn as it stands there.
    // The divider's falling edge lies half a division after its rising edge.
    struct FeedbackEdge {
        bool rising;
        bool down;
    };
    const std::vector<FeedbackEdge>& feedback_edges() const;

    // Ring drift since calibration, as a warm-up gives: every tuning curve scaled by 1 + drift,
    // from time()
    void set_drift(double drift);
    double drift() const;

    // Drop up and dn as if the detector had been reset, so the next reference edge starts UP
    void reset_detector();

    // Highest ring frequency at any step of advance since the last reset_peak
    void reset_peak();
    double peak_frequency() const;

    double time() const;
    double vctrl() const;
    double ring_frequency() const;                  // Hz, at the present vctrl and band
    const std::vector<double>& phase_errors() const; // reference minus fb edge, one per PFD cycle, s

    void set_filter(double vctrl, double vz);       // capacitor voltages, as an initial condition
    double vz() const;                              // voltage on C1
    double frequency(int band, double vctrl) const; // Hz, from the band's tuning curve, with the drift

private:
    struct Propagator {
        double lambda[2];
        double vectors[2][2];
        double inverse[2][2];
    };

    double current() const;
    void propagate(double step, double& vctrl, double& vz) const;
    double phase_gain(double step, double start_frequency, double vctrl, double vz) const;
    double next_reference() const;
    void reference_edge(double at);
    void feedback_edge(double at);

    // Tuning curves, one per band
    std::array<std::vector<double>, 8> curve_volts_;
    std::array<std::vector<double>, 8> curve_hertz_;

    // Pump, filter, detector and preset
    std::array<double, 4> up_current_{};
    std::array<double, 4> down_current_{};
    double r1_ = 0, c1_ = 0, c2_ = 0;
    double reset_pulse_ = 0;
    std::array<double, 31> ladder_{};
    double ladder_r_ = 0;
    Propagator open_{}, held_{};

    // State
    Controls controls_;
    double time_ = 0;
    double vctrl_ = 0, vz_ = 0;
    double ring_phase_ = 0;        // ring cycles
    double next_feedback_ = 8;     // ring phase of the next divider edge
    double next_fall_ = 4;         // ring phase of the next falling divider edge
    bool up_ = false, down_ = false;
    double up_time_ = 0, down_time_ = 0;
    double reset_end_ = -1;        // end of the running reset pulse, or -1
    std::vector<double> phase_errors_;
    std::vector<bool> down_at_edges_;
    std::vector<FeedbackEdge> feedback_edges_;
    double drift_ = 0;
    double peak_ = 0;

    // Reference edge train
    bool reference_on_ = false;
    double reference_first_ = 0, reference_period_ = 0;
    std::vector<std::pair<double, double>> reference_steps_;
    double reference_stop_ = 0;
    bool reference_stopped_ = false;
    long long reference_index_ = 0;
};

// Droop comparator as the logic sees it, cores a to d
struct Comparator {
    std::array<double, 4> offset{};   // V, referred to the input
    double trim_step = 2e-3;          // V per trim code

    // Decision of one core: dip below the average against the threshold code, with its trim code.
    // In trim mode the core's inputs are shorted after the tap, so only offset and trim decide.
    bool trip(int core, double dip, int threshold_code, int trim_code, bool trim_mode) const;

    static Comparator read(const Blocks& blocks);   // offset_a ... offset_d and trim_step
    static double threshold(int threshold_code);    // V, dip below the average that the tap asks for
};

}  // namespace zamfly
