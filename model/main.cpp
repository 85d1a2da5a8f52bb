// Loop model command line
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "loop.hpp"
#include "measure.hpp"
#include "pll.hpp"

#ifdef ZAMFLY_HAVE_LOGIC
#include "harness.hpp"
#endif

namespace {

using namespace zamfly;

constexpr double kStepDelay = 200e-12;
constexpr double kFrequencyStep = 1e-3;
constexpr int kPhaseStepCycles = 60;
constexpr int kFrequencyStepCycles = 300;
constexpr int kCheckCycles = 60;
constexpr double kCheckDelay = 20e-12;

const char* kUsage =
    "usage: zamfly_model cold-start BLOCKS\n"
    "       zamfly_model settle BLOCKS --band B --pump-code C --preset-code P --error SECONDS --cycles N\n"
    "       zamfly_model loop BLOCKS\n"
    "       zamfly_model spur WORD\n"
    "       zamfly_model step phase|frequency BLOCKS\n"
    "       zamfly_model transfer ICP KVCO R1 C1 C2 FREQUENCY...\n";

struct Usage : std::runtime_error {
    using std::runtime_error::runtime_error;
};

void print(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

double number(const std::string& text, const std::string& what) {
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw Usage(what + " '" + text + "' is not a number");
    }
    if (used != text.size() || !std::isfinite(value)) throw Usage(what + " '" + text + "' is not a number");
    return value;
}

int integer(const std::string& text, const std::string& what) {
    double value = number(text, what);
    if (value != std::floor(value)) throw Usage(what + " '" + text + "' is not a whole number");
    return static_cast<int>(value);
}

Calibration calibrate(const Blocks& blocks) {
#ifdef ZAMFLY_HAVE_LOGIC
    return cold_start(blocks);
#else
    (void)blocks;
    throw std::runtime_error("the model was built without the logic's harness (model/harness.cpp and rtl/), so no cold start can run");
#endif
}

Calibration locked_calibration(const Blocks& blocks) {
    Calibration calibration = calibrate(blocks);
    if (calibration.cal_fail) throw std::runtime_error("cold start flagged a calibration failure, so no loop is set up");
    if (!calibration.locked) throw std::runtime_error("cold start did not lock, so no loop is set up");
    std::printf("band = %d\npump_code = %d\npreset_code = %d\n", calibration.band, calibration.pump_code, calibration.preset_code);
    return calibration;
}

// Commands

int cold_start_command(const std::vector<std::string>& args) {
    if (args.size() != 1) throw Usage("cold-start takes one blocks file");
    Blocks blocks = Blocks::read(args[0]);
    Calibration calibration = calibrate(blocks);
    std::printf("band = %d\npump_code = %d\npreset_code = %d\n", calibration.band, calibration.pump_code, calibration.preset_code);
    std::printf("locked = %d\ncal_fail = %d\n", calibration.locked ? 1 : 0, calibration.cal_fail ? 1 : 0);
    print("lock_time_us", calibration.lock_time * 1e6);
    const char* cores = "abcd";
    for (int core = 0; core < 4; ++core) std::printf("trim_%c = %d\n", cores[core], calibration.trim[core]);
    return 0;
}

int settle_command(const std::vector<std::string>& args) {
    if (args.empty()) throw Usage("settle needs a blocks file");
    std::map<std::string, std::string> options;
    for (size_t i = 1; i < args.size(); i += 2) {
        if (i + 1 >= args.size()) throw Usage("option " + args[i] + " has no value");
        if (!options.emplace(args[i], args[i + 1]).second) throw Usage("option " + args[i] + " is given twice");
    }
    for (const auto& [name, value] : options)
        if (name != "--band" && name != "--pump-code" && name != "--preset-code" && name != "--error" && name != "--cycles")
            throw Usage("unknown option " + name);
    for (const char* name : {"--band", "--pump-code", "--preset-code", "--error", "--cycles"})
        if (!options.count(name)) throw Usage(std::string("settle needs ") + name);

    Blocks blocks = Blocks::read(args[0]);
    Controls controls;
    controls.band = integer(options["--band"], "band");
    controls.pump_code = integer(options["--pump-code"], "pump code");
    controls.preset_code = integer(options["--preset-code"], "preset code");
    controls.pump_enable = true;
    controls.preset = false;
    double error = number(options["--error"], "error");
    int cycles = integer(options["--cycles"], "cycles");
    if (cycles < 1 || cycles > 1000000) throw Usage("cycles must be 1 to 1000000");
    if (std::fabs(error) >= kReferencePeriod / 2) throw Usage("the error must stay within half a reference period");

    // Close the loop from the tap, with the reference behind the divider's first edge
    Pll pll(blocks);
    pll.set(controls);
    double tap = blocks.at("ladder_c" + std::to_string(controls.preset_code));
    pll.set_filter(tap, tap);
    Pll probe = pll;
    std::vector<double> first = probe.advance(3 * kReferencePeriod);
    if (first.empty()) throw std::runtime_error("the ring gives no divider edge at the preset");
    pll.set_reference(first.front() + error, kReferencePeriod);
    pll.advance(first.front() + error + (cycles + 0.5) * kReferencePeriod);

    const auto& errors = pll.phase_errors();
    if (errors.size() < static_cast<size_t>(cycles))
        throw std::runtime_error("the detector paired only " + std::to_string(errors.size()) + " cycles");
    for (int k = 0; k < cycles; ++k) print("phase_error_ps_" + std::to_string(k), errors[k] * 1e12);
    print("vctrl_end", pll.vctrl());
    return 0;
}

int loop_command(const std::vector<std::string>& args) {
    if (args.size() != 1) throw Usage("loop takes one blocks file");
    Blocks blocks = Blocks::read(args[0]);
    Calibration calibration = locked_calibration(blocks);

    // Sampled loop at the lock point of the chosen band
    Pll model(blocks);
    LockPoint point = lock_point(model, calibration.band);
    Loop loop = Loop::from(blocks, calibration.pump_code, point.kvco);
    Response response = closed_loop_response(loop);
    print("lock_vctrl", point.vctrl);
    print("kvco_mhz_per_v", point.kvco * 1e-6);
    print("icp_ua", loop.icp * 1e6);
    print("bandwidth_mhz", response.bandwidth * 1e-6);
    print("peaking_db", response.peaking_db);
    print("lock_charge_fc", lock_charge(blocks, calibration.pump_code, point.vctrl) * 1e15);

    // Spur from the pump's 50 MHz current through the filter and the ring's input
    double current = lock_figure(blocks, "lock_i50", calibration.pump_code, point.vctrl);
    double ripple = reference_ripple(loop, current, blocks.at("ring_input"));
    print("lock_i50_ua", current * 1e6);
    print("ripple_uv", ripple * 1e6);
    print("reference_spur_dbc", reference_spur_dbc(loop, ripple));

    // Check the sampled loop against the event-driven one on a small phase step
    std::vector<double> delay(kCheckCycles, kCheckDelay);
    std::vector<double> sampled = sampled_errors(loop, delay);
    Pll locked = locked_pll(blocks, calibration.band, calibration.pump_code, calibration.preset_code);
    std::vector<double> event = event_errors(locked, delay);
    double worst = 0;
    for (int k = 0; k < kCheckCycles; ++k) worst = std::fmax(worst, std::fabs(event[k] - sampled[k]));
    print("sampled_check_pct", 100 * worst / kCheckDelay);
    return 0;
}

int spur_command(const std::vector<std::string>& args) {
    if (args.size() != 1) throw Usage("spur takes one word");
    Spur spur = fractional_spur(number(args[0], "word"));
    print("spur_offset_mhz", spur.offset * 1e-6);
    print("spur_dbc", spur.level_dbc);
    return 0;
}

int step_command(const std::vector<std::string>& args) {
    if (args.size() != 2 || (args[0] != "phase" && args[0] != "frequency")) throw Usage("step takes phase or frequency and a blocks file");
    const bool phase = args[0] == "phase";
    Blocks blocks = Blocks::read(args[1]);
    Calibration calibration = locked_calibration(blocks);

    // Reference delay of each cycle: a step, or the ramp of a longer period
    const int cycles = phase ? kPhaseStepCycles : kFrequencyStepCycles;
    std::vector<double> delay(cycles);
    for (int k = 0; k < cycles; ++k) delay[k] = phase ? kStepDelay : (k + 1) * kFrequencyStep * kReferencePeriod;
    Pll model(blocks);
    Loop loop = Loop::from(blocks, calibration.pump_code, lock_point(model, calibration.band).kvco);
    std::vector<double> sampled = sampled_errors(loop, delay);
    Pll locked = locked_pll(blocks, calibration.band, calibration.pump_code, calibration.preset_code);
    std::vector<double> event = event_errors(locked, delay);

    std::printf("# cycle, reference delay ps, event-driven error ps, sampled error ps\n");
    for (int k = 0; k < cycles; ++k)
        std::printf("%3d %10.3f %10.3f %10.3f\n", k, delay[k] * 1e12, event[k] * 1e12, sampled[k] * 1e12);
    for (int k = 0; k < cycles; ++k) print("phase_error_ps_" + std::to_string(k), event[k] * 1e12);
    return 0;
}

int transfer_command(const std::vector<std::string>& args) {
    if (args.size() < 6) throw Usage("transfer takes the pump current, the ring gain, R1, C1, C2 and at least one frequency");
    Loop loop;
    loop.icp = number(args[0], "pump current");
    loop.kvco = number(args[1], "ring gain");
    loop.r1 = number(args[2], "R1");
    loop.c1 = number(args[3], "C1");
    loop.c2 = number(args[4], "C2");
    for (size_t i = 5; i < args.size(); ++i) {
        double frequency = number(args[i], "frequency");
        if (!(frequency > 0)) throw Usage("a frequency must be positive");
        std::complex<double> h = closed_loop(loop, frequency);
        std::printf("h_real_%zu = %.12g\nh_imag_%zu = %.12g\n", i - 5, h.real(), i - 5, h.imag());
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    try {
        if (args.empty()) throw Usage("no command");
        std::string command = args[0];
        args.erase(args.begin());
        if (command == "cold-start") return cold_start_command(args);
        if (command == "settle") return settle_command(args);
        if (command == "loop") return loop_command(args);
        if (command == "spur") return spur_command(args);
        if (command == "step") return step_command(args);
        if (command == "transfer") return transfer_command(args);
        throw Usage("unknown command " + command);
    } catch (const Usage& problem) {
        std::fprintf(stderr, "zamfly_model: %s\n%s", problem.what(), kUsage);
        return 2;
    } catch (const std::exception& problem) {
        std::fprintf(stderr, "zamfly_model: %s\n", problem.what());
        return 1;
    }
}
