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

// One arc edge: a kit timing group and the output edge it is timed on
struct ArcEdge {
    std::string                              output_pin;
    std::string                              related_pin;
    std::string                              timing_sense;
    std::string                              timing_type;
    Edge                                     output_edge = Edge::rise;
    Edge                                     input_edge  = Edge::rise;
    std::vector<std::map<std::string, bool>> side_states;   // levels of the other inputs
    const kit::KitTiming*                    timing = nullptr;
};

// Side states that make the related pin toggle the output, each classed by the
// sense it gives; positive_unate sensitises with output following the input
struct SideState {
    std::map<std::string, bool> levels;
    std::string                 sense;   // positive_unate or negative_unate
};
std::vector<SideState> sensitising_states(const LogicFunction& function,
                                          const std::string& related_pin,
                                          const std::vector<std::string>& inputs);

// Arc edges of a cell, in kit order, output rise before fall. Throws when a
// timing group has no state of its own sense, or names an unknown pin.
std::vector<ArcEdge> plan_arcs(const kit::KitCell& cell);

// Empty when this release can build the cell, else the reason it cannot
std::string unsupported_reason(const kit::KitCell& cell);

}  // namespace bm::characterise
