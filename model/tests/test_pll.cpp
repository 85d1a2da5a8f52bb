// Event-driven loop tests
#include <cstdio>
#include <fstream>

#include "check.hpp"
#include "loop.hpp"

using namespace zamfly;

namespace {

std::string write(const std::string& name, const std::string& text) {
    std::string path = "../build/model/" + name;
    std::ofstream(path) << text;
    return path;
}

Blocks flat_blocks(double megahertz) {
    Blocks blocks = check::round_blocks();
    for (auto& [name, value] : blocks.values)
        if (name.rfind("f_b", 0) == 0) value = megahertz;
    return blocks;
}

double charge(const Blocks& blocks, const Pll& pll) { return blocks.at("c1") * pll.vz() + blocks.at("c2") * pll.vctrl(); }

}  // namespace

TEST(blocks_file_reads_and_refuses) {
    Blocks blocks = Blocks::read(write("good.txt", "# comment\nr1 = 15000\n\nc1 = 8e-11\n"));
    check::near(blocks.at("r1"), 15000, 0, "r1");
    check::expect(blocks.has("c1") && !blocks.has("c2"), "has");
    check::throws([&] { blocks.at("c2"); }, "absent name");
    check::throws([] { Blocks::read("../build/model/no_such_blocks.txt"); }, "missing file");
    check::throws([] { Blocks::read(write("garbled1.txt", "r1 = 15k\n")); }, "unit suffix");
    check::throws([] { Blocks::read(write("garbled2.txt", "r1 15000\n")); }, "no equals");
    check::throws([] { Blocks::read(write("garbled3.txt", "= 3\n")); }, "no name");
    check::throws([] { Blocks::read(write("garbled4.txt", "r1 = nan\n")); }, "not finite");
    check::throws([] { Blocks::read(write("repeated.txt", "r1 = 1\nr1 = 2\n")); }, "repeated");
    check::throws([] { Blocks::read(write("empty.txt", "# nothing\n")); }, "empty");
}

TEST(pll_refuses_missing_blocks) {
    Blocks blocks = check::round_blocks();
    blocks.values.erase("icp_dn_c2");
    check::throws([&] { Pll pll(blocks); }, "missing pump current");
    blocks = check::round_blocks();
    blocks.values.erase("ladder_c30");
    check::throws([&] { Pll pll(blocks); }, "missing tap");
    blocks = check::round_blocks();
    for (int mv = 600; mv <= 1300; mv += 100) blocks.values.erase("f_b3_v" + std::to_string(mv));
    check::throws([&] { Pll pll(blocks); }, "one tuning point");
    blocks = check::round_blocks();
    blocks.values["r1"] = 0;
    check::throws([&] { Pll pll(blocks); }, "zero resistor");
}

TEST(tuning_curve_interpolates) {
    Pll pll(check::round_blocks());
    check::near(pll.frequency(4, 0.9), 400e6, 1, "on a point");
    check::near(pll.frequency(4, 0.95), 415e6, 1, "between points");
    check::near(pll.frequency(6, 0.9), 480e6, 1, "band 6");
    check::near(pll.frequency(4, 2.0), pll.frequency(4, 1.3), 0, "held above the last point");
    check::throws([&] { pll.frequency(8, 0.9); }, "band 8");
}

TEST(divider_counts_eight_cycles) {
    Pll pll(flat_blocks(400));
    std::vector<double> edges = pll.advance(210e-9);
    check::expect(edges.size() == 10, "ten edges in 210 ns, got " + std::to_string(edges.size()));
    check::near(edges.front(), 20e-9, 1e-15, "first edge after eight cycles");
    for (size_t k = 1; k < edges.size(); ++k) check::near(edges[k] - edges[k - 1], 20e-9, 1e-15, "divider period");
}

TEST(pump_charge_and_sign) {
    // The ring stands still, so the reference's first edge holds up for good.
    Blocks blocks = flat_blocks(0);
    Pll pll(blocks);
    Controls controls;
    controls.band = 4;
    controls.pump_enable = true;
    controls.preset = false;
    pll.set(controls);
    pll.set_filter(0.9, 0.9);
    pll.set_reference(10e-9, 20e-9);
    double before = charge(blocks, pll);
    pll.advance(1010e-9);
    check::near(charge(blocks, pll) - before, 15e-6 * 1000e-9, 1e-17, "charge of 1 us of up current");
    check::expect(pll.vctrl() > 0.9, "up raises vctrl");

    // After many R1 C1 C2 / (C1 + C2) the resistor carries the whole current.
    check::near(pll.vctrl() - pll.vz(), 15e-6 * 15e3 * 80.0 / 82.0, 1e-6, "drop across R1");
}

TEST(preset_settles_to_tap) {
    Pll pll(flat_blocks(400));
    Controls controls;
    controls.preset = true;
    controls.preset_code = 20;
    pll.set(controls);
    pll.set_filter(0.6, 0.6);
    pll.advance(40e-6);
    check::near(pll.vctrl(), 1.0, 1e-6, "vctrl at tap 20");
    check::near(pll.vz(), 1.0, 1e-6, "vz at tap 20");
}

TEST(detector_sign_and_reset_charge) {
    // Reference 2 ns behind the divider: positive error, and the down pulse lowers vctrl
    Blocks blocks = flat_blocks(400);
    Pll pll(blocks);
    Controls controls;
    controls.band = 4;
    controls.pump_enable = true;
    controls.preset = false;
    pll.set(controls);
    pll.set_filter(0.9, 0.9);
    Pll probe = pll;
    double first = probe.advance(60e-9).front();
    Pll late = pll;
    late.set_reference(first + 2e-9, 20e-9);
    late.advance(first + 10e-9);
    check::near(late.phase_errors().at(0), 2e-9, 1e-15, "late reference");
    check::near(charge(blocks, late) - charge(blocks, pll), -15e-6 * 2e-9, 1e-18, "down charge");
    check::expect(late.vctrl() < 0.9, "down lowers vctrl");

    Pll early = pll;
    early.set_reference(first - 1e-9, 20e-9);
    early.advance(first + 10e-9);
    check::near(early.phase_errors().at(0), -1e-9, 1e-15, "early reference");
    check::expect(early.vctrl() > 0.9, "up raises vctrl");

    // Aligned edges with a 20% stronger up current leave the reset pulse's difference
    blocks.values["icp_up_c0"] = 18;
    Pll aligned(blocks);
    aligned.set(controls);
    aligned.set_filter(0.9, 0.9);
    aligned.set_reference(first, 20e-9);
    aligned.advance(first + 10e-9);
    check::near(charge(blocks, aligned) - 0.9 * 82e-12, 3e-6 * 300e-12, 1e-19, "reset pulse charge");
}

TEST(reference_steps_and_stops) {
    Pll pll(flat_blocks(400));
    Controls controls;
    controls.band = 4;
    pll.set(controls);
    pll.set_filter(0.9, 0.9);
    pll.set_reference(18e-9, 20e-9);
    pll.step_reference(30e-9, 1e-9);
    pll.stop_reference(90e-9);
    pll.advance(200e-9);
    const auto& errors = pll.phase_errors();
    check::expect(errors.size() == 4, "no pairing after the stop, got " + std::to_string(errors.size()));
    check::near(errors[0], -2e-9, 1e-15, "before the step");
    check::near(errors[1] - errors[0], 1e-9, 1e-15, "step of 1 ns");
}

TEST(drift_scales_every_curve) {
    Pll pll(check::round_blocks());
    pll.set_drift(0.10);
    check::near(pll.frequency(4, 0.9), 440e6, 1, "band 4 at 0.9 V, 10% fast");
    check::near(pll.frequency(6, 0.95), 1.1 * 495e6, 1, "band 6 between points");
    check::near(pll.drift(), 0.10, 0, "drift read back");
    pll.set_drift(0);
    check::near(pll.frequency(4, 0.9), 400e6, 1, "no drift");
    check::throws([&] { pll.set_drift(-1); }, "a ring that stops");
    check::throws([&] { pll.set_drift(std::nan("")); }, "not a number");

    // The divider follows the drifted ring
    Pll fast(flat_blocks(400));
    fast.set_drift(0.25);
    std::vector<double> edges = fast.advance(200e-9);
    check::near(edges.at(1) - edges.at(0), 16e-9, 1e-15, "divider period at 500 MHz");
}

TEST(dn_is_recorded_at_each_fb_edge) {
    Pll pll(flat_blocks(400));
    Controls controls;
    controls.band = 4;
    pll.set(controls);
    pll.set_filter(0.9, 0.9);

    // A reference 2 ns ahead resets dn after every fb edge until it stops
    pll.set_reference(18e-9, 20e-9);
    pll.stop_reference(70e-9);
    std::vector<double> edges = pll.advance(125e-9);
    const std::vector<bool>& down = pll.down_at_edges();
    check::expect(edges.size() == 6 && down.size() == 6, "one dn sample for each of six fb edges");
    for (size_t k = 0; k < 4; ++k) check::expect(!down[k], "dn low at fb edge " + std::to_string(k));
    check::expect(down[4] && down[5], "dn still high at the fb edges after the reference stopped");

    // A reset detector pairs the next reference edge with the fb edge after it
    pll.reset_detector();
    pll.set_reference(pll.time() + 5e-9, 20e-9);
    pll.advance(pll.time() + 30e-9);
    check::expect(!pll.down_at_edges().at(0), "dn low after the reset");
    check::near(pll.phase_errors().back(), -10e-9, 1e-12, "the returning reference leads by 10 ns");
}

TEST(dn_is_recorded_at_each_falling_fb_edge) {
    Pll pll(flat_blocks(400));
    Controls controls;
    controls.band = 4;
    pll.set(controls);
    pll.set_filter(0.9, 0.9);

    // A reference 2 ns ahead leaves dn low at every falling edge until it stops
    pll.set_reference(18e-9, 20e-9);
    pll.stop_reference(70e-9);
    pll.advance(125e-9);
    std::vector<bool> falling;
    bool alternate = true;
    bool last_rising = true;
    for (const Pll::FeedbackEdge& edge : pll.feedback_edges()) {
        if (!edge.rising) falling.push_back(edge.down);
        if (edge.rising == last_rising) alternate = false;
        last_rising = edge.rising;
    }
    check::expect(alternate, "rising and falling fb edges alternate");
    check::expect(falling.size() == 6, "six falling fb edges in 125 ns");
    for (size_t k = 0; k < falling.size() && k < 3; ++k)
        check::expect(!falling[k], "dn low at falling edge " + std::to_string(k));
    check::expect(falling.size() == 6 && falling[4] && falling[5], "dn high at the falling edges after the reference stopped");
}

TEST(peak_frequency_catches_a_pulse) {
    Blocks blocks = check::round_blocks();
    Pll pll(blocks);
    Controls controls;
    controls.band = 4;
    controls.pump_enable = true;
    controls.preset = false;
    pll.set(controls);
    pll.set_filter(0.9, 0.9);
    Pll probe = pll;
    double first = probe.advance(60e-9).front();

    // A reference 10 ns ahead gives a 10 ns up pulse, whose end is the peak, and the next
    // pulse starts 10 ns after it
    pll.set_reference(first - 10e-9, 20e-9);
    pll.reset_peak();
    pll.advance(first + 8e-9);
    check::expect(pll.peak_frequency() > pll.ring_frequency() + 1e6, "the peak lies inside the pulse");
    check::expect(pll.peak_frequency() > 400e6 + 10e6, "the pulse speeds the ring by more than 10 MHz");
}

TEST(comparator_threshold_and_trim) {
    Comparator comparator;
    check::near(Comparator::threshold(8), 50e-3, 1e-12, "code 8 is 50 mV");
    check::near(Comparator::threshold(4), 30e-3, 1e-12, "code 4 is 30 mV");
    check::expect(comparator.trip(0, 60e-3, 8, 16, false), "60 mV dip trips");
    check::expect(!comparator.trip(0, 40e-3, 8, 16, false), "40 mV dip holds");
    check::expect(!comparator.trip(0, -60e-3, 8, 16, false), "a rise never trips");

    // A positive offset trips in trim mode until the trim code rises past it
    comparator.offset = {10e-3, -10e-3, 0, 0};
    check::expect(comparator.trip(0, 0, 8, 16, true), "offset trips at mid code");
    check::expect(comparator.trip(0, 0, 8, 20, true), "8 mV of trim is not enough");
    check::expect(!comparator.trip(0, 0, 8, 22, true), "12 mV of trim holds");
    check::expect(!comparator.trip(1, 0, 8, 16, true), "negative offset holds");
    check::expect(comparator.trip(1, 0, 8, 10, true), "a lower code trips the negative offset");
    check::throws([&] { comparator.trip(4, 0, 8, 16, false); }, "core 4");
    check::throws([&] { comparator.trip(0, 0, 16, 16, false); }, "threshold 16");
    check::throws([&] { comparator.trip(0, 0, 8, 32, false); }, "trim 32");

    Blocks blocks;
    blocks.values = {{"offset_a", 1e-3}, {"offset_b", -2e-3}, {"offset_c", 3e-3}, {"offset_d", 0}, {"trim_step", 2e-3}};
    Comparator read = Comparator::read(blocks);
    check::near(read.offset[1], -2e-3, 0, "offset b");
    blocks.values.erase("offset_d");
    check::throws([&] { Comparator::read(blocks); }, "missing offset");
}
