// Model test checks
#pragma once

#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

#include "pll.hpp"

namespace check {

struct Case {
    std::string name;
    void (*run)();
};

std::vector<Case>& cases();

struct Register {
    Register(const char* name, void (*run)()) { cases().push_back({name, run}); }
};

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

inline void expect(bool condition, const std::string& what) {
    if (!condition) throw Failure(what);
}

inline void near(double actual, double expected, double tolerance, const std::string& what) {
    if (!(std::fabs(actual - expected) <= tolerance))
        throw Failure(what + ": " + std::to_string(actual) + " against " + std::to_string(expected) + " +- " + std::to_string(tolerance));
}

template <class Function>
void throws(Function function, const std::string& what) {
    try {
        function();
    } catch (const Failure&) {
        throw;
    } catch (const std::exception&) {
        return;
    }
    throw Failure(what + ": no exception");
}

// A loop of round numbers: 400 MHz at 0.9 V with 300 MHz/V in every band, 15 uA, 15 kohm, 80 pF, 2 pF
zamfly::Blocks round_blocks();

}  // namespace check

#define TEST(name)                                               \
    static void name();                                          \
    static check::Register name##_register(#name, name);         \
    static void name()
