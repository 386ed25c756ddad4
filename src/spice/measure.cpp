// ============================================================================
// measure.cpp   meas results parsed from an ngspice log
// ============================================================================
#include "spice/measure.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <regex>
#include <sstream>

#include <fmt/format.h>

#include "spice/deck.h"

namespace bm::spice {

namespace {

bool starts_with(const std::string& text, const std::string& head)
{
    return text.compare(0, head.size(), head) == 0;
}

// The prompt's line editor redraws an echoed command longer than its line
// width: a carriage return, cursor moves and the command's last character
// again. The text before the return is the command as sent.
std::string plain_line(const std::string& line)
{
    std::string text;
    for (size_t at = 0; at < line.size(); ++at) {
        if (line[at] == '\x1b' && at + 1 < line.size() && line[at + 1] == '[') {
            at += 2;
            while (at < line.size() && !std::isalpha(static_cast<unsigned char>(line[at])))
                ++at;
            continue;
        }
        text += line[at];
    }
    return text.substr(0, text.find('\r'));
}

}  // namespace

Measures parse_measures(const std::string& log, const std::vector<std::string>& expected)
{
    static const std::regex result_line(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s.*)?$)");
    static const std::regex command_line(R"(^ngspice \d+ -> (.*)$)");
    static const std::regex marker_line(R"(^@@meas ([A-Za-z_][A-Za-z0-9_]*)$)");

    std::map<std::string, std::vector<double>> seen;
    std::map<std::string, double> fields;
    std::vector<std::string> problems;
    std::string current;   // measure whose output the lines belong to
    bool awaiting_command = false;
    int commands = 0;

    std::istringstream in(log);
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        line = plain_line(line);
        std::string trimmed = line.substr(std::min(line.find_first_not_of(" \t"), line.size()));

        // Run failures anywhere in the log
        if (starts_with(trimmed, "Error") || starts_with(trimmed, "ERROR"))
            problems.push_back(fmt::format("line {}: {}", number, trimmed));
        else if (trimmed.find("Timestep too small") != std::string::npos
                 || trimmed.find("simulation(s) aborted") != std::string::npos)
            problems.push_back(fmt::format("line {}: {}", number, trimmed));

        // The marker echoed before each meas command opens its output, and
        // the next command echoed at the prompt, other than that meas command
        // itself, closes it. The echoed text is not read, because the line
        // editor redraws a long command.
        std::smatch match;
        if (std::regex_match(trimmed, match, marker_line)) {
            current = lower_case(match[1].str());
            awaiting_command = true;
            ++commands;
            continue;
        }
        if (std::regex_match(trimmed, match, command_line)) {
            if (awaiting_command)
                awaiting_command = false;
            else
                current.clear();
            continue;
        }
        if (current.empty() || trimmed.empty() || starts_with(trimmed, "Error"))
            continue;
        if (trimmed.find("failed") != std::string::npos) {
            problems.push_back(fmt::format("line {}: measure {} failed", number, current));
            continue;
        }

        // name = value [more fields], under the command that named it
        if (!std::regex_match(trimmed, match, result_line) || lower_case(match[1].str()) != current) {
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
        seen[current].push_back(value);

        // Trailing fields such as from= and to= of an integral, kept as NAME.FIELD
        static const std::regex field(R"(([A-Za-z_]+)=\s*(\S+))");
        std::string rest = match[3].str();
        if (std::regex_replace(rest, field, "").find_first_not_of(" \t") != std::string::npos) {
            problems.push_back(fmt::format("line {}: unparsed text after measure {} ('{}')", number, current, rest));
            continue;
        }
        for (std::sregex_iterator it(rest.begin(), rest.end(), field), last; it != last; ++it) {
            std::string text = (*it)[2].str();
            double field_value = std::strtod(text.c_str(), &end);
            if (end == text.c_str() || *end != '\0') {
                problems.push_back(fmt::format("line {}: field {} of measure {} has no number ('{}')", number,
                                               (*it)[1].str(), current, text));
                continue;
            }
            fields[current + "." + lower_case((*it)[1].str())] = field_value;
        }
    }

    if (commands == 0)
        problems.push_back("the log holds no measure command");

    Measures measures;
    for (const auto& name : expected) {
        auto found = seen.find(lower_case(name));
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
        measures[lower_case(name)] = value;
        std::string prefix = lower_case(name) + ".";
        for (auto it = fields.lower_bound(prefix); it != fields.end() && it->first.compare(0, prefix.size(), prefix) == 0;
             ++it)
            measures[it->first] = it->second;
    }

    if (!problems.empty()) {
        std::string text = problems.front();
        for (size_t index = 1; index < problems.size() && index < 6; ++index)
            text += "; " + problems[index];
        throw MeasureError(text, measures);
    }
    return measures;
}

bool steps_agree(double coarse, double fine)
{
    if (!std::isfinite(coarse) || !std::isfinite(fine))
        return false;
    return std::fabs(coarse - fine) <= std::max(step_limit_fraction * std::fabs(fine), step_limit_floor);
}

}  // namespace bm::spice
