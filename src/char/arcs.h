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
// With a three_state function, a state that disables the output at either
// level of the related pin is left out.
std::vector<SideState> sensitising_states(const LogicFunction& function,
                                          const std::string& related_pin,
                                          const std::vector<std::string>& inputs,
                                          const LogicFunction* three_state = nullptr);

// Side states in which the related pin toggles a three_state function, so
// the pin enables and disables the output. The sense is that of the
// three_state function: positive_unate when a rising pin disables.
std::vector<SideState> enabling_states(const LogicFunction& three_state, const std::string& related_pin,
                                       const std::vector<std::string>& inputs);

// Input edge that gives an output edge under a state's sense
Edge input_edge_for(const std::string& sense, Edge output_edge);

// One arc edge: a kit timing group, the output edge it is timed on and the
// states that fill it, each with its own input edge
struct ArcState {
    SideState state;
    Edge      input_edge = Edge::rise;
};
// The output level a three-state arc edge drives or leaves: cell_rise of an
// enable arc ends high and of a disable arc starts low (0 to Z)
struct ArcEdge {
    std::string           output_pin;
    std::string           related_pin;
    std::string           timing_sense;
    std::string           timing_type;   // combinational, three_state_enable or three_state_disable
    Edge                  output_edge = Edge::rise;
    bool                  driven_high = false;   // three-state arcs: Z's driven level in the state
    std::vector<ArcState> states;
    const kit::KitTiming* timing = nullptr;
    std::vector<double>   loads;         // capacitors put on the output pin
};

// The capacitors a bench puts on the output: the kit's index, the whole net,
// less the pin's own capacitance that the kit wrote. Throws unless each is
// positive.
std::vector<double> external_loads(const std::string& cell, const kit::KitPin& output,
                                   const kit::KitTiming& timing);

// Side levels as text, such as "A0=0 A1=1", or "-" where there are none
std::string state_text(const std::map<std::string, bool>& levels);

// Arc edges of a cell, in kit order, output rise before fall. A unate group
// takes the states of its own sense and a non_unate group takes every state;
// a combinational group of a three-state output only states that keep it
// enabled. A three_state_enable group takes the states whose driven level
// is the output edge's final level, and a three_state_disable group those
// whose driven level is the edge's first level (cell_rise is 0 to Z).
// Throws when an input never reaches the output, when a group has no state
// of its own sense, or when a pin is unknown.
std::vector<ArcEdge> plan_arcs(const kit::KitCell& cell);

// Empty when this release can build the cell, else the reason it cannot
std::string unsupported_reason(const kit::KitCell& cell);

}  // namespace bm::characterise
