// ============================================================================
// arcs.h   Liberty functions and the arcs a cell is timed on
// ============================================================================
#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

#include "kit/kit_library.h"

namespace bm::characterise {

// Liberty function string: ! and ' invert, ^ is XOR, & * or a space is AND,
// | + is OR, with that precedence; 0 and 1 are constants
class LogicFunction {
public:
    explicit LogicFunction(const std::string& text);
    bool                            eval(const std::map<std::string, bool>& levels) const;
    const std::vector<std::string>& variables() const { return variables_; }
    const std::string&              text() const { return text_; }

    struct Node;

private:
    std::string              text_;
    std::vector<std::string> variables_;
    std::shared_ptr<Node>    root_;
};

enum class Edge { rise, fall };
const char* edge_name(Edge edge);

// Side states that make the related pin toggle the output, each classed by the
// sense it gives; positive_unate sensitises with output following the input
struct SideState {
    std::map<std::string, bool> levels;
    std::string                 sense;   // positive_unate or negative_unate
};
std::vector<SideState> sensitising_states(const LogicFunction& function,
                                          const std::string& related_pin,
                                          const std::vector<std::string>& inputs);

// Input edge that gives an output edge under a state's sense
Edge input_edge_for(const std::string& sense, Edge output_edge);

// One arc edge: a kit timing group, the output edge it is timed on and the
// states that fill it, each with its own input edge
struct ArcState {
    SideState state;
    Edge      input_edge = Edge::rise;
};
struct ArcEdge {
    std::string           output_pin;
    std::string           related_pin;
    std::string           timing_sense;
    std::string           timing_type;
    Edge                  output_edge = Edge::rise;
    std::vector<ArcState> states;
    const kit::KitTiming* timing = nullptr;
};

// Side levels as text, such as "A0=0 A1=1", or "-" where there are none
std::string state_text(const std::map<std::string, bool>& levels);

// Arc edges of a cell, in kit order, output rise before fall. A unate group
// takes the states of its own sense and a non_unate group takes every state.
// Throws when an input never reaches the output, when a group has no state
// of its own sense, or when a pin is unknown.
std::vector<ArcEdge> plan_arcs(const kit::KitCell& cell);

// Empty when this release can build the cell, else the reason it cannot
std::string unsupported_reason(const kit::KitCell& cell);

}  // namespace bm::characterise
