// ============================================================================
// hand_sums.cpp   hand sums of a bus net against its extraction
// ============================================================================
#include "bus/hand_sums.h"

#include <cmath>
#include <stdexcept>
#include <vector>

#include <fmt/format.h>

#include "kit/magic_tech.h"

namespace bm::bus {

namespace {

constexpr double aF = 1e-18;

// Share of an edge's fringe that lands within distance d of the edge, for a
// facing layer across a dielectric of thickness h
double fringe_share(double distance_um, double gap_um)
{
    return 2 / M_PI * std::atan(distance_um / gap_um);
}

const ExtractedNet* find_net(const Extraction& extraction, const std::string& name)
{
    for (const auto& net : extraction.nets)
        if (net.name == name)
            return &net;
    return nullptr;
}

}  // namespace

// ============================================================================
// Hand sums
// ============================================================================

// Ground counts the wire's area over the lines below, under the lines above
// and over the substrate between, and the fringe of every edge facing the
// wire (its own two and those of the crossing lines), each edge taking the
// share 2/pi atan(d / h) of the tech file's value, for d the clear distance
// to the next shape on its own layer and h the dielectric between the two
// layers. The wire's ends and corners and any field past the next shape are
// left out.
HandSums hand_sums(const BusGeometry& geometry, const std::string& tech_path)
{
    const kit::LayerRules& rules = geometry.rules;
    double width = geometry.width_um;
    double length = geometry.length_um;
    double spacing = geometry.pitch_um - width;
    if (!(width > 0) || !(length > 0) || !(spacing > 0) || !(rules.sheet_ohm > 0))
        throw std::runtime_error(fmt::format("bus {}: width {} um, length {} um, pitch {} um and sheet resistance "
                                             "{} ohm do not make separate wires", geometry.name, width, length,
                                             geometry.pitch_um, rules.sheet_ohm));
    if (!(rules.below_width_um > 0) || !(rules.below_pitch_um > rules.below_width_um)
        || !(rules.above_width_um > 0) || !(rules.above_pitch_um > rules.above_width_um))
        throw std::runtime_error(fmt::format("layer rules of {} lack the pitch and width of {} or {}", rules.layer,
                                             rules.below, rules.above));

    kit::WireCapacitance caps = kit::read_wire_capacitance(tech_path, rules.layer);
    if (caps.below != rules.below || caps.above != rules.above)
        throw std::runtime_error(fmt::format("{} lies between {} and {} in {}, not between {} and {}", rules.layer,
                                             caps.below, caps.above, tech_path, rules.below, rules.above));

    HandSums hand;
    hand.resistance = rules.sheet_ohm * length / width;
    hand.coupling = caps.sidewall * aF * length / (spacing + caps.sidewall_offset);

    // Cover of the crossing lines and the dielectric to each layer
    double below_cover = rules.below_width_um / rules.below_pitch_um;
    double above_cover = rules.above_width_um / rules.above_pitch_um;
    double below_gap = caps.height.bottom_um - caps.below_height.top_um();
    double above_gap = caps.above_height.bottom_um - caps.height.top_um();
    double substrate_gap = caps.height.bottom_um;

    // Area
    double area = width * length
                  * (caps.overlap_below * below_cover + caps.area * (1 - below_cover)
                     + caps.overlap_above * above_cover);

    // Own two edges, up to the neighbours
    double own_edges = 2 * length
                       * (caps.fringe_to_below * below_cover * fringe_share(spacing, below_gap)
                          + caps.perimeter * (1 - below_cover) * fringe_share(spacing, substrate_gap)
                          + caps.fringe_to_above * above_cover * fringe_share(spacing, above_gap));

    // Crossing line edges under and over the wire, up to the next line
    double below_edges = 2 * length / rules.below_pitch_um * width * caps.fringe_from_below
                         * fringe_share(rules.below_pitch_um - rules.below_width_um, below_gap);
    double above_edges = 2 * length / rules.above_pitch_um * width * caps.fringe_from_above
                         * fringe_share(rules.above_pitch_um - rules.above_width_um, above_gap);

    hand.ground = (area + own_edges + below_edges + above_edges) * aF;
    return hand;
}

// ============================================================================
// Comparison
// ============================================================================

HandComparison compare_with_hand_sums(const Extraction& extraction, const HandSums& hand, const std::string& net)
{
    // Inner net and its neighbours
    int bit = -1;
    size_t used = 0;
    if (net.size() > 1 && net[0] == 'b') {
        try {
            bit = std::stoi(net.substr(1), &used);
        } catch (const std::exception&) {
            bit = -1;
        }
    }
    if (bit < 1 || used + 1 != net.size())
        throw std::runtime_error(fmt::format("net {} is not an inner bus net b1 or above", net));
    std::string left = fmt::format("b{}", bit - 1);
    std::string right = fmt::format("b{}", bit + 1);
    const ExtractedNet* extracted = find_net(extraction, net);
    if (!extracted || !find_net(extraction, left) || !find_net(extraction, right))
        throw std::runtime_error(fmt::format("the extraction lacks {} or its neighbours {} and {}", net, left,
                                             right));
    if (!(hand.resistance > 0) || !(hand.ground > 0) || !(hand.coupling > 0))
        throw std::runtime_error(fmt::format("hand sums of {} are not positive", net));

    auto coupling = [&](const std::string& other) {
        double total = 0;
        bool found = false;
        for (const auto& record : extraction.couplings)
            if ((record.first == net && record.second == other) || (record.first == other && record.second == net)) {
                total += record.capacitance;
                found = true;
            }
        if (!found)
            throw std::runtime_error(fmt::format("the extraction has no coupling between {} and {}", net, other));
        return total;
    };

    // Ratios
    struct Figure {
        std::string name;
        double      extracted;
        double      hand;
        double      scale;
        const char* unit;
        double*     ratio;
    };
    HandComparison comparison;
    comparison.net = net;
    std::vector<Figure> figures = {
        {"resistance", extracted->resistance, hand.resistance, 1, "ohm", &comparison.resistance},
        {"ground", extracted->ground, hand.ground, 1e15, "fF", &comparison.ground},
        {"coupling to " + left, coupling(left), hand.coupling, 1e15, "fF", &comparison.left},
        {"coupling to " + right, coupling(right), hand.coupling, 1e15, "fF", &comparison.right},
    };
    std::string misses;
    for (const auto& figure : figures) {
        *figure.ratio = figure.extracted / figure.hand;
        if (*figure.ratio >= hand_sum_low && *figure.ratio <= hand_sum_high)
            continue;
        misses += fmt::format("{}{} extracted {:.6g} {} against hand sum {:.6g} {} (ratio {:.4f})",
                              misses.empty() ? "" : ", ", figure.name, figure.extracted * figure.scale, figure.unit,
                              figure.hand * figure.scale, figure.unit, *figure.ratio);
    }
    if (!misses.empty())
        throw std::runtime_error(fmt::format("net {} lies outside {} to {} times its hand sums: {}", net,
                                             hand_sum_low, hand_sum_high, misses));
    return comparison;
}

}  // namespace bm::bus
