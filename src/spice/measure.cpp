// ============================================================================
// measure.cpp   .measure results parsed from an ngspice log
// ============================================================================
#include "spice/measure.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <regex>
#include <sstream>

#include <fmt/format.h>

namespace bm::spice {

namespace {

std::string lower(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

bool starts_with(const std::string& text, const std::string& head)
{
    return text.compare(0, head.size(), head) == 0;
}

}  // namespace

Measures parse_measures(const std::string& log, const std::vector<std::string>& expected)
{
    static const std::regex result_line(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s.*)?$)");
    static const std::regex prompt_line(R"(^ngspice \d+ ->.*$)");

    std::map<std::string, std::vector<double>> seen;
    std::vector<std::string> problems;
    bool in_block = false;
    int  blocks   = 0;

    std::istringstream in(log);
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        std::string trimmed = line.substr(std::min(line.find_first_not_of(" \t"), line.size()));

        // Run failures anywhere in the log
        if (starts_with(trimmed, "Error") || starts_with(trimmed, "ERROR"))
            problems.push_back(fmt::format("line {}: {}", number, trimmed));
        else if (trimmed.find("Timestep too small") != std::string::npos
                 || trimmed.find("simulation(s) aborted") != std::string::npos)
            problems.push_back(fmt::format("line {}: {}", number, trimmed));

        if (trimmed == "Measurements for Transient Analysis") {
            in_block = true;
            ++blocks;
            continue;
        }
        if (!in_block)
            continue;
        if (trimmed.empty())
            continue;
        if (std::regex_match(trimmed, prompt_line)) {
            in_block = false;
            continue;
        }
        if (starts_with(trimmed, "Error") || trimmed.find("failed!") != std::string::npos)
            continue;

        // name = value [more fields]
        std::smatch match;
        if (!std::regex_match(trimmed, match, result_line)) {
            problems.push_back(fmt::format("line {}: unparsed measure line '{}'", number, trimmed));
            continue;
        }
        std::string text_value = match[2].str();
        char* end = nullptr;
        double value = std::strtod(text_value.c_str(), &end);
        if (end == text_value.c_str() || *end != '\0') {
            problems.push_back(fmt::format("line {}: measure {} has no number ('{}')", number,
                                           match[1].str(), text_value));
            continue;
        }
        seen[lower(match[1].str())].push_back(value);
    }

    if (blocks == 0)
        problems.push_back("the log holds no measurement block");

    Measures measures;
    for (const auto& name : expected) {
        auto found = seen.find(lower(name));
        if (found == seen.end()) {
            problems.push_back(fmt::format("measure {} is missing", name));
            continue;
        }
        if (found->second.size() != 1) {
            problems.push_back(fmt::format("measure {} appears {} times", name, found->second.size()));
            continue;
        }
        double value = found->second.front();
        if (!std::isfinite(value)) {
            problems.push_back(fmt::format("measure {} is not finite", name));
            continue;
        }
        measures[lower(name)] = value;
    }

    if (!problems.empty()) {
        std::string text = problems.front();
        for (size_t index = 1; index < problems.size() && index < 6; ++index)
            text += "; " + problems[index];
        throw MeasureError(text, measures);
    }
    return measures;
}

}  // namespace bm::spice
