// Logic bench
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <functional>
#include <memory>
#include <string>
#include <utility>
#include <vector>

#include "Vzamfly_logic.h"
#include "Vzamfly_logic___024root.h"
#include "harness.hpp"
#include "pll.hpp"
#include "verilated.h"

namespace {

using zamfly::Blocks;
using zamfly::Calibration;
using zamfly::Comparator;
using zamfly::Controls;
using zamfly::Pll;

constexpr double kPeriod = 20e-9;
constexpr double kTarget = 400e6;
constexpr double kGainTarget = 4500.0;           // uA * MHz/V
constexpr double kNominalPump[4] = {10, 13, 17, 22};
constexpr int kVmidCode = 14;
constexpr int kVmidHighCode = 18;
constexpr int kTopCode = 30;
constexpr double kLadderSteps = 76;              // taps at vdda (24 + code) / 76
constexpr double kSettleBeforeCount = 10e-6;
constexpr double kFinalHold = 20e-6;
constexpr double kLockWindow = 256 * kPeriod;
constexpr double kDipDepth = 0.1;                // V, twice the 50 mV threshold
constexpr double kSteps = 8;                     // phase steps a ring period
constexpr double kWord = 4;

int failures = 0;

void say(const std::string& text) {
    std::printf("logic_bench: %s\n", text.c_str());
    std::fflush(stdout);
}

void check(bool passed, const std::string& what) {
    say(std::string(passed ? "  ok      " : "  FAILED  ") + what);
    if (!passed) ++failures;
}

std::string format(const char* pattern, double a, double b = 0, double c = 0) {
    char text[200];
    std::snprintf(text, sizeof text, pattern, a, b, c);
    return text;
}

// Narrowest tile half-period at W = 4 and the ring's frequency while watched
struct Tile {
    bool on = false;
    double narrowest = 1e99;     // s, less the duty error
    double peak = 0;             // Hz
    double lowest = 1e99;        // Hz, at the end of each period

    // The same while the pump is off, and once it runs again
    double open_peak = 0, open_lowest = 1e99;
    double closed_narrowest = 1e99;
};

// Logic, model and comparator latches

class Bench {
public:
    explicit Bench(const Blocks& blocks)
        : pll_(blocks), comparator_(Comparator::read(blocks)), context_(std::make_unique<VerilatedContext>()) {
        logic_ = std::make_unique<Vzamfly_logic>(context_.get());
        pll_.set_reference(kPeriod, kPeriod);
    }

    ~Bench() { logic_->final(); }

    Vzamfly_logic& logic() { return *logic_; }
    Pll& pll() { return pll_; }
    double now() const { return time_; }
    double released() const { return released_; }
    bool trip_seen() const { return trip_seen_; }
    bool counting() const { return logic_->rootp->zamfly_logic__DOT__control__DOT__window_run; }
    bool stretching() const { return stretching_; }
    int selector_depth() const { return selector_depth_; }
    int trim_end_trips() const { return trim_end_trips_; }

    // Tile clock watch, with the shortfall of the short half-period that the toggle's rising
    // and falling delays leave
    Tile tile;
    double duty_error = 0;

    // Called after every reference period, and every 20 ns while the reference is stopped.
    std::function<void()> monitor;

    void reset() {
        logic_->rst_n = 0;
        logic_->reg_we = 0;
        logic_->reg_addr = 0;
        logic_->reg_wdata = 0;
        logic_->eval();
        for (int count = 0; count < 4; ++count) cycle();
        logic_->rst_n = 1;
        released_ = time_;
    }

    // Run one reference period, or 20 ns once the reference has stopped
    void cycle() {
        double edge = next_reference();
        bool has_edge = edge < time_ + 1.5 * kPeriod;
        double until = has_edge ? edge : time_ + kPeriod;

        // Take word_load a period late, which is later than the selector's synchroniser
        if (load_seen_) selector_depth_ = logic_->depth;
        bool stretched_before = stretching_;
        bool pumping = logic_->pump_en;
        pll_.reset_peak();

        // Clock the fb domain with dn as it stands at each fb edge, which the logic samples
        // on the falling edge
        pll_.advance(until);
        for (const Pll::FeedbackEdge& fb_edge : pll_.feedback_edges()) {
            logic_->pfd_dn = fb_edge.down;
            logic_->fb = fb_edge.rising;
            logic_->eval();
        }
        comparator(time_, until);
        time_ = until;
        if (tile.on) {
            double peak = pll_.peak_frequency();
            int depth = stretched_before && stretching_ ? selector_depth_ : 0;
            double half = (kWord + depth) / (kSteps * peak) - duty_error;
            double end = pll_.ring_frequency();
            tile.narrowest = std::min(tile.narrowest, half);
            tile.peak = std::max(tile.peak, peak);
            tile.lowest = std::min(tile.lowest, end);
            if (pumping && logic_->pump_en) {
                tile.closed_narrowest = std::min(tile.closed_narrowest, half);
            } else if (!pumping && !logic_->pump_en) {
                tile.open_peak = std::max(tile.open_peak, peak);
                tile.open_lowest = std::min(tile.open_lowest, end);
            }
        }
        if (has_edge) {
            ++reference_index_;
            logic_->ref_clk = 1;
            logic_->eval();
            logic_->ref_clk = 0;
            logic_->eval();
        }
        load_seen_ = logic_->word_load;
        controls();
        if (monitor) monitor();
    }

    void run(double duration) {
        double end = time_ + duration;
        while (time_ < end - 1e-12) cycle();
    }

    // Run until a condition holds; false when the limit passes first
    bool run_until(const std::function<bool()>& done, double limit) {
        double end = time_ + limit;
        while (time_ < end) {
            cycle();
            if (done()) return true;
        }
        return false;
    }

    void write(int address, int data) {
        logic_->reg_addr = address;
        logic_->reg_wdata = data;
        logic_->reg_we = 1;
        cycle();
        logic_->reg_we = 0;
        logic_->reg_wdata = 0;
        logic_->reg_addr = 0;
    }

    int read(int address) {
        logic_->reg_addr = address;
        cycle();
        int value = logic_->reg_rdata;
        logic_->reg_addr = 0;
        return value;
    }

    // Add a dip below the average
    void dip(double start, double end) { dips_.emplace_back(start, end); }

    void step_reference(double at, double shift) {
        pll_.step_reference(at, shift);
        steps_.emplace_back(at, shift);
    }

    void stop_reference(double from) {
        pll_.stop_reference(from);
        stopped_ = true;
        stop_ = from;
    }

private:
    double next_reference() const {
        double edge = (reference_index_ + 1) * kPeriod;
        for (const auto& [at, shift] : steps_)
            if (edge >= at) edge += shift;
        if (stopped_ && edge >= stop_) return 1e9;
        return edge;
    }

    bool dipping(double from, double to) const {
        for (const auto& [start, end] : dips_)
            if (start < to && end > from) return true;
        return false;
    }

    // Sample the dip on each core. A trip or hold_stretch sets the stretch latch and wins over
    // release in the same period, a trip wins over clear, and trim_mode holds the latch reset.
    // A core keeps the decision of the last trim trial until its next sample, so it sets the
    // latch and trip_seen as trim_mode falls.
    void comparator(double from, double to) {
        double dip = dipping(from, to) ? kDipDepth : 0.0;
        const int codes[4] = {logic_->trim_a, logic_->trim_b, logic_->trim_c, logic_->trim_d};
        bool any = false;
        bool trips[4];
        for (int core = 0; core < 4; ++core) {
            trips[core] = comparator_.trip(core, dip, logic_->threshold, codes[core], logic_->trim_mode);
            any = any || trips[core];
        }
        bool held = trim_mode_last_ && !logic_->trim_mode && trim_trip_last_;
        if (held) ++trim_end_trips_;
        trim_mode_last_ = logic_->trim_mode;
        trim_trip_last_ = any;
        any = any || held;
        trip_seen_ = logic_->clear ? any : (trip_seen_ || any);
        if (logic_->trim_mode) stretching_ = false;
        else stretching_ = any || logic_->hold_stretch || (stretching_ && !logic_->release);
        logic_->trip_a = trips[0];
        logic_->trip_b = trips[1];
        logic_->trip_c = trips[2];
        logic_->trip_d = trips[3];
        logic_->trip_seen = trip_seen_;
        logic_->stretching = stretching_;
    }

    void controls() {
        Controls next;
        next.band = logic_->band;
        next.pump_code = logic_->pump_code;
        next.pump_enable = logic_->pump_en;
        next.preset = logic_->preset;
        next.preset_code = logic_->preset_code;
        pll_.set(next);
    }

    Pll pll_;
    Comparator comparator_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vzamfly_logic> logic_;
    double time_ = 0;
    double released_ = 0;
    long long reference_index_ = 0;
    std::vector<std::pair<double, double>> steps_;
    std::vector<std::pair<double, double>> dips_;
    bool stopped_ = false;
    double stop_ = 0;
    bool trip_seen_ = false;
    bool stretching_ = false;
    bool trim_mode_last_ = false;
    bool trim_trip_last_ = false;
    int trim_end_trips_ = 0;
    bool load_seen_ = false;
    int selector_depth_ = 1;
};

// Expected calibration

constexpr double kBandMargin = 0.01;     // a band within 1% of the best one is as good
constexpr double kGainMargin = 0.03;     // likewise a pump code within 3% of the best gain

double tap(const Blocks& blocks, int code) { return blocks.at("ladder_c" + std::to_string(code)); }

struct Expected {
    int band = -1;
    double band_error = 0;       // of the best band, relative to 400 MHz at vmid
    bool reachable = false;
};

struct InBand {
    double kvco = 0;             // MHz/V at the lock point, over one tap
    double gain_error = 0;       // of the best pump code, as a log ratio to the target
    double lock_vctrl = 0;       // V of 400 MHz
    int preset_code = -1;
};

double band_error(const Blocks& blocks, const Pll& pll, int band) {
    return std::fabs(pll.frequency(band, tap(blocks, kVmidCode)) / kTarget - 1);
}

// The band nearest 400 MHz at vmid among those inside 12.5% whose 400 MHz point lies on
// the ladder, or else among those inside 12.5%
Expected expect(const Blocks& blocks) {
    Pll pll(blocks);
    Expected result;
    int nearest = -1;
    double nearest_error = 1e99;
    result.band_error = 1e99;
    for (int band = 0; band < 8; ++band) {
        double error = band_error(blocks, pll, band);
        if (error >= 0.125) continue;
        if (error < nearest_error) {
            nearest_error = error;
            nearest = band;
        }
        bool on_ladder = pll.frequency(band, tap(blocks, 0)) <= kTarget && pll.frequency(band, tap(blocks, kTopCode)) >= kTarget;
        if (on_ladder && error < result.band_error) {
            result.band_error = error;
            result.band = band;
        }
    }
    if (result.band < 0) {
        result.band = nearest;
        result.band_error = nearest_error;
    }
    result.reachable = result.band >= 0;
    return result;
}

InBand expect_in(const Blocks& blocks, int band) {
    Pll pll(blocks);
    InBand result;

    // Find the tap nearest the vctrl of 400 MHz
    double low = 0.5, high = 1.3;
    for (int iteration = 0; iteration < 60; ++iteration) {
        double middle = (low + high) / 2;
        (pll.frequency(band, middle) < kTarget ? low : high) = middle;
    }
    result.lock_vctrl = low;
    double best = 1e99;
    for (int code = 0; code <= kTopCode; ++code) {
        double error = std::fabs(tap(blocks, code) - low);
        if (error < best) {
            best = error;
            result.preset_code = code;
        }
    }

    // Find the best gain for the Kvco at the lock point
    double step = blocks.at("vdda") / kLadderSteps;
    result.kvco = (pll.frequency(band, low + step / 2) - pll.frequency(band, low - step / 2)) / 1e6 / step;
    result.gain_error = 1e99;
    for (double microamps : kNominalPump)
        result.gain_error = std::min(result.gain_error, std::fabs(std::log(microamps * result.kvco / kGainTarget)));
    return result;
}

// Check each trim boundary and the trip near 50 mV
void check_trim(const Comparator& comparator, const std::array<int, 4>& trim, const std::string& name) {
    for (int core = 0; core < 4; ++core) {
        int code = trim[core];
        bool at_edge = (code == 0 || comparator.trip(core, 0, 8, code, true))
                       && (code == 31 || !comparator.trip(core, 0, 8, code + 1, true));
        std::string label = name + " core " + std::string(1, "abcd"[core]);
        check(at_edge, label + format(" trim code %.0f lies on its trip boundary", code));
        check(comparator.trip(core, 0.060, 8, code, false) && !comparator.trip(core, 0.040, 8, code, false),
              label + " trips between 40 and 60 mV at threshold code 8");
    }
}

// Cold start, watched at every tap change and count

struct Count {
    int code = -1;
    double volts = 0;            // tap
    double since_change = 0;     // s from the last tap change to the start of the count
    double vctrl_error = 0;      // V, vctrl minus the tap at the start
};

struct Calibrating {
    int code = -1;
    double changed = 0;
    bool counting = false;
    std::vector<Count> counts;   // one for each run of windows with the preset held
    double hold = -1;            // s from the last tap change to the opening of the preset
};

void watch_calibration(Bench& bench, const Blocks& blocks, Calibrating& calibrating) {
    calibrating.code = bench.logic().preset_code;
    calibrating.changed = bench.now();
    bench.monitor = [&bench, &blocks, &calibrating]() {
        auto& logic = bench.logic();
        if (logic.preset_code != calibrating.code) {
            calibrating.code = logic.preset_code;
            calibrating.changed = bench.now();
        }
        bool counting = bench.counting() && logic.preset;
        if (counting && !calibrating.counting) {
            double volts = tap(blocks, logic.preset_code);
            calibrating.counts.push_back(
                {logic.preset_code, volts, bench.now() - calibrating.changed, bench.pll().vctrl() - volts});
        }
        calibrating.counting = counting;
        if (!logic.preset && calibrating.hold < 0) calibrating.hold = bench.now() - calibrating.changed;
    };
}

void check_counts(const Blocks& blocks, const Calibrating& calibrating, const std::string& name) {
    double vdda = blocks.at("vdda");
    bool at_vmid = !calibrating.counts.empty() && calibrating.counts.front().code == kVmidCode
                   && std::fabs(calibrating.counts.front().volts - vdda / 2) <= 0.5e-3;
    check(at_vmid, name + format(": the band search counts at vdda/2 (%.1f mV)", vdda / 2 * 1e3));

    // Each tap change ends a run of windows, so the second point is the first change
    bool second = false;
    for (size_t index = 1; index < calibrating.counts.size(); ++index) {
        if (calibrating.counts[index].code == calibrating.counts[index - 1].code) continue;
        const Count& count = calibrating.counts[index];
        second = count.code == kVmidHighCode && std::fabs(count.volts - vdda * 42 / kLadderSteps) <= 0.5e-3;
        break;
    }
    check(second, name + format(": the second point is the tap at vdda 42/76 (%.1f mV)", vdda * 42 / kLadderSteps * 1e3));

    double shortest = 1e99, worst = 0;
    for (const Count& count : calibrating.counts) {
        shortest = std::min(shortest, count.since_change);
        worst = std::max(worst, std::fabs(count.vctrl_error));
    }
    check(shortest >= kSettleBeforeCount,
          name + format(": every count starts at least 10 us after a tap change (%.1f us)", shortest * 1e6));
    check(worst <= 1e-3, name + format(": vctrl within 1 mV of the tap at the start of every count (%.2f mV)", worst * 1e3));
    check(calibrating.hold >= kFinalHold,
          name + format(": the final tap is held 20 us before the loop closes (%.1f us)", calibrating.hold * 1e6));
}

void cold_start_case(const std::string& folder, const std::string& name) {
    say("case cold start, " + name + " blocks");
    Blocks blocks = Blocks::read(folder + "/blocks_" + name + ".txt");
    Expected expected = expect(blocks);
    Calibration result = zamfly::cold_start(blocks);
    say(format("  band %.0f, pump code %.0f, preset code %.0f", result.band, result.pump_code, result.preset_code)
        + format(", lock after %.1f us", result.lock_time * 1e6));

    check(expected.reachable, name + format(": band %.0f reaches 400 MHz within 12.5%% at vmid", expected.band));
    check(!result.cal_fail && result.locked, name + ": calibrated and locked");
    check(result.lock_time > 0 && result.lock_time < 1e-3, name + ": locked within 1 ms of reset");
    if (result.band < 0 || result.band > 7 || result.pump_code < 0 || result.pump_code > 3
        || result.preset_code < 0 || result.preset_code > kTopCode) {
        check(false, name + ": codes inside their ranges");
        return;
    }

    // Repeat the cold start on the bench and watch every count
    Bench bench(blocks);
    Calibrating calibrating;
    bench.reset();
    watch_calibration(bench, blocks, calibrating);
    bench.run_until([&bench]() { return bench.logic().selector_run || bench.logic().cal_fail; }, 2e-3);
    bench.monitor = nullptr;
    const auto& logic = bench.logic();
    check(logic.band == result.band && logic.pump_code == result.pump_code && logic.preset_code == result.preset_code,
          name + ": the bench's cold start gives the codes of cold_start");
    check_counts(blocks, calibrating, name);

    // Compare the codes with the best ones
    Pll pll(blocks);
    double error = band_error(blocks, pll, result.band);
    check(result.band == expected.band || error <= expected.band_error + kBandMargin,
          name + format(": band %.0f is %.1f%% off 400 MHz at vmid, the best is %.1f%%", result.band, error * 100,
                        expected.band_error * 100));
    InBand in_band = expect_in(blocks, result.band);
    double gain = kNominalPump[result.pump_code] * in_band.kvco / kGainTarget;
    check(std::fabs(gain - 1) <= 0.15,
          name + format(": Icp*Kvco %.0f%% of 4,500 uA*MHz/V with Kvco %.0f MHz/V at the lock point", gain * 100, in_band.kvco));
    check(std::fabs(std::log(gain)) <= in_band.gain_error + kGainMargin,
          name + format(": pump code %.0f is the best for that Kvco", result.pump_code));
    check(std::abs(result.preset_code - in_band.preset_code) <= 1,
          name + format(": preset code within one tap of %.0f", in_band.preset_code));
    double offset = tap(blocks, result.preset_code) - in_band.lock_vctrl;
    check(std::fabs(offset) <= 15e-3, name + format(": preset %+.1f mV from the lock point", offset * 1e3));
    check_trim(Comparator::read(blocks), result.trim, name);
}

// Cold start step by step, then the run-time cases on the same loop

struct Sequence {
    bool pump_before_preset = false;      // pump on while the preset holds vctrl
    bool early_run = false;               // selector released before the trim ended
    bool trim_seen = false;
    bool trim_ended = false;
    bool start_wrong = false;             // pump, preset or selector wrong in the bias wait
    double trim_end = -1;
    double clear = -1, release = -1, run = -1;
    bool stretching_at_run = false;
};

void watch_start(Bench& bench, Sequence& sequence) {
    bench.monitor = [&bench, &sequence]() {
        auto& logic = bench.logic();
        if (logic.pump_en && logic.preset) sequence.pump_before_preset = true;
        if (logic.trim_mode) sequence.trim_seen = true;
        if (sequence.trim_seen && !logic.trim_mode && !sequence.trim_ended) {
            sequence.trim_ended = true;
            sequence.trim_end = bench.now();
        }
        if (sequence.trim_ended && logic.clear && sequence.clear < 0) sequence.clear = bench.now();
        if (sequence.trim_ended && logic.release && sequence.release < 0) sequence.release = bench.now();
        if (logic.selector_run && sequence.run < 0) {
            sequence.run = bench.now();
            sequence.stretching_at_run = bench.stretching();
        }
        if (logic.selector_run && !sequence.trim_ended) sequence.early_run = true;
        if (bench.now() - bench.released() < 100 * kPeriod
            && (logic.pump_en || !logic.preset || logic.preset_code != kVmidCode || logic.selector_run))
            sequence.start_wrong = true;
    };
}

bool start_typical(Bench& bench) {
    say("case sequence, typical blocks");
    Sequence sequence;
    watch_start(bench, sequence);
    bench.reset();
    bool running = bench.run_until([&bench]() { return bench.logic().selector_run || bench.logic().cal_fail; }, 2e-3);
    bench.monitor = nullptr;
    running = running && bench.logic().selector_run;
    check(running, "the selector is released after calibration");
    check(!sequence.start_wrong, "pump off, vctrl at vmid and selector in reset through the bias wait");
    check(!sequence.pump_before_preset, "the pump never runs while the preset holds vctrl");
    check(sequence.trim_seen && !sequence.early_run, "selector_run rises only after the trim");
    check(!bench.trip_seen(), "trip_seen is clear when the selector starts");

    // A core that tripped on the last trial sets the stretch latch as the trim ends
    say(format("  %.0f core decisions held a trip at the end of the trim", bench.trim_end_trips()));
    check(bench.trim_end_trips() > 0, "the trim ends with a core holding a trip, which sets the stretch latch");
    bool together = sequence.clear >= 0 && sequence.release == sequence.clear;
    check(together, "release is pulsed together with the clear that ends the trim");
    double after_trim = (sequence.clear - sequence.trim_end) / kPeriod;
    check(sequence.clear >= 0 && after_trim >= 3,
          format("the clear comes %.0f cycles after trim_mode falls, at least 3", after_trim));
    double before_run = (sequence.run - sequence.clear) / kPeriod;
    check(sequence.run >= 0 && before_run >= 2 && before_run <= 8,
          format("selector_run rises %.0f cycles after the release, 2 to 8", before_run));
    check(sequence.run >= 0 && !sequence.stretching_at_run, "stretching is low when the selector starts");
    return running;
}

void unreachable_case(const std::string& folder, int& flagged) {
    say("case unreachable band");
    Blocks blocks = Blocks::read(folder + "/blocks_unreachable.txt");
    Calibration result = zamfly::cold_start(blocks);
    check(result.cal_fail && !result.locked, "cold start reports calibration failure");

    Bench bench(blocks);
    bench.reset();
    bool failed = bench.run_until([&bench]() { return bench.logic().cal_fail; }, 2e-3);
    bool held = true;
    bench.monitor = [&bench, &held]() {
        auto& logic = bench.logic();
        if (logic.pump_en || logic.selector_run || !logic.preset || !logic.cal_fail) held = false;
    };
    bench.run(50e-6);
    bench.monitor = nullptr;
    check(failed, "cal_fail rises");
    check(held, "pump held off, preset held and selector in reset for 50 us after cal_fail");
    check((bench.read(4) & 0x2) != 0, "status shows the failure");
    flagged = failed && held && result.cal_fail ? 1 : 0;
}

// Record each word_load with its word and depth
struct Loads {
    std::vector<std::pair<int, int>> values;
    bool changed_while_loading = false;
    int last_word = -1, last_depth = -1;
    bool high = false;
};

void watch_loads(Bench& bench, Loads& loads) {
    bench.monitor = [&bench, &loads]() {
        auto& logic = bench.logic();
        if (logic.word_load && !loads.high) loads.values.emplace_back(logic.word, logic.depth);
        if (loads.high && (logic.word != loads.last_word || logic.depth != loads.last_depth))
            loads.changed_while_loading = true;
        loads.high = logic.word_load;
        loads.last_word = logic.word;
        loads.last_depth = logic.depth;
    };
}

void refused_writes_case(Bench& bench) {
    say("case refused writes");
    Loads loads;
    watch_loads(bench, loads);
    bench.read(4);

    const std::pair<int, int> refused[] = {{0, 15}, {0, 25}, {0, 0x110}, {1, 3}, {1, 7}, {4, 1}, {5, 0}};
    for (const auto& [address, data] : refused) {
        bench.write(address, data);
        bench.run(10 * kPeriod);
        std::string label = format("write of %.0f to register %.0f", data, address);
        check((bench.read(4) & 0x8) != 0, label + " is refused and flagged");
        check((bench.read(4) & 0x8) == 0, label + ": the flag clears once status is read");
    }
    check(bench.read(0) == 16 && bench.logic().word == 16, "word keeps 16");
    check(bench.read(1) == 1 && bench.logic().depth == 1, "depth keeps 1");
    check(loads.values.empty(), "no word_load for a refused write");

    bench.write(0, 20);
    bench.run(20 * kPeriod);
    bench.write(1, 2);
    bench.run(20 * kPeriod);
    check(bench.read(0) == 20 && bench.read(1) == 2, "word 20 and depth 2 are accepted");
    check((bench.read(4) & 0x8) == 0, "accepted writes raise no flag");
    check(loads.values.size() == 2 && loads.values.back() == std::make_pair(20, 2),
          "one word_load for each accepted write, the last with word 20 and depth 2");
    check(!loads.changed_while_loading, "word and depth hold while word_load is high");
    bench.monitor = nullptr;
}

// Record release and clear pulses
struct Releases {
    std::vector<double> times;
    std::vector<double> clears;
    bool high = false, clear_high = false;
};

void watch_releases(Bench& bench, Releases& releases, const std::function<void()>& also = nullptr) {
    bench.monitor = [&bench, &releases, also]() {
        auto& logic = bench.logic();
        if (logic.release && !releases.high) releases.times.push_back(bench.now());
        if (logic.clear && !releases.clear_high) releases.clears.push_back(bench.now());
        releases.high = logic.release;
        releases.clear_high = logic.clear;
        if (also) also();
    };
}

void release_case(Bench& bench) {
    say("case release after 1 us");
    Releases releases;
    watch_releases(bench, releases);
    int trips = bench.read(5);

    // Start a stretch with one short dip
    double start = bench.now() + 3e-9;
    bench.dip(start, start + 5e-9);
    bench.run(100e-9);
    check(bench.stretching(), "a 5 ns dip starts a stretch");
    check(!bench.trip_seen(), "trip_seen is read and cleared");
    bench.run(2e-6);
    check(releases.times.size() == 1, "one release pulse");
    if (!releases.times.empty()) {
        double wait = releases.times.front() - (start + 5e-9);
        check(wait >= 1e-6 && wait <= 1.2e-6, format("release %.3f us after the dip, 1 to 1.2 us", wait * 1e6));
    }
    check(!bench.stretching(), "the stretch ends");
    check(bench.read(5) == trips + 1, "the trip count rises by one");

    // Hold the stretch with a train of dips
    releases.times.clear();
    double last = 0;
    for (int dip = 0; dip < 6; ++dip) {
        double at = bench.now() + 500e-9 * dip + 7e-9;
        bench.dip(at, at + 5e-9);
        last = at + 5e-9;
    }
    bench.run(last - bench.now() + 2e-6);
    check(releases.times.size() == 1, "one release after a train of dips 0.5 us apart");
    if (!releases.times.empty()) {
        double wait = releases.times.front() - last;
        check(wait >= 1e-6 && wait <= 1.2e-6, format("release %.3f us after the last dip", wait * 1e6));
    }
    bench.monitor = nullptr;
}

void clear_case(Bench& bench) {
    say("case trip during clear");
    Releases releases;
    int trips = bench.read(5);
    bool injected = false;
    double second = 0;

    // Add a second dip while clear is high
    watch_releases(bench, releases, [&bench, &injected, &second]() {
        if (bench.logic().clear && !injected) {
            injected = true;
            second = bench.now() + 4e-9;
            bench.dip(second, second + 5e-9);
        }
    });
    double start = bench.now() + 3e-9;
    bench.dip(start, start + 5e-9);
    bench.run_until([&injected]() { return injected; }, 200e-9);
    bench.cycle();
    check(injected, "clear rises after the first dip");
    check(bench.trip_seen(), "a trip during clear keeps trip_seen set");
    bench.run(3e-6);
    check(releases.clears.size() == 2, "the flag is read and cleared again");
    check(bench.read(5) == trips + 2, "both trips are counted");
    if (!releases.times.empty()) {
        double wait = releases.times.front() - (second + 5e-9);
        check(wait >= 1e-6 && wait <= 1.2e-6, format("release %.3f us after the trip during clear", wait * 1e6));
    } else {
        check(false, "the stretch is released");
    }
    bench.monitor = nullptr;
}

void merged_trip_case(Bench& bench) {
    say("case trip between the read and the clear");
    Releases releases;
    watch_releases(bench, releases);

    // Add a second dip after the flag is set but before it is cleared
    double start = bench.now() + 3e-9;
    double second = start + 52e-9;
    bench.dip(start, start + 5e-9);
    bench.dip(second, second + 5e-9);
    bench.run(3e-6);
    check(releases.clears.size() == 1, "both dips fall under one clear");
    check(releases.times.size() == 1, "one release");
    if (!releases.times.empty()) {
        double wait = releases.times.front() - (second + 5e-9);
        check(wait >= 1e-6 && wait <= 1.2e-6, format("release %.3f us after the second dip", wait * 1e6));
    }
    bench.monitor = nullptr;
}

void stretch_write_case(Bench& bench) {
    say("case word and depth written during a stretch");
    Loads loads;
    Releases releases;
    watch_loads(bench, loads);
    auto loads_monitor = bench.monitor;
    watch_releases(bench, releases, loads_monitor);

    // Write both registers in the middle of a 2 us dip
    double start = bench.now() + 3e-9;
    double end = start + 2e-6;
    bench.dip(start, end);
    bench.run(1e-6);
    check(bench.stretching(), "stretching during the dip");
    bench.write(0, 24);
    bench.write(1, 0);
    bench.run(400e-9);
    check(bench.logic().word == 24 && bench.logic().depth == 0, "word 24 and depth 0 reach the selector");
    check(!loads.values.empty() && loads.values.back() == std::make_pair(24, 0),
          "the last word_load carries word 24 and depth 0 together");
    check(!loads.changed_while_loading, "word and depth hold while word_load is high");
    check(releases.times.empty(), "no release during the dip");
    bench.run(end - bench.now() + 1.5e-6);
    check(releases.times.size() == 1 && !bench.stretching(), "the stretch is released after the dip");
    if (!releases.times.empty()) {
        double wait = releases.times.front() - end;
        check(wait >= 1e-6 && wait <= 1.2e-6, format("release %.3f us after the dip ends", wait * 1e6));
    }
    bench.monitor = nullptr;
}

void override_case(Bench& bench) {
    say("case band override");
    auto calibrated = [&bench]() { return bench.logic().selector_run || bench.logic().cal_fail; };

    // Force band 5
    bench.write(3, 8 + 5);
    bench.run(10 * kPeriod);
    check(!bench.logic().selector_run && bench.logic().preset && !bench.logic().pump_en,
          "a write to band_override stops the clock and holds vctrl");
    bool done = bench.run_until(calibrated, 2e-3);
    check(done && bench.logic().selector_run && bench.logic().locked && bench.logic().band == 5,
          "calibrated and locked in band 5");

    // Force band 7, which cannot reach 400 MHz
    bench.write(3, 8 + 7);
    done = bench.run_until([&bench]() { return bench.logic().cal_fail; }, 2e-3);
    check(done && !bench.logic().pump_en && !bench.logic().selector_run, "band 7 fails calibration");

    // Return to the search
    bench.write(3, 0);
    done = bench.run_until(calibrated, 2e-3);
    check(done && bench.logic().selector_run && bench.logic().band == 4 && !bench.logic().cal_fail,
          "the search returns to band 4");
}

void reference_step_case(Bench& bench) {
    say("case loss of lock on a miscount");
    check(bench.logic().locked, "locked before the step");
    bench.step_reference(bench.now() + 1e-6, 60e-9);
    bool lost = bench.run_until([&bench]() { return !bench.logic().locked; }, 15e-6);
    check(lost, "a 60 ns reference step drops lock within three windows");
    bool again = bench.run_until([&bench]() { return bench.logic().locked; }, 200e-6);
    check(again, "lock returns after the step");
}

// Watch the holdover from the last reference edge before a gap
struct Holdover {
    double last_edge = 0, back = 0;     // last edge before the gap, first edge after it
    double entered = -1;                // locked low, pump off, preset open and the stretch held
    bool broken = false;                // pump on, preset closed, locked or no hold while the reference is gone
    bool preset_closed = false;         // at any time from the loss to the end of the watch
    bool stopped = false;               // selector_run fell
    bool code_moved = false;
    double vctrl_lost = 0;              // V at the last edge
    double vctrl_error = 0;             // V from vctrl_lost when the reference returns
    double relocked = -1;
    double hold_end = -1;               // hold_stretch fell
    double released = -1;               // first release after the return
    double closed = -1;                 // pump on again
    int depth_at_close = -1;            // at the selector
    double deepened = -1;               // selector depth at least 1 after the loss
    bool unstretched = false;           // stretch latch low between the hold and the release
};

void watch_holdover(Bench& bench, Holdover& holdover) {
    int code = bench.logic().preset_code;
    bench.monitor = [&bench, &holdover, code]() {
        auto& logic = bench.logic();
        double now = bench.now();
        bool held = !logic.locked && !logic.pump_en && !logic.preset && logic.hold_stretch;
        if (now <= holdover.last_edge) holdover.vctrl_lost = bench.pll().vctrl();
        if (now > holdover.last_edge && holdover.entered < 0 && held) holdover.entered = now;
        if (holdover.entered >= 0 && now < holdover.back && !held) holdover.broken = true;
        if (now > holdover.last_edge && logic.preset) holdover.preset_closed = true;
        if (!logic.selector_run) holdover.stopped = true;
        if (logic.preset_code != code) holdover.code_moved = true;
        if (now <= holdover.back && now + kPeriod > holdover.back)
            holdover.vctrl_error = bench.pll().vctrl() - holdover.vctrl_lost;
        if (now >= holdover.back && holdover.closed < 0 && logic.pump_en) {
            holdover.closed = now;
            holdover.depth_at_close = bench.selector_depth();
        }
        if (now >= holdover.back && holdover.relocked < 0 && logic.locked) holdover.relocked = now;
        if (holdover.entered >= 0 && holdover.hold_end < 0 && !logic.hold_stretch) holdover.hold_end = now;
        if (holdover.entered >= 0 && holdover.deepened < 0 && bench.selector_depth() >= 1) holdover.deepened = now;
        if (holdover.hold_end >= 0 && holdover.released < 0 && logic.release) holdover.released = now;
        if (holdover.entered >= 0 && holdover.released < 0 && !bench.stretching()) holdover.unstretched = true;
    };
}

// Check the hold from the loss to the release
void check_hold(const Holdover& holdover, const std::string& name) {
    check(!holdover.preset_closed, name + ": the preset stays open through the loss and the return");
    check(!holdover.unstretched, name + ": the tile clock is stretched from the loss until the release");
    double deepened = holdover.deepened - holdover.last_edge;
    check(holdover.deepened >= 0 && deepened <= 0.4e-6,
          name + format(": the selector holds a depth of at least 1 %.2f us after the last edge, within 0.4 us", deepened * 1e6));
    check(holdover.closed >= 0 && holdover.depth_at_close >= 1,
          name + format(": the selector holds depth %.0f when the pump starts again, at least 1", holdover.depth_at_close));
    check(holdover.relocked >= 0 && holdover.hold_end >= holdover.relocked - 1.5 * kPeriod
              && holdover.hold_end <= holdover.relocked + 1.5 * kPeriod,
          name + ": hold_stretch falls as locked returns");
    double wait = holdover.released - holdover.relocked;
    check(holdover.released >= 0 && wait >= 1e-6 && wait <= 1.2e-6,
          name + format(": release %.3f us after locked returns, 1 to 1.2 us", wait * 1e6));
}

void reference_return_case(Bench& bench) {
    say("case reference stops for 20 us and returns");
    check(bench.logic().locked, "locked before the gap");
    Holdover holdover;
    holdover.last_edge = bench.now() + 1e-6;
    holdover.back = holdover.last_edge + kPeriod + 20e-6;
    bench.step_reference(holdover.last_edge + kPeriod / 2, 20e-6);
    watch_holdover(bench, holdover);
    bench.run(holdover.back - bench.now() + 400e-6);
    bench.monitor = nullptr;

    double entered = holdover.entered - holdover.last_edge;
    check(holdover.entered >= 0 && entered <= 0.1e-6,
          format("locked low, pump off, preset open and hold_stretch high %.2f us after the last edge, within 0.1 us",
                 entered * 1e6));
    check(!holdover.broken, "the pump stays off, the preset open, locked low and the stretch held while the reference is gone");
    check(holdover.vctrl_error >= -20e-3 && holdover.vctrl_error <= 2e-3,
          format("vctrl %+.2f mV from its value at the loss when the reference returns, -20 to +2 mV",
                 holdover.vctrl_error * 1e3));
    check(!holdover.code_moved && !holdover.stopped, "the preset code holds and the selector keeps running");
    check_hold(holdover, "20 us gap");
    double relock = holdover.relocked - holdover.back;
    check(holdover.relocked >= 0, "lock returns within 400 us");
    if (holdover.relocked >= 0)
        check(relock >= 4 * kLockWindow,
              format("locked %.1f us after the return, no sooner than four windows (%.1f us)", relock * 1e6,
                     4 * kLockWindow * 1e6));
    check(bench.logic().pump_en && !bench.logic().preset, "the loop runs closed again");
}

void reference_stop_case(Bench& bench) {
    say("case loss of lock when the reference stops");
    check(bench.logic().locked, "locked before the stop");
    double stop = bench.now() + 1e-6;
    bench.stop_reference(stop);
    auto held = [&bench]() {
        auto& logic = bench.logic();
        return !logic.locked && !logic.pump_en && !logic.preset && logic.hold_stretch && bench.stretching();
    };
    bool lost = bench.run_until(held, 10e-6);
    check(lost, "locked falls, the pump stops, the preset stays open and the stretch is held after the reference stops");
    if (lost) check(bench.now() - stop < 0.1e-6, format("within 0.1 us (%.2f us)", (bench.now() - stop) * 1e6));
    bool stayed = true;
    bench.monitor = [&held, &stayed]() {
        if (!held()) stayed = false;
    };
    bench.run(10e-6);
    bench.monitor = nullptr;
    check(stayed, "the loop stays held while the reference is stopped");
}

// A gap of the reference during calibration, scheduled when a condition first holds
void calibration_gap_case(const std::string& folder, const std::string& name, const std::string& when,
                          const std::function<bool(Bench&)>& trigger, double delay, double gap) {
    say("case reference gap of " + format("%.2f us ", gap * 1e6) + when + ", " + name + " blocks");
    Blocks blocks = Blocks::read(folder + "/blocks_" + name + ".txt");
    Calibration undisturbed = zamfly::cold_start(blocks);

    Bench bench(blocks);
    bench.reset();
    bool scheduled = false;
    bench.monitor = [&bench, &scheduled, &trigger, delay, gap]() {
        if (!scheduled && trigger(bench)) {
            scheduled = true;
            bench.step_reference(bench.now() + delay, gap);
        }
    };
    bench.run_until([&bench]() { return bench.logic().selector_run || bench.logic().cal_fail; }, 2e-3);
    bench.monitor = nullptr;
    const auto& logic = bench.logic();
    check(scheduled, "the gap falls " + when);
    check(!logic.cal_fail && logic.selector_run && logic.locked, "calibrated and locked after the gap");
    check(logic.band == undisturbed.band && logic.pump_code == undisturbed.pump_code
              && logic.preset_code == undisturbed.preset_code,
          format("codes %.0f, %.0f, %.0f", logic.band, logic.pump_code, logic.preset_code)
              + format(" as without the gap (%.0f, %.0f, %.0f)", undisturbed.band, undisturbed.pump_code,
                       undisturbed.preset_code));
}


// Loss of the reference in lock, swept over the phase at which it returns

// The toggle's rising and falling delays differ by about 19 ps at tt and 45 ps at ss, which
// shortens every other half-period by as much. The fast set takes the tt figure.
double duty_error(const std::string& name) { return name == "slow" ? 45e-12 : 19e-12; }

constexpr int kReturnPhases = 16;
constexpr double kDrift = 0.10;
constexpr double kDriftRamp = 100e-6;

struct Sweep {
    double narrowest = 1e99;     // s
    double narrowest_phase = 0;  // s, return phase of the narrowest
    double peak = 0;             // Hz
    double lowest = 1e99;        // Hz
    double open_peak = 0, open_lowest = 1e99;
    double closed_narrowest = 1e99;
};

struct Worst {
    double narrowest = 1e99;
    double peak = 0;
    double lowest = 1e99;

    void add(const Sweep& sweep) {
        narrowest = std::min(narrowest, sweep.narrowest);
        peak = std::max(peak, sweep.peak);
        lowest = std::min(lowest, sweep.lowest);
    }
};

// Cold start a set, which runs at W = 4 from reset, program a depth and let the loop settle
bool start_locked(Bench& bench, const std::string& name, int depth) {
    bench.reset();
    bool running = bench.run_until([&bench]() { return bench.logic().selector_run || bench.logic().cal_fail; }, 2e-3);
    running = running && bench.logic().selector_run;
    check(running, name + ": calibrated and running");
    if (!running) return false;
    bench.write(1, depth);
    bench.run(40e-6);
    check(bench.logic().locked && bench.logic().depth == depth && !bench.stretching(),
          name + format(": locked at depth %.0f and not stretched", depth));
    return bench.logic().locked;
}

// Take the reference away for `gap` beyond the next edge, returning `phase` later than its own
// grid, and watch from the loss until the release. The dn that fb left high through the gap
// pairs with the first reference edge back, so the loop recloses on dn pulses. A fresh detector
// drops it before that edge, so the loop recloses on UP pulses, which is the fast side.
Holdover outage(Bench& bench, double gap, double phase, bool fresh, Sweep& sweep,
                const std::function<void(double)>& during = nullptr) {
    Holdover holdover;
    holdover.last_edge = bench.now() + 1e-6;
    holdover.back = holdover.last_edge + kPeriod + gap + phase;
    bench.step_reference(holdover.last_edge + kPeriod / 2, gap + phase);
    bench.tile = Tile();
    watch_holdover(bench, holdover);
    auto holdover_monitor = bench.monitor;
    bool dropped = false;
    bench.monitor = [&bench, &holdover, &dropped, holdover_monitor, fresh, during]() {
        holdover_monitor();
        if (during) during(bench.now() - holdover.last_edge);
        bench.tile.on = holdover.entered >= 0 && holdover.released < 0;
        if (fresh && !dropped && bench.now() < holdover.back && bench.now() + 1.5 * kPeriod > holdover.back) {
            bench.pll().reset_detector();
            dropped = true;
        }
    };
    bench.run_until([&holdover]() { return holdover.released >= 0; }, holdover.back - bench.now() + 200e-6);
    bench.monitor = nullptr;
    bench.tile.on = false;

    if (bench.tile.narrowest < sweep.narrowest) {
        sweep.narrowest = bench.tile.narrowest;
        sweep.narrowest_phase = phase;
    }
    sweep.peak = std::max(sweep.peak, bench.tile.peak);
    sweep.lowest = std::min(sweep.lowest, bench.tile.lowest);
    sweep.open_peak = std::max(sweep.open_peak, bench.tile.open_peak);
    sweep.open_lowest = std::min(sweep.open_lowest, bench.tile.open_lowest);
    sweep.closed_narrowest = std::min(sweep.closed_narrowest, bench.tile.closed_narrowest);

    // Let the programmed depth load again before the next loss
    bench.run(10e-6);
    return holdover;
}

// Check one set's sweep and report it
void report_sweep(const Sweep& sweep, int failed_holds, const std::string& label) {
    check(failed_holds == 0, label + format(": every return held the stretch until the release (%.0f did not)", failed_holds));
    say(label + format(": pump off, the ring runs %+.2f to %+.2f%% from 400 MHz", (sweep.open_lowest / kTarget - 1) * 100,
                       (sweep.open_peak / kTarget - 1) * 100));
    say(label + format(": through the return, peak %.1f MHz, lowest %.1f MHz", sweep.peak / 1e6, sweep.lowest / 1e6));
    say(label + format(": narrowest half-period at W = 4 %.3f ns, with the reference %.2f ns late", sweep.narrowest * 1e9,
                       sweep.narrowest_phase * 1e9)
        + format(", %.3f ns once the pump runs again", sweep.closed_narrowest * 1e9));
}

int held_through(const Holdover& holdover, double relock_limit) {
    bool good = !holdover.preset_closed && !holdover.unstretched && holdover.closed >= 0
                && holdover.deepened >= 0 && holdover.deepened - holdover.last_edge <= 0.4e-6
                && holdover.depth_at_close >= 1 && holdover.relocked >= 0
                && holdover.relocked - holdover.back <= relock_limit && holdover.released >= 0
                && holdover.released - holdover.relocked >= 1e-6;
    return good ? 0 : 1;
}

// Drift the ring 10% fast since calibration, as a warm-up does, then lose the reference for 20 us
Sweep drift_case(const std::string& folder, const std::string& name) {
    say("case ring drifted 10% fast since calibration, reference lost for 20 us, " + name + " blocks");
    Blocks blocks = Blocks::read(folder + "/blocks_" + name + ".txt");
    Bench bench(blocks);
    bench.duty_error = duty_error(name);
    Sweep sweep;
    if (!start_locked(bench, name, 1)) return sweep;

    // Ramp the drift and let the loop follow
    double vctrl_before = bench.pll().vctrl();
    double start = bench.now();
    bool followed = true;
    bench.monitor = [&bench, &followed, start]() {
        bench.pll().set_drift(kDrift * std::min(1.0, (bench.now() - start) / kDriftRamp));
        if (!bench.logic().locked) followed = false;
    };
    bench.run(kDriftRamp + 20e-6);
    bench.monitor = nullptr;
    double moved = bench.pll().vctrl() - vctrl_before;
    check(followed && bench.logic().locked, name + format(": the loop follows the drift in lock, vctrl moves %+.0f mV", moved * 1e3));

    int failed = 0;
    for (int index = 0; index < kReturnPhases; index += 2) {
        for (bool fresh : {false, true}) {
            Holdover holdover = outage(bench, 20e-6, kPeriod * index / kReturnPhases, fresh, sweep);
            failed += held_through(holdover, 200e-6);
        }
    }
    report_sweep(sweep, failed, name);
    return sweep;
}

// A holdover of 5 us and its return at every phase of the reference
Sweep return_case(const std::string& folder, const std::string& name) {
    say("case holdover of 5 us returning at 16 phases, depth 0, " + name + " blocks");
    Blocks blocks = Blocks::read(folder + "/blocks_" + name + ".txt");
    Bench bench(blocks);
    bench.duty_error = duty_error(name);
    Sweep sweep;
    if (!start_locked(bench, name, 0)) return sweep;

    int failed = 0;
    for (int index = 0; index < kReturnPhases; ++index) {
        for (bool fresh : {false, true}) {
            Holdover holdover = outage(bench, 5e-6, kPeriod * index / kReturnPhases, fresh, sweep);
            failed += held_through(holdover, 200e-6);
        }
    }
    report_sweep(sweep, failed, name);
    return sweep;
}

// A gap of 14 reference periods and a part of one, which the watchdog never flags
Sweep gap_case(const std::string& folder, const std::string& name) {
    say("case reference gap of 0.30 to 0.32 us at 16 phases, depth 0, " + name + " blocks");
    Blocks blocks = Blocks::read(folder + "/blocks_" + name + ".txt");
    Bench bench(blocks);
    bench.duty_error = duty_error(name);
    Sweep sweep;
    if (!start_locked(bench, name, 0)) return sweep;

    int failed = 0;
    double slowest_flag = 0;
    for (int index = 0; index < kReturnPhases; ++index) {
        for (bool fresh : {false, true}) {
            Holdover holdover = outage(bench, 14 * kPeriod, kPeriod * index / kReturnPhases, fresh, sweep);
            failed += held_through(holdover, 200e-6);
            double flagged = holdover.entered < 0 ? 1e99 : holdover.entered - holdover.last_edge;
            slowest_flag = std::max(slowest_flag, flagged);
        }
    }
    std::string slowest = slowest_flag < 1 ? format("%.3f us", slowest_flag * 1e6) : "one never";
    check(slowest_flag <= 0.1e-6,
          name + ": every gap stops the pump and holds the stretch within 0.1 us of the last edge (" + slowest + ")");
    report_sweep(sweep, failed, name);
    return sweep;
}

// A word written at each of the first six reference edges after a 5 us holdover at depth 0
void write_after_return_case(const std::string& folder) {
    say("case word written at each of the first six edges after a 5 us holdover, depth 0, typical blocks");
    Blocks blocks = Blocks::read(folder + "/blocks_typical.txt");
    Bench bench(blocks);
    bench.duty_error = duty_error("typical");
    if (!start_locked(bench, "typical", 0)) return;

    constexpr double kGap = 5e-6;
    const double back = kPeriod + kGap;
    for (int edge = 1; edge <= 6; ++edge) {
        int word = 17 + edge;
        auto& logic = bench.logic();

        // Hold reg_we over reference edge `edge` after the return
        auto write = [&logic, back, edge, word](double since) {
            double at = since - back;
            if (std::fabs(at - (edge - 2) * kPeriod) < kPeriod / 2) {
                logic.reg_addr = 0;
                logic.reg_wdata = word;
                logic.reg_we = 1;
            } else if (std::fabs(at - (edge - 1) * kPeriod) < kPeriod / 2) {
                logic.reg_we = 0;
                logic.reg_wdata = 0;
            }
        };
        Sweep sweep;
        Holdover holdover = outage(bench, kGap, 0, false, sweep, write);
        std::string label = format("write at edge %.0f after the return", edge);
        double closed = holdover.closed - holdover.back;
        std::string when = holdover.closed >= 0 ? format("%.2f us after the return", closed * 1e6) : "never";
        check(holdover.closed >= 0 && closed <= 1e-6, label + ": the pump runs again " + when + ", within 1 us");
        check(held_through(holdover, 200e-6) == 0, label + ": the stretch is held until the release");
        check(bench.logic().word == word && bench.logic().depth == 0 && bench.read(0) == word,
              label + format(": word %.0f and depth 0 are loaded after the release (%.0f, %.0f)", word,
                             bench.logic().word, bench.logic().depth));
    }
}

// Run-time cases on one loop. Its bench is destroyed before the next one is built, because
// Verilator deadlocks when a model is destroyed while another context lives.
void run_time_cases(const std::string& folder) {
    Blocks blocks = Blocks::read(folder + "/blocks_typical.txt");
    Bench bench(blocks);
    if (!start_typical(bench)) {
        check(false, "run-time cases need a running loop");
        return;
    }
    refused_writes_case(bench);
    release_case(bench);
    clear_case(bench);
    merged_trip_case(bench);
    stretch_write_case(bench);
    override_case(bench);
    reference_step_case(bench);
    reference_return_case(bench);
    reference_stop_case(bench);
}

// Warm the die during a 100 us outage, so the ring runs 11% faster on the held vctrl
Sweep warm_case(const std::string& folder, const std::string& name) {
    say("case ring warmed 11% fast during a 100 us outage, depth 0, " + name + " blocks");
    Blocks blocks = Blocks::read(folder + "/blocks_" + name + ".txt");
    Bench bench(blocks);
    bench.duty_error = duty_error(name);
    Sweep sweep;
    if (!start_locked(bench, name, 0)) return sweep;

    constexpr double kOutage = 100e-6;
    constexpr double kWarming = 0.11;
    auto warm = [&bench](double since) { bench.pll().set_drift(kWarming * std::clamp(since / kOutage, 0.0, 1.0)); };
    int failed = 0;
    for (bool fresh : {false, true}) {
        bench.pll().set_drift(0);
        bench.run(20e-6);
        Holdover holdover = outage(bench, kOutage, 0, fresh, sweep, warm);
        failed += held_through(holdover, 300e-6);
    }
    report_sweep(sweep, failed, name);
    return sweep;
}

void print_figure(const char* name, double value) { std::printf("%s = %.4f\n", name, value); }

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: logic_bench CASE_FOLDER\n");
        return 2;
    }
    const std::string folder = argv[1];
    try {
        for (const char* name : {"typical", "slow", "fast", "ring_slow", "ring_fast", "band_edge", "low_lock",
                                 "band_top", "band_gap"})
            cold_start_case(folder, name);

        int flagged = 0;
        unreachable_case(folder, flagged);

        // Gaps of the reference during calibration, one too short for the watchdog. Each falls
        // 6 us after the counting starts, past the wait for the first edge of the top bit
        // (at most 256 fb edges), so inside a counted window.
        auto band_zero = [](Bench& bench) { return bench.logic().band == 0 && bench.counting(); };
        auto second_point = [](Bench& bench) {
            return bench.logic().preset_code == kVmidHighCode && bench.counting();
        };
        calibration_gap_case(folder, "band_edge", "in the band search", band_zero, 6e-6, 150e-9);
        calibration_gap_case(folder, "band_edge", "in the band search", band_zero, 6e-6, 2e-6);
        calibration_gap_case(folder, "typical", "in the count at the second point", second_point, 6e-6, 2e-6);

        run_time_cases(folder);

        write_after_return_case(folder);

        // Losses of the reference in lock at each corner's parameters
        Worst drift, holdover, gap, warm;
        for (const char* name : {"typical", "slow", "fast"}) {
            drift.add(drift_case(folder, name));
            holdover.add(return_case(folder, name));
            gap.add(gap_case(folder, name));
            warm.add(warm_case(folder, name));
        }
        print_figure("drift_peak_error_pct", (drift.peak / kTarget - 1) * 100);
        print_figure("drift_low_error_pct", (drift.lowest / kTarget - 1) * 100);
        print_figure("drift_half_period_ns", drift.narrowest * 1e9);
        print_figure("return_peak_mhz", holdover.peak / 1e6);
        print_figure("return_half_period_ns", holdover.narrowest * 1e9);
        print_figure("gap_peak_mhz", gap.peak / 1e6);
        print_figure("gap_half_period_ns", gap.narrowest * 1e9);
        print_figure("warm_peak_error_pct", (warm.peak / kTarget - 1) * 100);
        print_figure("warm_half_period_ns", warm.narrowest * 1e9);

        std::printf("unreachable_band_flagged = %d\n", flagged);
        std::printf("failures = %d\n", failures);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 2;
    }
    return 0;
}
