// Stretch latency sweep

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <numeric>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const int sweep_divisions = 8;      // crossing steps per phase step
const int sample_spacing = 2;       // comparator samples every two phase steps
const int lowest_word = 16;         // W = 4 in quarter steps
const int highest_word = 24;        // W = 6

struct Delays {
    double step_ns = 0;
    int depth = 0;
    double decision_ns = 0;
    double aperture_ns = 0;
    double resolution_ns[2] = {0, 0};
    double clock_to_pulse_ns = 0;
};

struct Point {
    double crossing_ns;
    double after_edge_ns;
    double latency_ns;
    int parity;
    long sample;
};

[[noreturn]] void fail(const std::string& text) {
    throw std::runtime_error(text);
}

double number(const std::string& name, const std::string& text) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        fail(name + " is not a number: '" + text + "'");
    }
    if (used != text.size() || !std::isfinite(value))
        fail(name + " is not a number: '" + text + "'");
    return value;
}

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

// Read "name = value" lines; # starts a comment
Delays read_delays(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        fail("cannot read " + path);

    const std::vector<std::string> names = {
        "step_ns", "depth", "decision_ns", "aperture_ns", "resolution_even_ns",
        "resolution_odd_ns", "clock_to_pulse_rise_ns", "clock_to_pulse_fall_ns"};
    std::map<std::string, double> values;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        line = trim(line.substr(0, line.find('#')));
        if (line.empty())
            continue;
        const auto equals = line.find('=');
        if (equals == std::string::npos)
            fail(path + ":" + std::to_string(line_number) + ": no '=' in '" + line + "'");
        const std::string name = trim(line.substr(0, equals));
        if (std::find(names.begin(), names.end(), name) == names.end())
            fail(path + ":" + std::to_string(line_number) + ": unknown name '" + name + "'");
        if (values.count(name))
            fail(path + ":" + std::to_string(line_number) + ": " + name + " given twice");
        values[name] = number(name, trim(line.substr(equals + 1)));
    }
    for (const auto& name : names)
        if (!values.count(name))
            fail(path + ": " + name + " is missing");

    Delays delays;
    delays.step_ns = values["step_ns"];
    delays.decision_ns = values["decision_ns"];
    delays.aperture_ns = values["aperture_ns"];
    delays.resolution_ns[0] = values["resolution_even_ns"];
    delays.resolution_ns[1] = values["resolution_odd_ns"];

    // Take the slower toggle edge, since the late edge can be either
    delays.clock_to_pulse_ns = std::max(values["clock_to_pulse_rise_ns"], values["clock_to_pulse_fall_ns"]);

    if (delays.step_ns <= 0)
        fail("step_ns must be positive");
    const double depth = values["depth"];
    if (depth != std::floor(depth) || depth < 1 || depth > 2)
        fail("depth must be 1 or 2");
    delays.depth = static_cast<int>(depth);
    if (delays.decision_ns < 0 || delays.clock_to_pulse_ns < 0)
        fail("decision and clock-to-pulse delays must not be negative");

    // The edges would otherwise be taken out of order
    const double spread = std::fabs(delays.resolution_ns[0] - delays.resolution_ns[1]);
    if (spread >= lowest_word / 4.0 * delays.step_ns)
        fail("the two resolution times differ by a whole half-period or more");
    return delays;
}

long floor_div(long a, long b) {
    return a / b - ((a % b != 0) && ((a < 0) != (b < 0)));
}

// Phase steps after which samples and edges line up again
long repeat_steps(int quarters) {
    const int half_periods = 4 / std::gcd(quarters % 4, 4);
    const long pattern = static_cast<long>(quarters) * half_periods / 4;
    return std::lcm(pattern, static_cast<long>(sample_spacing));
}

// Latency of one crossing; edge n sits on phase floor((4 * parity + n * quarters) / 4)
Point latency(const Delays& delays, int quarters, int parity, double crossing_ns) {
    const double step = delays.step_ns;
    const double sample_period = sample_spacing * step;

    // First sample that sees the crossing
    const long sample = static_cast<long>(std::ceil((crossing_ns + delays.aperture_ns) / sample_period - 1e-9));
    const double stretch_ns = sample * sample_period + delays.decision_ns;

    auto phase = [&](long n) { return floor_div(4L * parity + n * quarters, 4); };

    // Edge that takes the stretch, and the edge before the crossing
    long n = 0;
    while (phase(n) * step - delays.resolution_ns[phase(n) & 1] < stretch_ns)
        ++n;
    long before = 0;
    while (phase(before + 1) * step <= crossing_ns)
        ++before;

    const double late_ns = (phase(n + 1) + delays.depth) * step + delays.clock_to_pulse_ns;
    return {crossing_ns, crossing_ns - phase(before) * step, late_ns - crossing_ns,
            static_cast<int>(phase(before) & 1), sample};
}

std::vector<Point> sweep(const Delays& delays, int quarters, int parity) {
    const long repeat = repeat_steps(quarters);

    // Start well clear of the first edges
    const double start_ns = 8.0 * repeat * delays.step_ns + 20 * delays.step_ns;
    std::vector<Point> points;
    for (long k = 0; k < repeat * sweep_divisions; ++k)
        points.push_back(latency(delays, quarters, parity, start_ns + k * delays.step_ns / sweep_divisions));
    return points;
}

// Worst point of each sawtooth tooth, worst first; ties go to even parity, then the earlier crossing
std::vector<Point> worst_teeth(const std::vector<Point>& points) {
    std::map<std::pair<int, long>, Point> teeth;
    for (const auto& point : points) {
        const auto key = std::make_pair(point.parity, point.sample);
        auto found = teeth.find(key);
        if (found == teeth.end() || point.latency_ns > found->second.latency_ns + 1e-12)
            teeth[key] = point;
    }
    std::vector<Point> worst;
    for (const auto& entry : teeth)
        worst.push_back(entry.second);
    std::stable_sort(worst.begin(), worst.end(), [](const Point& a, const Point& b) {
        if (std::fabs(a.latency_ns - b.latency_ns) > 1e-12)
            return a.latency_ns > b.latency_ns;
        if (a.parity != b.parity)
            return a.parity < b.parity;
        return a.after_edge_ns < b.after_edge_ns;
    });
    return worst;
}

std::string word_name(int quarters) {
    std::string name = "w" + std::to_string(quarters / 4);
    const int fraction[4] = {0, 25, 5, 75};
    if (quarters % 4)
        name += "p" + std::to_string(fraction[quarters % 4]);
    return name;
}

void run(const Delays& delays) {
    double overall = -1;
    for (int quarters = lowest_word; quarters <= highest_word; ++quarters) {
        std::vector<Point> points;
        for (int parity = 0; parity < 2; ++parity) {
            const auto part = sweep(delays, quarters, parity);
            points.insert(points.end(), part.begin(), part.end());
        }
        const auto worst = worst_teeth(points);
        if (worst.size() < 2)
            fail("the sweep of " + word_name(quarters) + " found fewer than two crossing times");
        const std::string name = word_name(quarters);
        std::printf("latency_%s_ns = %.6f\n", name.c_str(), worst[0].latency_ns);
        overall = std::max(overall, worst[0].latency_ns);

        // Crossing times that the transistor runs repeat
        if (quarters == lowest_word || quarters == highest_word) {
            for (int rank = 0; rank < 2; ++rank) {
                const auto& point = worst[rank];
                std::printf("worst%d_%s_parity = %d\n", rank + 1, name.c_str(), point.parity);
                std::printf("worst%d_%s_after_edge_ns = %.6f\n", rank + 1, name.c_str(), point.after_edge_ns);
                std::printf("worst%d_%s_latency_ns = %.6f\n", rank + 1, name.c_str(), point.latency_ns);
            }
        }
    }
    std::printf("latency_worst_ns = %.6f\n", overall);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: latency DELAYS\n");
        return 2;
    }
    try {
        std::fprintf(stderr, "latency: sweeping W = 4 to 6 from %s\n", argv[1]);
        run(read_delays(argv[1]));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "latency: %s\n", error.what());
        return 1;
    }
    return 0;
}
