// Logic around the loop model
#include "harness.hpp"

#include <memory>

#include "Vzamfly_logic.h"
#include "verilated.h"

namespace zamfly {

namespace {

constexpr double kPeriod = 20e-9;
constexpr int kResetCycles = 4;

class ClosedLoop {
public:
    explicit ClosedLoop(const Blocks& blocks)
        : pll_(blocks), comparator_(Comparator::read(blocks)), context_(std::make_unique<VerilatedContext>()) {
        logic_ = std::make_unique<Vzamfly_logic>(context_.get());
        pll_.set_reference(kPeriod, kPeriod);
    }

    ~ClosedLoop() { logic_->final(); }

    // Run one reference period: fb edges first, each with dn as it stands there, then the
    // reference edge. The logic samples dn on the falling edge of fb.
    void cycle() {
        ++cycles_;
        double edge = cycles_ * kPeriod;
        pll_.advance(edge);
        for (const Pll::FeedbackEdge& fb_edge : pll_.feedback_edges()) {
            logic_->pfd_dn = fb_edge.down;
            logic_->fb = fb_edge.rising;
            logic_->eval();
        }
        comparator_inputs();
        logic_->ref_clk = 1;
        logic_->eval();
        logic_->ref_clk = 0;
        logic_->eval();
        controls();
    }

    void reset() {
        logic_->rst_n = 0;
        logic_->reg_we = 0;
        logic_->eval();
        for (int count = 0; count < kResetCycles; ++count) cycle();
        logic_->rst_n = 1;
        released_ = pll_.time();
    }

    double since_reset() const { return pll_.time() - released_; }
    const Vzamfly_logic& logic() const { return *logic_; }

private:
    // Drive the core decisions and the sticky flag, with a trip winning over clear
    void comparator_inputs() {
        const int codes[4] = {logic_->trim_a, logic_->trim_b, logic_->trim_c, logic_->trim_d};
        bool any = false;
        bool trips[4];
        for (int core = 0; core < 4; ++core) {
            trips[core] = comparator_.trip(core, 0.0, logic_->threshold, codes[core], logic_->trim_mode);
            any = any || trips[core];
        }
        trip_seen_ = logic_->clear ? any : (trip_seen_ || any);
        bool set = (any || logic_->hold_stretch) && !logic_->trim_mode;
        stretching_ = set ? true : (stretching_ && !logic_->release);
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
    long long cycles_ = 0;
    double released_ = 0;
    bool trip_seen_ = false;
    bool stretching_ = false;
};

}  // namespace

Calibration cold_start(const Blocks& blocks, double time_limit) {
    ClosedLoop loop(blocks);
    Calibration result;
    loop.reset();

    // Run until the selector is released or calibration fails
    bool seen_lock = false;
    while (loop.since_reset() < time_limit) {
        loop.cycle();
        const auto& logic = loop.logic();
        if (logic.locked && !seen_lock) {
            seen_lock = true;
            result.lock_time = loop.since_reset();
        }
        if (logic.selector_run || logic.cal_fail) break;
    }

    const auto& logic = loop.logic();
    result.band = logic.band;
    result.pump_code = logic.pump_code;
    result.preset_code = logic.preset_code;
    result.trim = {logic.trim_a, logic.trim_b, logic.trim_c, logic.trim_d};
    result.locked = logic.locked;
    result.cal_fail = logic.cal_fail;
    return result;
}

}  // namespace zamfly
