// ============================================================================
// arcs.cpp   Liberty functions and the arcs a cell is timed on
// ============================================================================
#include "char/arcs.h"

#include <algorithm>
#include <cctype>
#include <memory>
#include <set>
#include <stdexcept>

#include <fmt/format.h>

namespace bm::characterise {

// ----------------------------------------------------------------------------
// Function parser
// ----------------------------------------------------------------------------

struct LogicFunction::Node {
    char                  op = 0;   // v variable, c constant, ! not, ^ & |
    std::string           name;
    bool                  value = false;
    std::shared_ptr<Node> left;
    std::shared_ptr<Node> right;
};

namespace {

using NodePtr = std::shared_ptr<LogicFunction::Node>;

class Parser {
public:
    Parser(const std::string& text, std::vector<std::string>& variables)
        : text_(text), variables_(variables)
    {
    }

    NodePtr parse()
    {
        NodePtr node = parse_or();
        skip_space();
        if (position_ != text_.size())
            fail("unexpected text");
        return node;
    }

private:
    [[noreturn]] void fail(const std::string& what) const
    {
        throw std::runtime_error(fmt::format("function \"{}\": {} at column {}", text_, what, position_ + 1));
    }

    void skip_space()
    {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    char peek()
    {
        skip_space();
        return position_ < text_.size() ? text_[position_] : '\0';
    }

    static NodePtr binary(char op, NodePtr left, NodePtr right)
    {
        auto node = std::make_shared<LogicFunction::Node>();
        node->op = op;
        node->left = std::move(left);
        node->right = std::move(right);
        return node;
    }

    NodePtr parse_or()
    {
        NodePtr node = parse_and();
        while (peek() == '|' || peek() == '+') {
            ++position_;
            node = binary('|', node, parse_and());
        }
        return node;
    }

    // A space between two operands is an AND, as Liberty allows
    NodePtr parse_and()
    {
        NodePtr node = parse_xor();
        while (true) {
            char next = peek();
            if (next == '&' || next == '*') {
                ++position_;
                node = binary('&', node, parse_xor());
            } else if (next == '!' || next == '(' || next == '_' || std::isalnum(static_cast<unsigned char>(next))) {
                node = binary('&', node, parse_xor());
            } else {
                return node;
            }
        }
    }

    NodePtr parse_xor()
    {
        NodePtr node = parse_unary();
        while (peek() == '^') {
            ++position_;
            node = binary('^', node, parse_unary());
        }
        return node;
    }

    NodePtr parse_unary()
    {
        char next = peek();
        NodePtr node;
        if (next == '!') {
            ++position_;
            node = binary('!', parse_unary(), nullptr);
        } else if (next == '(') {
            ++position_;
            node = parse_or();
            if (peek() != ')')
                fail("missing )");
            ++position_;
        } else if (next == '0' || next == '1') {
            ++position_;
            node = std::make_shared<LogicFunction::Node>();
            node->op = 'c';
            node->value = next == '1';
        } else if (next == '_' || std::isalpha(static_cast<unsigned char>(next))) {
            size_t start = position_;
            while (position_ < text_.size()
                   && (text_[position_] == '_' || std::isalnum(static_cast<unsigned char>(text_[position_]))))
                ++position_;
            node = std::make_shared<LogicFunction::Node>();
            node->op = 'v';
            node->name = text_.substr(start, position_ - start);
            if (std::find(variables_.begin(), variables_.end(), node->name) == variables_.end())
                variables_.push_back(node->name);
        } else {
            fail(next ? fmt::format("unexpected '{}'", next) : std::string("missing operand"));
        }
        while (peek() == '\'') {
            ++position_;
            node = binary('!', node, nullptr);
        }
        return node;
    }

    const std::string&        text_;
    std::vector<std::string>& variables_;
    size_t                    position_ = 0;
};

bool evaluate(const LogicFunction::Node& node, const std::map<std::string, bool>& levels)
{
    switch (node.op) {
    case 'c':
        return node.value;
    case 'v': {
        auto found = levels.find(node.name);
        if (found == levels.end())
            throw std::runtime_error(fmt::format("no level given for {}", node.name));
        return found->second;
    }
    case '!':
        return !evaluate(*node.left, levels);
    case '&':
        return evaluate(*node.left, levels) && evaluate(*node.right, levels);
    case '|':
        return evaluate(*node.left, levels) || evaluate(*node.right, levels);
    case '^':
        return evaluate(*node.left, levels) != evaluate(*node.right, levels);
    }
    throw std::runtime_error("corrupt function tree");
}

}  // namespace

LogicFunction::LogicFunction(const std::string& text) : text_(text)
{
    if (text.find_first_not_of(" \t") == std::string::npos)
        throw std::runtime_error("empty function string");
    root_ = Parser(text_, variables_).parse();
}

bool LogicFunction::eval(const std::map<std::string, bool>& levels) const
{
    return evaluate(*root_, levels);
}

const char* edge_name(Edge edge)
{
    return edge == Edge::rise ? "rise" : "fall";
}

// ----------------------------------------------------------------------------
// Side states
// ----------------------------------------------------------------------------

namespace {

std::vector<std::map<std::string, bool>> side_levels(const std::string& related_pin,
                                                     const std::vector<std::string>& inputs)
{
    std::vector<std::string> sides;
    for (const auto& pin : inputs)
        if (pin != related_pin)
            sides.push_back(pin);
    if (std::find(inputs.begin(), inputs.end(), related_pin) == inputs.end())
        throw std::runtime_error(fmt::format("related pin {} is not an input", related_pin));

    std::vector<std::map<std::string, bool>> all;
    for (unsigned code = 0; code < (1u << sides.size()); ++code) {
        std::map<std::string, bool> levels;
        for (size_t bit = 0; bit < sides.size(); ++bit)
            levels[sides[bit]] = (code >> bit) & 1u;
        all.push_back(levels);
    }
    return all;
}

// Values of a function with the related pin low and high
std::pair<bool, bool> both_levels(const LogicFunction& function, const std::map<std::string, bool>& levels,
                                  const std::string& related_pin)
{
    auto low = levels;
    low[related_pin] = false;
    auto high = levels;
    high[related_pin] = true;
    return {function.eval(low), function.eval(high)};
}

}  // namespace

std::vector<SideState> sensitising_states(const LogicFunction& function,
                                          const std::string& related_pin,
                                          const std::vector<std::string>& inputs,
                                          const LogicFunction* three_state)
{
    std::vector<SideState> states;
    for (const auto& levels : side_levels(related_pin, inputs)) {
        if (three_state) {
            auto [disabled_low, disabled_high] = both_levels(*three_state, levels, related_pin);
            if (disabled_low || disabled_high)
                continue;
        }
        auto [out_low, out_high] = both_levels(function, levels, related_pin);
        if (out_low == out_high)
            continue;
        states.push_back({levels, out_high ? "positive_unate" : "negative_unate"});
    }
    return states;
}

std::vector<SideState> enabling_states(const LogicFunction& three_state, const std::string& related_pin,
                                       const std::vector<std::string>& inputs)
{
    std::vector<SideState> states;
    for (const auto& levels : side_levels(related_pin, inputs)) {
        auto [disabled_low, disabled_high] = both_levels(three_state, levels, related_pin);
        if (disabled_low == disabled_high)
            continue;
        states.push_back({levels, disabled_high ? "positive_unate" : "negative_unate"});
    }
    return states;
}

// ----------------------------------------------------------------------------
// Arc plan
// ----------------------------------------------------------------------------

Edge input_edge_for(const std::string& sense, Edge output_edge)
{
    if (sense == "positive_unate")
        return output_edge;
    if (sense == "negative_unate")
        return output_edge == Edge::rise ? Edge::fall : Edge::rise;
    throw std::runtime_error(fmt::format("a side state cannot have sense {}", sense));
}

std::string state_text(const std::map<std::string, bool>& levels)
{
    std::string text;
    for (const auto& [pin, level] : levels)
        text += fmt::format("{}{}={}", text.empty() ? "" : " ", pin, level ? 1 : 0);
    return text.empty() ? "-" : text;
}

std::vector<double> external_loads(const std::string& cell, const kit::KitPin& output,
                                   const kit::KitTiming& timing)
{
    std::vector<double> loads;
    for (double index : timing.load_index) {
        double load = index - output.capacitance;
        if (!(load > 0))
            throw std::runtime_error(fmt::format("{} {} to {}: load index {} less the pin's own capacitance {} "
                                                 "leaves no capacitor to simulate",
                                                 cell, timing.related_pin, output.name, index, output.capacitance));
        loads.push_back(load);
    }
    return loads;
}

std::vector<ArcEdge> plan_arcs(const kit::KitCell& cell)
{
    std::vector<std::string> inputs;
    for (const auto* pin : cell.inputs())
        inputs.push_back(pin->name);
    auto check_names = [&](const LogicFunction& function, const std::string& what, const std::string& output) {
        for (const auto& name : function.variables())
            if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
                throw std::runtime_error(fmt::format("{} {} of {} names {}, which is not an input", cell.name, what,
                                                     output, name));
    };

    std::vector<ArcEdge> arcs;
    for (const auto* output : cell.outputs()) {
        if (output->function.empty())
            throw std::runtime_error(fmt::format("{} pin {} has no function", cell.name, output->name));
        LogicFunction function(output->function);
        check_names(function, "function", output->name);
        std::unique_ptr<LogicFunction> three_state;
        if (!output->three_state.empty()) {
            three_state = std::make_unique<LogicFunction>(output->three_state);
            check_names(*three_state, "three_state", output->name);
        }

        // An input reaches the output through the function or the enable
        for (const auto& pin : inputs) {
            bool reaches = !sensitising_states(function, pin, inputs, three_state.get()).empty()
                        || (three_state && !enabling_states(*three_state, pin, inputs).empty());
            if (!reaches)
                throw std::runtime_error(fmt::format("{} input {} never reaches {} (function \"{}\")", cell.name,
                                                     pin, output->name, output->function));
        }

        for (const auto& timing : output->timings) {
            const std::string& type = timing.timing_type;
            const std::string& sense = timing.timing_sense;
            auto where = [&] { return fmt::format("{} {} to {}", cell.name, timing.related_pin, output->name); };
            bool enable = type == "three_state_enable";
            bool disable = type == "three_state_disable";
            if (type != "combinational" && !enable && !disable)
                throw std::runtime_error(fmt::format("{}: timing_type {} is not built in this release", where(), type));
            if ((enable || disable) && !three_state)
                throw std::runtime_error(fmt::format("{}: {} on an output with no three_state", where(), type));
            if (sense != "positive_unate" && sense != "negative_unate" && sense != "non_unate")
                throw std::runtime_error(fmt::format("{}: unknown timing_sense {}", where(), sense));

            auto states = (enable || disable) ? enabling_states(*three_state, timing.related_pin, inputs)
                                              : sensitising_states(function, timing.related_pin, inputs,
                                                                   three_state.get());

            for (Edge output_edge : {Edge::rise, Edge::fall}) {
                ArcEdge arc;
                arc.output_pin   = output->name;
                arc.related_pin  = timing.related_pin;
                arc.timing_sense = sense;
                arc.timing_type  = type;
                arc.output_edge  = output_edge;
                arc.timing       = &timing;
                arc.loads        = external_loads(cell.name, *output, timing);

                for (const auto& state : states) {
                    if (enable || disable) {
                        // The pin edge that enables, or disables, in this state
                        bool disables_high = state.sense == "positive_unate";
                        Edge enabling = disables_high ? Edge::fall : Edge::rise;
                        Edge input_edge = enable ? enabling : (enabling == Edge::rise ? Edge::fall : Edge::rise);
                        auto levels = state.levels;
                        levels[timing.related_pin] = !disables_high;
                        bool driven_high = function.eval(levels);
                        bool wanted = enable ? output_edge == Edge::rise : output_edge == Edge::fall;
                        if (driven_high != wanted)
                            continue;
                        // positive_unate: the pin's rising edge enables, or disables
                        if (sense != "non_unate" && (sense == "positive_unate") != (input_edge == Edge::rise))
                            continue;
                        arc.driven_high = driven_high;
                        arc.states.push_back({state, input_edge});
                    } else if (sense == "non_unate" || state.sense == sense) {
                        // Each kit group is filled only from states of its own sense
                        arc.states.push_back({state, input_edge_for(state.sense, output_edge)});
                    }
                }
                if (arc.states.empty())
                    throw std::runtime_error(fmt::format("{}: no side state gives {} {}", where(), sense,
                                                         edge_name(output_edge)));
                arcs.push_back(arc);
            }
        }
    }
    return arcs;
}

std::string unsupported_reason(const kit::KitCell& cell)
{
    for (const auto* output : cell.outputs()) {
        for (const auto& timing : output->timings) {
            const std::string& type = timing.timing_type;
            if (type != "combinational" && type != "three_state_enable" && type != "three_state_disable")
                return fmt::format("timing_type {} is not built in this release", type);
            // States are not filtered by a when condition, so such a group would be filled wrongly
            if (!timing.when.empty())
                return fmt::format("the {} group with when \"{}\" is not built in this release",
                                   timing.related_pin, timing.when);
        }
    }
    if (cell.outputs().size() != 1)
        return "cells with other than one output are not built in this release";
    return "";
}

}  // namespace bm::characterise
