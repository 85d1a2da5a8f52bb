// Event-driven loop
#include "pll.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <regex>
#include <stdexcept>

namespace zamfly {

namespace {

constexpr double kNever = std::numeric_limits<double>::infinity();
constexpr double kMaxStep = 1e-9;
constexpr double kDivide = 8;
constexpr int kBands = 8;
constexpr int kCodes = 4;
constexpr int kTaps = 31;

double positive(const Blocks& blocks, const std::string& name) {
    double value = blocks.at(name);
    if (!(value > 0)) throw std::runtime_error(name + " must be positive, not " + std::to_string(value));
    return value;
}

// (exp(lambda * t) - 1) / lambda, which is t when lambda is 0
double phi(double lambda, double t) {
    double x = lambda * t;
    if (x == 0) return t;
    return std::expm1(x) / lambda;
}

}  // namespace

Pll::Pll(const Blocks& blocks) {
    // Read the tuning curves
    const std::regex point("f_b([0-9]+)_v([0-9]+)");
    std::array<std::vector<std::pair<double, double>>, kBands> points;
    for (const auto& [name, value] : blocks.values) {
        std::smatch match;
        if (!std::regex_match(name, match, point)) continue;
        int band = std::stoi(match[1]);
        if (band < 0 || band >= kBands) throw std::runtime_error(name + " names no band from 0 to 7");
        if (value < 0) throw std::runtime_error(name + " is negative");
        points[band].emplace_back(std::stod(match[2]) * 1e-3, value * 1e6);
    }
    for (int band = 0; band < kBands; ++band) {
        auto& curve = points[band];
        if (curve.size() < 2) throw std::runtime_error("band " + std::to_string(band) + " has fewer than two tuning points");
        std::sort(curve.begin(), curve.end());
        for (const auto& [volts, hertz] : curve) {
            curve_volts_[band].push_back(volts);
            curve_hertz_[band].push_back(hertz);
        }
    }

    // Read the pump, filter, detector and ladder
    for (int code = 0; code < kCodes; ++code) {
        up_current_[code] = positive(blocks, "icp_up_c" + std::to_string(code)) * 1e-6;
        down_current_[code] = positive(blocks, "icp_dn_c" + std::to_string(code)) * 1e-6;
    }
    r1_ = positive(blocks, "r1");
    c1_ = positive(blocks, "c1");
    c2_ = positive(blocks, "c2");
    reset_pulse_ = positive(blocks, "reset_pulse");
    for (int code = 0; code < kTaps; ++code) ladder_[code] = positive(blocks, "ladder_c" + std::to_string(code));
    ladder_r_ = positive(blocks, "ladder_r");

    // Precompute the filter's modes with the preset open and closed
    auto modes = [this](double conductance) {
        Propagator p{};
        double a00 = -(1 / r1_ + conductance) / c2_, a01 = 1 / (r1_ * c2_);
        double a10 = 1 / (r1_ * c1_), a11 = -1 / (r1_ * c1_);
        double half = (a00 + a11) / 2, det = a00 * a11 - a01 * a10;
        double fast = half - std::sqrt(half * half - det);
        p.lambda[0] = det / fast;
        p.lambda[1] = fast;
        for (int i = 0; i < 2; ++i) {
            p.vectors[0][i] = p.lambda[i] - a11;
            p.vectors[1][i] = a10;
        }
        double d = p.vectors[0][0] * p.vectors[1][1] - p.vectors[0][1] * p.vectors[1][0];
        p.inverse[0][0] = p.vectors[1][1] / d;
        p.inverse[0][1] = -p.vectors[0][1] / d;
        p.inverse[1][0] = -p.vectors[1][0] / d;
        p.inverse[1][1] = p.vectors[0][0] / d;
        return p;
    };
    open_ = modes(0);
    held_ = modes(1 / ladder_r_);

    // Start at the default preset tap
    vctrl_ = vz_ = ladder_[controls_.preset_code];
}

double Pll::frequency(int band, double vctrl) const {
    if (band < 0 || band >= kBands) throw std::out_of_range("band " + std::to_string(band));
    const auto& volts = curve_volts_[band];
    const auto& hertz = curve_hertz_[band];
    double scale = 1 + drift_;
    if (vctrl <= volts.front()) return scale * hertz.front();
    if (vctrl >= volts.back()) return scale * hertz.back();
    size_t upper = std::upper_bound(volts.begin(), volts.end(), vctrl) - volts.begin();
    size_t lower = upper - 1;
    double share = (vctrl - volts[lower]) / (volts[upper] - volts[lower]);
    return scale * (hertz[lower] + share * (hertz[upper] - hertz[lower]));
}

void Pll::set_drift(double drift) {
    if (!(drift > -1 && drift < 1)) throw std::out_of_range("drift " + std::to_string(drift));
    drift_ = drift;
}

double Pll::drift() const { return drift_; }

void Pll::reset_detector() {
    up_ = down_ = false;
    reset_end_ = -1;
}

void Pll::reset_peak() { peak_ = ring_frequency(); }
double Pll::peak_frequency() const { return peak_; }
const std::vector<bool>& Pll::down_at_edges() const { return down_at_edges_; }
const std::vector<Pll::FeedbackEdge>& Pll::feedback_edges() const { return feedback_edges_; }

// Reference train

void Pll::set_reference(double first_edge, double period) {
    if (!(period > 0)) throw std::invalid_argument("the reference period must be positive");
    reference_on_ = true;
    reference_stopped_ = false;
    reference_first_ = first_edge;
    reference_period_ = period;
    reference_steps_.clear();
    reference_index_ = std::max<long long>(0, static_cast<long long>(std::ceil((time_ - first_edge) / period)) - 1);
    while (next_reference() < time_ && reference_index_ < (1LL << 60)) ++reference_index_;
}

void Pll::step_reference(double at, double shift) { reference_steps_.emplace_back(at, shift); }

void Pll::stop_reference(double from) {
    reference_stopped_ = true;
    reference_stop_ = from;
}

double Pll::next_reference() const {
    if (!reference_on_) return kNever;
    double edge = reference_first_ + reference_index_ * reference_period_;
    for (const auto& [at, shift] : reference_steps_)
        if (edge >= at) edge += shift;
    if (reference_stopped_ && edge >= reference_stop_) return kNever;
    return edge;
}

// Controls and state

void Pll::set(const Controls& controls) {
    if (controls.band < 0 || controls.band >= kBands) throw std::out_of_range("band " + std::to_string(controls.band));
    if (controls.pump_code < 0 || controls.pump_code >= kCodes)
        throw std::out_of_range("pump code " + std::to_string(controls.pump_code));
    if (controls.preset_code < 0 || controls.preset_code >= kTaps)
        throw std::out_of_range("preset code " + std::to_string(controls.preset_code));
    controls_ = controls;
}

void Pll::set_filter(double vctrl, double vz) {
    vctrl_ = vctrl;
    vz_ = vz;
}

double Pll::time() const { return time_; }
double Pll::vctrl() const { return vctrl_; }
double Pll::vz() const { return vz_; }
double Pll::ring_frequency() const { return frequency(controls_.band, vctrl_); }
const std::vector<double>& Pll::phase_errors() const { return phase_errors_; }

double Pll::current() const {
    if (!controls_.pump_enable) return 0;
    return (up_ ? up_current_[controls_.pump_code] : 0) - (down_ ? down_current_[controls_.pump_code] : 0);
}

// Filter, exactly over a step of constant pump current

void Pll::propagate(double step, double& vctrl, double& vz) const {
    const Propagator& p = controls_.preset ? held_ : open_;
    double drive = current() / c2_;
    if (controls_.preset) drive += ladder_[controls_.preset_code] / (ladder_r_ * c2_);
    double mode[2], input[2];
    for (int i = 0; i < 2; ++i) {
        mode[i] = p.inverse[i][0] * vctrl + p.inverse[i][1] * vz;
        input[i] = p.inverse[i][0] * drive;
        mode[i] = mode[i] * std::exp(p.lambda[i] * step) + input[i] * phi(p.lambda[i], step);
    }
    vctrl = p.vectors[0][0] * mode[0] + p.vectors[0][1] * mode[1];
    vz = p.vectors[1][0] * mode[0] + p.vectors[1][1] * mode[1];
}

// Ring cycles over a step, by Simpson's rule on the tuning curve
double Pll::phase_gain(double step, double start_frequency, double vctrl, double vz) const {
    double middle_v = vctrl, middle_z = vz, end_v = vctrl, end_z = vz;
    propagate(step / 2, middle_v, middle_z);
    propagate(step, end_v, end_z);
    int band = controls_.band;
    return step / 6 * (start_frequency + 4 * frequency(band, middle_v) + frequency(band, end_v));
}

// Detector

void Pll::reference_edge(double at) {
    if (reset_end_ >= 0 || up_) return;
    up_ = true;
    up_time_ = at;
    if (down_) {
        reset_end_ = at + reset_pulse_;
        phase_errors_.push_back(up_time_ - down_time_);
    }
}

void Pll::feedback_edge(double at) {
    if (reset_end_ >= 0 || down_) return;
    down_ = true;
    down_time_ = at;
    if (up_) {
        reset_end_ = at + reset_pulse_;
        phase_errors_.push_back(up_time_ - down_time_);
    }
}

// Main loop

std::vector<double> Pll::advance(double until) {
    std::vector<double> edges;
    down_at_edges_.clear();
    feedback_edges_.clear();
    peak_ = std::max(peak_, ring_frequency());
    while (time_ < until) {
        double reference = next_reference();
        double stop = std::min(until, time_ + kMaxStep);
        if (reference < stop) stop = std::max(reference, time_);
        if (reset_end_ >= 0 && reset_end_ < stop) stop = std::max(reset_end_, time_);
        double step = stop - time_;

        if (step > 0) {
            double start_frequency = frequency(controls_.band, vctrl_);
            double gain = phase_gain(step, start_frequency, vctrl_, vz_);
            bool rising = next_feedback_ <= next_fall_;
            double next_edge = rising ? next_feedback_ : next_fall_;
            if (ring_phase_ + gain >= next_edge) {
                // Find the divider edge inside the step, Newton's method kept inside a bracket
                double need = next_edge - ring_phase_;
                double low = 0, high = step;
                double tau = step * std::clamp(need / gain, 0.0, 1.0);
                for (int iteration = 0; iteration < 60; ++iteration) {
                    double found = phase_gain(tau, start_frequency, vctrl_, vz_) - need;
                    if (std::fabs(found) < 1e-12) break;
                    if (found > 0) high = tau; else low = tau;
                    if (high - low < 1e-17) {
                        tau = high;
                        break;
                    }
                    double v = vctrl_, z = vz_;
                    propagate(tau, v, z);
                    double slope = frequency(controls_.band, v);
                    double next = slope > 0 ? tau - found / slope : (low + high) / 2;
                    tau = (next > low && next < high) ? next : (low + high) / 2;
                }
                propagate(tau, vctrl_, vz_);
                time_ += tau;
                ring_phase_ = next_edge;
                peak_ = std::max(peak_, ring_frequency());

                // Record a falling edge with dn as it stands
                if (!rising) {
                    next_fall_ += kDivide;
                    feedback_edges_.push_back({false, down_});
                    continue;
                }
                next_feedback_ += kDivide;
                edges.push_back(time_);
                down_at_edges_.push_back(down_);
                feedback_edges_.push_back({true, down_});
                feedback_edge(time_);
                continue;
            }
            ring_phase_ += gain;
            propagate(step, vctrl_, vz_);
            time_ = stop;
            peak_ = std::max(peak_, ring_frequency());
        }

        // Events due now
        if (reset_end_ >= 0 && reset_end_ <= time_) {
            up_ = down_ = false;
            reset_end_ = -1;
        }
        if (reference <= time_) {
            reference_edge(time_);
            ++reference_index_;
        }
    }
    return edges;
}

// Droop comparator

double Comparator::threshold(int threshold_code) {
    if (threshold_code < 0 || threshold_code > 15) throw std::out_of_range("threshold code " + std::to_string(threshold_code));
    // Tap 0 lies two 5 mV steps under the average, so code 8 asks for a 50 mV dip.
    return 5e-3 * (threshold_code + 2);
}

bool Comparator::trip(int core, double dip, int threshold_code, int trim_code, bool trim_mode) const {
    if (core < 0 || core > 3) throw std::out_of_range("comparator core " + std::to_string(core));
    if (trim_code < 0 || trim_code > 31) throw std::out_of_range("trim code " + std::to_string(trim_code));
    double input = trim_mode ? 0.0 : dip - threshold(threshold_code);

    // A higher trim code raises the trim input on the side that holds the decision off.
    return input + offset[core] - (trim_code - 16) * trim_step > 0;
}

Comparator Comparator::read(const Blocks& blocks) {
    Comparator comparator;
    const char* names[4] = {"offset_a", "offset_b", "offset_c", "offset_d"};
    for (int core = 0; core < 4; ++core) comparator.offset[core] = blocks.at(names[core]);
    comparator.trim_step = blocks.at("trim_step");
    if (!(comparator.trim_step > 0)) throw std::runtime_error("trim_step must be positive");
    return comparator;
}

}  // namespace zamfly
