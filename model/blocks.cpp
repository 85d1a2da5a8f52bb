// Block parameter file
#include <cctype>
#include <cmath>
#include <fstream>
#include <stdexcept>

#include "pll.hpp"

namespace zamfly {

namespace {

std::string trim(const std::string& text) {
    size_t first = 0, last = text.size();
    while (first < last && std::isspace(static_cast<unsigned char>(text[first]))) ++first;
    while (last > first && std::isspace(static_cast<unsigned char>(text[last - 1]))) --last;
    return text.substr(first, last - first);
}

bool is_name(const std::string& name) {
    if (name.empty() || std::isdigit(static_cast<unsigned char>(name[0]))) return false;
    for (char c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') return false;
    return true;
}

}  // namespace

Blocks Blocks::read(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot read the blocks file " + path);

    Blocks blocks;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        const std::string where = path + ":" + std::to_string(number);
        std::string text = trim(line);
        if (text.empty() || text[0] == '#') continue;

        // Split name = value
        size_t equals = text.find('=');
        if (equals == std::string::npos) throw std::runtime_error(where + ": no '=' in '" + text + "'");
        std::string name = trim(text.substr(0, equals));
        std::string value = trim(text.substr(equals + 1));
        if (!is_name(name)) throw std::runtime_error(where + ": bad name '" + name + "'");

        // Parse the whole value as one finite number
        size_t used = 0;
        double number_value = 0;
        try {
            number_value = std::stod(value, &used);
        } catch (const std::exception&) {
            throw std::runtime_error(where + ": '" + value + "' is not a number");
        }
        if (used != value.size() || !std::isfinite(number_value))
            throw std::runtime_error(where + ": '" + value + "' is not a finite number");
        if (!blocks.values.emplace(name, number_value).second)
            throw std::runtime_error(where + ": " + name + " is given twice");
    }
    if (blocks.values.empty()) throw std::runtime_error(path + " holds no values");
    return blocks;
}

double Blocks::at(const std::string& name) const {
    auto found = values.find(name);
    if (found == values.end()) throw std::runtime_error("the blocks file has no " + name);
    return found->second;
}

bool Blocks::has(const std::string& name) const { return values.count(name) != 0; }

}  // namespace zamfly
