// ============================================================================
// test_arcs.cpp   function strings, side states and arc plans
// ============================================================================
#include <gtest/gtest.h>

#include "char/arcs.h"
#include "inverter_cell.h"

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
    EXPECT_EQ(arcs[0].input_edge, Edge::fall);
    EXPECT_EQ(arcs[1].output_edge, Edge::fall);
    EXPECT_EQ(arcs[1].input_edge, Edge::rise);
    EXPECT_EQ(unsupported_reason(cell), "");

    // A sense the function cannot give fails
    cell.pins[1].timings[0].timing_sense = "positive_unate";
    EXPECT_THROW(plan_arcs(cell), std::runtime_error);

    // A function naming a pin that is not an input fails
    cell.pins[1].timings[0].timing_sense = "negative_unate";
    cell.pins[1].function = "(!B)";
    EXPECT_THROW(plan_arcs(cell), std::runtime_error);
}
