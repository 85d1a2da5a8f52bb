// Logic around the loop model
#pragma once

#include <array>

#include "pll.hpp"

namespace zamfly {

struct Calibration {
    int band = -1;
    int pump_code = -1;
    int preset_code = -1;
    std::array<int, 4> trim{};   // cores a to d
    bool locked = false;
    bool cal_fail = false;
    double lock_time = 0;        // s, from the release of reset to locked
};

// Reset, calibration, lock and trim of the Verilated logic around the model of these blocks
Calibration cold_start(const Blocks& blocks, double time_limit = 2e-3);

}  // namespace zamfly
