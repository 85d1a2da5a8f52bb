// Model test runner
#include <cstdio>
#include <string>

#include "check.hpp"

namespace check {

std::vector<Case>& cases() {
    static std::vector<Case> all;
    return all;
}

zamfly::Blocks round_blocks() {
    zamfly::Blocks blocks;
    for (int band = 0; band < 8; ++band)
        for (int mv = 500; mv <= 1300; mv += 100)
            blocks.values["f_b" + std::to_string(band) + "_v" + std::to_string(mv)] = 400 + 300 * (mv - 900) / 1000.0 + 40 * (band - 4);
    for (int code = 0; code < 4; ++code) {
        blocks.values["icp_up_c" + std::to_string(code)] = 15;
        blocks.values["icp_dn_c" + std::to_string(code)] = 15;
    }
    blocks.values["r1"] = 15e3;
    blocks.values["c1"] = 80e-12;
    blocks.values["c2"] = 2e-12;
    blocks.values["reset_pulse"] = 300e-12;
    for (int code = 0; code < 31; ++code) blocks.values["ladder_c" + std::to_string(code)] = 0.6 + 0.02 * code;
    blocks.values["ladder_r"] = 5e3;
    return blocks;
}

}  // namespace check

int main() {
    int passed = 0, failed = 0;
    for (const auto& test : check::cases()) {
        std::printf("model test: %s ... ", test.name.c_str());
        std::fflush(stdout);
        try {
            test.run();
            std::printf("ok\n");
            ++passed;
        } catch (const std::exception& problem) {
            std::printf("FAILED\n    %s\n", problem.what());
            ++failed;
        }
    }
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 && passed > 0 ? 0 : 1;
}
