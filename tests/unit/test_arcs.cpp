// ============================================================================
// test_arcs.cpp   function strings, side states and arc plans
// ============================================================================
#include <gtest/gtest.h>

#include "char/arcs.h"
#include "inverter_cell.h"
#include "logic_cell.h"
#include "thrown.h"

using namespace bm::characterise;

TEST(Function, OperatorsAndPrecedence)
{
    LogicFunction inverter("(!A)");
    EXPECT_TRUE(inverter.eval({{"A", false}}));
    EXPECT_FALSE(inverter.eval({{"A", true}}));

    // AND binds tighter than OR, and a space is an AND
    LogicFunction mixed("A1 A2 | B1'");
    EXPECT_TRUE(mixed.eval({{"A1", true}, {"A2", true}, {"B1", true}}));
    EXPECT_FALSE(mixed.eval({{"A1", true}, {"A2", false}, {"B1", true}}));
    EXPECT_TRUE(mixed.eval({{"A1", false}, {"A2", false}, {"B1", false}}));

    LogicFunction exclusive("A^B");
    EXPECT_TRUE(exclusive.eval({{"A", true}, {"B", false}}));
    EXPECT_FALSE(exclusive.eval({{"A", true}, {"B", true}}));
}

TEST(Function, GarbledAndMissingStringsFail)
{
    EXPECT_THROW(LogicFunction("(!A"), std::runtime_error);
    EXPECT_THROW(LogicFunction("A & "), std::runtime_error);
    EXPECT_THROW(LogicFunction("A $ B"), std::runtime_error);
    EXPECT_THROW(LogicFunction(""), std::runtime_error);
    EXPECT_THROW(LogicFunction("(!A)").eval({}), std::runtime_error);
}

TEST(SideStates, InverterHasOneNegativeState)
{
    auto states = sensitising_states(LogicFunction("(!A)"), "A", {"A"});
    ASSERT_EQ(states.size(), 1u);
    EXPECT_EQ(states[0].sense, "negative_unate");
    EXPECT_TRUE(states[0].levels.empty());
}

TEST(SideStates, MuxSelectHasOneStateOfEachSense)
{
    auto states = sensitising_states(LogicFunction("(!A0&!S) | (!A1&S)"), "S", {"A0", "A1", "S"});
    ASSERT_EQ(states.size(), 2u);
    for (const auto& state : states) {
        // A0 high, A1 low: S rising moves Y from 0 to 1
        bool a0 = state.levels.at("A0");
        EXPECT_NE(a0, state.levels.at("A1"));
        EXPECT_EQ(state.sense, a0 ? "positive_unate" : "negative_unate");
    }
}

TEST(ArcPlan, InverterEdges)
{
    bm::kit::KitCell cell = inverter_cell("inv");

    auto arcs = plan_arcs(cell);
    ASSERT_EQ(arcs.size(), 2u);
    EXPECT_EQ(arcs[0].output_edge, Edge::rise);
    EXPECT_EQ(arcs[0].states.at(0).input_edge, Edge::fall);
    EXPECT_EQ(arcs[1].output_edge, Edge::fall);
    EXPECT_EQ(arcs[1].states.at(0).input_edge, Edge::rise);
    EXPECT_EQ(unsupported_reason(cell), "");

    // A sense the function cannot give fails
    cell.pins[1].timings[0].timing_sense = "positive_unate";
    EXPECT_THROW(plan_arcs(cell), std::runtime_error);

    // A function naming a pin that is not an input fails
    cell.pins[1].timings[0].timing_sense = "negative_unate";
    cell.pins[1].function = "(!B)";
    EXPECT_THROW(plan_arcs(cell), std::runtime_error);
}

TEST(SideStates, AndOrInvertB1HasThreeNegativeStates)
{
    auto cell = a21oi_cell();
    auto states = sensitising_states(LogicFunction(cell.pin("Y")->function), "B1", {"A1", "A2", "B1"});
    ASSERT_EQ(states.size(), 3u);
    for (const auto& state : states) {
        EXPECT_EQ(state.sense, "negative_unate");
        EXPECT_FALSE(state.levels.at("A1") && state.levels.at("A2"));
    }

    // A1 and A2 each have the one state A other = 1, B1 = 0
    for (const auto& [pin, other] : {std::pair<std::string, std::string>{"A1", "A2"}, {"A2", "A1"}}) {
        auto single = sensitising_states(LogicFunction(cell.pin("Y")->function), pin, {"A1", "A2", "B1"});
        ASSERT_EQ(single.size(), 1u) << pin;
        EXPECT_TRUE(single[0].levels.at(other));
        EXPECT_FALSE(single[0].levels.at("B1"));
    }
}

TEST(ArcPlan, EachMuxSelectGroupTakesItsOwnStateAndEdge)
{
    auto arcs = plan_arcs(mux2i_cell());
    ASSERT_EQ(arcs.size(), 8u);
    int select_falls = 0;
    for (const auto& arc : arcs) {
        if (arc.related_pin != "S")
            continue;
        ASSERT_EQ(arc.states.size(), 1u);
        const auto& levels = arc.states[0].state.levels;
        EXPECT_EQ(arc.states[0].state.sense, arc.timing_sense);
        if (arc.output_edge != Edge::fall)
            continue;
        ++select_falls;

        // Y falls on S rising with A0 = 0, A1 = 1, and on S falling with A0 = 1, A1 = 0
        if (arc.timing_sense == "negative_unate") {
            EXPECT_EQ(arc.states[0].input_edge, Edge::rise);
            EXPECT_FALSE(levels.at("A0"));
            EXPECT_TRUE(levels.at("A1"));
        } else {
            EXPECT_EQ(arc.states[0].input_edge, Edge::fall);
            EXPECT_TRUE(levels.at("A0"));
            EXPECT_FALSE(levels.at("A1"));
        }
    }
    EXPECT_EQ(select_falls, 2);

    // A0 is sensitised by S = 0 whatever A1 holds
    ASSERT_EQ(arcs[0].related_pin, "A0");
    EXPECT_EQ(arcs[0].states.size(), 2u);
    for (const auto& state : arcs[0].states)
        EXPECT_FALSE(state.state.levels.at("S"));
}

TEST(ArcPlan, AndOrInvertEdgesAndStateCounts)
{
    auto cell = a21oi_cell();
    auto arcs = plan_arcs(cell);
    ASSERT_EQ(arcs.size(), 6u);
    for (const auto& arc : arcs) {
        EXPECT_EQ(arc.states.size(), arc.related_pin == "B1" ? 3u : 1u) << arc.related_pin;
        for (const auto& state : arc.states)
            EXPECT_EQ(state.input_edge, arc.output_edge == Edge::rise ? Edge::fall : Edge::rise);
    }
    EXPECT_EQ(unsupported_reason(cell), "");
}

TEST(ArcPlan, NonUnateGroupTakesStatesOfBothSenses)
{
    auto arcs = plan_arcs(logic_cell("xor", {"A", "B"}, "A^B", {{"A", "non_unate"}, {"B", "non_unate"}}));
    ASSERT_EQ(arcs.size(), 4u);
    for (const auto& arc : arcs) {
        ASSERT_EQ(arc.states.size(), 2u);
        EXPECT_NE(arc.states[0].state.sense, arc.states[1].state.sense);
        EXPECT_NE(arc.states[0].input_edge, arc.states[1].input_edge);
    }
}

TEST(ArcPlan, MissingGarbledAndUnreachingFunctionsFail)
{
    auto missing = a21oi_cell();
    missing.pins.back().function = "";
    EXPECT_TRUE(mentions(thrown_message([&] { plan_arcs(missing); }), "no function"));

    auto garbled = a21oi_cell();
    garbled.pins.back().function = "(!A1&!B1) | (!A2&";
    EXPECT_TRUE(mentions(thrown_message([&] { plan_arcs(garbled); }), "function"));

    // B1 is an input that the function never lets through
    auto blind = logic_cell("blind", {"A1", "B1"}, "(!A1) | (A1 & B1 & !B1)", {{"A1", "negative_unate"}});
    std::string message = thrown_message([&] { plan_arcs(blind); });
    EXPECT_TRUE(mentions(message, "input B1 never reaches Y")) << message;
    auto absent = logic_cell("absent", {"A1", "B1"}, "(!A1)", {{"A1", "negative_unate"}});
    message = thrown_message([&] { plan_arcs(absent); });
    EXPECT_TRUE(mentions(message, "input B1 never reaches Y")) << message;

    auto unknown = logic_cell("unknown", {"A"}, "(!A)", {{"A", "negative_unate"}});
    unknown.pins.back().timings[0].timing_sense = "rising_edge";
    EXPECT_TRUE(mentions(thrown_message([&] { plan_arcs(unknown); }), "rising_edge"));
}

TEST(ArcPlan, GroupWithAWhenConditionIsRefused)
{
    auto cell = mux2i_cell();
    EXPECT_EQ(unsupported_reason(cell), "");
    cell.pins.back().timings[2].when = "!A0&A1";
    EXPECT_TRUE(mentions(unsupported_reason(cell), "when"));
}

// A bench puts the kit's index less the pin's own capacitance on the output.
// A capacitance that reaches the first index leaves nothing to simulate, and
// fails before any run.
TEST(ArcPlan, LoadsAreTheIndexLessTheOwnCapacitance)
{
    auto cell = inverter_cell("own", {0.01, 1.5}, {0.0032303, 0.0108496, 0.134576});
    for (const auto& arc : plan_arcs(cell))
        EXPECT_EQ(arc.loads, cell.pins.back().timings.front().load_index);

    cell.pins.back().capacitance = 0.0027303;
    for (const auto& arc : plan_arcs(cell)) {
        ASSERT_EQ(arc.loads.size(), 3u);
        EXPECT_NEAR(arc.loads[0], 0.0005, 1e-15);
        EXPECT_NEAR(arc.loads[1], 0.0081193, 1e-15);
        EXPECT_NEAR(arc.loads[2], 0.1318457, 1e-15);
    }

    cell.pins.back().capacitance = 0.0032303 * (1 - 1e-9);
    EXPECT_GT(plan_arcs(cell).front().loads.front(), 0);
    for (double share : {1.0, 1 + 1e-9}) {
        cell.pins.back().capacitance = 0.0032303 * share;
        std::string message = thrown_message([&] { plan_arcs(cell); });
        EXPECT_TRUE(mentions(message, "own A to Y: load index 0.0032303")) << message;
        EXPECT_TRUE(mentions(message, "leaves no capacitor to simulate")) << message;
    }
}
