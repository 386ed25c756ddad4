// ============================================================================
// test_patterns.cpp   bus pattern table, pickers and skew rule
// ============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <string>

#include "bus/patterns.h"
#include "thrown.h"

using namespace bm::bus;

namespace {

constexpr double not_a_number = std::numeric_limits<double>::quiet_NaN();
constexpr double infinity     = std::numeric_limits<double>::infinity();

bool switches(Source source)
{
    return source != Source::held;
}

}  // namespace

// ----------------------------------------------------------------------------
// Table
// ----------------------------------------------------------------------------

TEST(PatternTable, ListsAndNames)
{
    ASSERT_EQ(delay_patterns().size(), 11u);
    EXPECT_EQ(delay_patterns().front(), Pattern::quiet);
    EXPECT_EQ(delay_patterns().back(), Pattern::out_of_phase_slow_fast);
    for (size_t i = 0; i < delay_patterns().size(); ++i)
        EXPECT_EQ(static_cast<size_t>(delay_patterns()[i]), i);

    ASSERT_EQ(glitch_patterns().size(), 2u);
    EXPECT_EQ(glitch_patterns()[0], Pattern::glitch);
    EXPECT_EQ(glitch_patterns()[1], Pattern::glitch_fast);

    EXPECT_STREQ(pattern_name(Pattern::quiet), "quiet");
    EXPECT_STREQ(pattern_name(Pattern::out_of_phase_fast_slow), "out_of_phase_fast_slow");
    EXPECT_STREQ(pattern_name(Pattern::in_phase_slow_fast), "in_phase_slow_fast");
    EXPECT_STREQ(pattern_name(Pattern::glitch_fast), "glitch_fast");
    EXPECT_STREQ(source_name(Source::held), "held");
    EXPECT_STREQ(source_name(Source::driver), "driver");
    EXPECT_STREQ(source_name(Source::fast), "fast");
    EXPECT_STREQ(source_name(Source::slow), "slow");
}

TEST(PatternTable, EveryDelayPatternButQuietSwitchesBothNeighbours)
{
    for (Pattern pattern : delay_patterns()) {
        bool quiet = pattern == Pattern::quiet;
        EXPECT_EQ(switches(left_source(pattern)), !quiet) << pattern_name(pattern);
        EXPECT_EQ(switches(right_source(pattern)), !quiet) << pattern_name(pattern);
        EXPECT_EQ(neighbour_sense(pattern) == 0, quiet) << pattern_name(pattern);
        EXPECT_EQ(boolean_switch_factor(pattern), neighbour_sense(pattern)) << pattern_name(pattern);
        EXPECT_FALSE(is_glitch(pattern)) << pattern_name(pattern);
    }
    EXPECT_EQ(left_source(Pattern::quiet), Source::held);
    EXPECT_EQ(right_source(Pattern::quiet), Source::held);
}

TEST(PatternTable, SourcesOfTheEqualPatterns)
{
    for (Pattern pattern : {Pattern::in_phase, Pattern::out_of_phase}) {
        EXPECT_EQ(left_source(pattern), Source::driver);
        EXPECT_EQ(right_source(pattern), Source::driver);
    }
    for (Pattern pattern : {Pattern::in_phase_fast, Pattern::out_of_phase_fast}) {
        EXPECT_EQ(left_source(pattern), Source::fast);
        EXPECT_EQ(right_source(pattern), Source::fast);
    }
    for (Pattern pattern : {Pattern::in_phase_slow, Pattern::out_of_phase_slow}) {
        EXPECT_EQ(left_source(pattern), Source::slow);
        EXPECT_EQ(right_source(pattern), Source::slow);
    }
}

TEST(PatternTable, MixedOrdersPutFastAndSlowOnTheirSides)
{
    for (Pattern pattern : {Pattern::in_phase_fast_slow, Pattern::out_of_phase_fast_slow}) {
        EXPECT_EQ(left_source(pattern), Source::fast) << pattern_name(pattern);
        EXPECT_EQ(right_source(pattern), Source::slow) << pattern_name(pattern);
    }
    for (Pattern pattern : {Pattern::in_phase_slow_fast, Pattern::out_of_phase_slow_fast}) {
        EXPECT_EQ(left_source(pattern), Source::slow) << pattern_name(pattern);
        EXPECT_EQ(right_source(pattern), Source::fast) << pattern_name(pattern);
    }
}

TEST(PatternTable, SensesAndSwitchFactors)
{
    EXPECT_EQ(boolean_switch_factor(Pattern::quiet), 0);
    for (Pattern pattern : {Pattern::in_phase, Pattern::in_phase_fast, Pattern::in_phase_slow,
                            Pattern::in_phase_fast_slow, Pattern::in_phase_slow_fast}) {
        EXPECT_EQ(neighbour_sense(pattern), 1) << pattern_name(pattern);
        EXPECT_EQ(boolean_switch_factor(pattern), 1) << pattern_name(pattern);
    }
    for (Pattern pattern : {Pattern::out_of_phase, Pattern::out_of_phase_fast, Pattern::out_of_phase_slow,
                            Pattern::out_of_phase_fast_slow, Pattern::out_of_phase_slow_fast}) {
        EXPECT_EQ(neighbour_sense(pattern), -1) << pattern_name(pattern);
        EXPECT_EQ(boolean_switch_factor(pattern), -1) << pattern_name(pattern);
    }
}

TEST(PatternTable, GlitchPatterns)
{
    EXPECT_EQ(left_source(Pattern::glitch), Source::driver);
    EXPECT_EQ(right_source(Pattern::glitch), Source::driver);
    EXPECT_EQ(left_source(Pattern::glitch_fast), Source::fast);
    EXPECT_EQ(right_source(Pattern::glitch_fast), Source::fast);
    for (Pattern pattern : glitch_patterns()) {
        EXPECT_TRUE(is_glitch(pattern));
        EXPECT_EQ(neighbour_sense(pattern), 1) << pattern_name(pattern);
        EXPECT_THROW(boolean_switch_factor(pattern), std::runtime_error) << pattern_name(pattern);
    }
}

// ----------------------------------------------------------------------------
// Pickers
// ----------------------------------------------------------------------------

TEST(PatternPicker, SmallestAndLargestAtEitherEnd)
{
    std::vector<PatternDelay> rising = {
        {Pattern::in_phase, 200e-12}, {Pattern::quiet, 500e-12}, {Pattern::out_of_phase_fast, 1400e-12}};
    EXPECT_EQ(fastest_pattern(rising), 0u);
    EXPECT_EQ(slowest_pattern(rising), 2u);

    std::vector<PatternDelay> falling(rising.rbegin(), rising.rend());
    EXPECT_EQ(fastest_pattern(falling), 2u);
    EXPECT_EQ(slowest_pattern(falling), 0u);
}

TEST(PatternPicker, ExtremesInTheMiddle)
{
    std::vector<PatternDelay> delays = {
        {Pattern::quiet, 500e-12}, {Pattern::in_phase, 200e-12}, {Pattern::out_of_phase, 900e-12}, {Pattern::in_phase_slow, 600e-12}};
    EXPECT_EQ(fastest_pattern(delays), 1u);
    EXPECT_EQ(slowest_pattern(delays), 2u);
}

TEST(PatternPicker, MixedOrdersInBothOrders)
{
    std::vector<PatternDelay> delays = {{Pattern::in_phase_fast_slow, 310e-12}, {Pattern::in_phase_slow_fast, 290e-12}};
    EXPECT_EQ(fastest_pattern(delays), 1u);
    EXPECT_EQ(slowest_pattern(delays), 0u);

    delays = {{Pattern::in_phase_slow_fast, 290e-12}, {Pattern::in_phase_fast_slow, 310e-12}};
    EXPECT_EQ(fastest_pattern(delays), 0u);
    EXPECT_EQ(slowest_pattern(delays), 1u);

    delays = {{Pattern::out_of_phase_slow_fast, 1200e-12}, {Pattern::out_of_phase_fast_slow, 1300e-12}};
    EXPECT_EQ(fastest_pattern(delays), 0u);
    EXPECT_EQ(slowest_pattern(delays), 1u);

    delays = {{Pattern::out_of_phase_fast_slow, 1300e-12}, {Pattern::out_of_phase_slow_fast, 1200e-12}};
    EXPECT_EQ(fastest_pattern(delays), 1u);
    EXPECT_EQ(slowest_pattern(delays), 0u);
}

TEST(PatternPicker, TieGoesToTheEarlierEntry)
{
    std::vector<PatternDelay> delays = {
        {Pattern::quiet, 400e-12}, {Pattern::in_phase, 250e-12}, {Pattern::in_phase_fast, 250e-12},
        {Pattern::out_of_phase, 800e-12}, {Pattern::out_of_phase_slow, 800e-12}};
    EXPECT_EQ(fastest_pattern(delays), 1u);
    EXPECT_EQ(slowest_pattern(delays), 3u);

    std::vector<PatternDelay> equal = {{Pattern::in_phase_slow, 300e-12}, {Pattern::in_phase_fast, 300e-12}};
    EXPECT_EQ(fastest_pattern(equal), 0u);
    EXPECT_EQ(slowest_pattern(equal), 0u);
}

TEST(PatternPicker, BadListsThrow)
{
    std::vector<PatternDelay> empty;
    std::vector<PatternDelay> glitch = {{Pattern::in_phase, 200e-12}, {Pattern::glitch_fast, 100e-12}};
    std::vector<PatternDelay> undefined = {{Pattern::in_phase, 200e-12}, {Pattern::out_of_phase, not_a_number}};
    std::vector<PatternDelay> endless = {{Pattern::out_of_phase, infinity}, {Pattern::in_phase, 200e-12}};
    for (const auto* delays : {&empty, &glitch, &undefined, &endless}) {
        EXPECT_THROW(fastest_pattern(*delays), std::runtime_error);
        EXPECT_THROW(slowest_pattern(*delays), std::runtime_error);
    }
    EXPECT_TRUE(mentions(thrown_message([&] { fastest_pattern(glitch); }), "glitch_fast"));
}

// ----------------------------------------------------------------------------
// Skew rule
// ----------------------------------------------------------------------------

TEST(SkewRule, FastAndSlowLimits)
{
    EXPECT_TRUE(skew_met(Source::fast, 0.79));
    EXPECT_FALSE(skew_met(Source::fast, 0.81));
    EXPECT_TRUE(skew_met(Source::slow, 1.51));
    EXPECT_FALSE(skew_met(Source::slow, 1.49));
}

TEST(SkewRule, HeldDriverAndBadRatiosThrow)
{
    EXPECT_THROW(skew_met(Source::held, 0.5), std::runtime_error);
    EXPECT_THROW(skew_met(Source::driver, 2.0), std::runtime_error);
    for (double ratio : {0.0, -0.5, not_a_number, infinity}) {
        EXPECT_THROW(skew_met(Source::fast, ratio), std::runtime_error) << ratio;
        EXPECT_THROW(skew_met(Source::slow, ratio), std::runtime_error) << ratio;
    }
}

// ----------------------------------------------------------------------------
// Slow source
// ----------------------------------------------------------------------------

// Worked by hand: 600 ps target, 1000 ohm wire, 300 fF on the wire, 2 fF load.
// ln 4 = 1.386294, 600 / 1.386294 = 432.809 ps, less 1000 x (150 + 2) fF =
// 280.809 ps, over 302 fF gives R = 929.830 ohm
TEST(SlowSource, ResistanceByHand)
{
    EXPECT_NEAR(slow_source_resistance(600e-12, 1000, 300e-15, 2e-15), 929.830, 0.001);
}

// The same wire alone gives 1.386294 x 152 ps = 210.717 ps, so 210 ps has no
// resistance and 211 ps needs (211 / 1.386294 - 152) ps / 302 fF = 0.677 ohm
TEST(SlowSource, TargetBelowTheWireAloneThrows)
{
    std::string message = thrown_message([] { slow_source_resistance(210e-12, 1000, 300e-15, 2e-15); });
    EXPECT_FALSE(message.empty());
    EXPECT_NEAR(slow_source_resistance(211e-12, 1000, 300e-15, 2e-15), 0.677, 0.001);
}

TEST(SlowSource, BadInputsThrow)
{
    for (double bad : {0.0, -1.0, not_a_number, infinity}) {
        EXPECT_THROW(slow_source_resistance(bad, 1000, 300e-15, 2e-15), std::runtime_error) << bad;
        EXPECT_THROW(slow_source_resistance(600e-12, bad, 300e-15, 2e-15), std::runtime_error) << bad;
        EXPECT_THROW(slow_source_resistance(600e-12, 1000, bad, 2e-15), std::runtime_error) << bad;
        EXPECT_THROW(slow_source_resistance(600e-12, 1000, 300e-15, bad), std::runtime_error) << bad;
    }
}

// ----------------------------------------------------------------------------
// Near ties of an extreme
// ----------------------------------------------------------------------------

// Band max(1% of 400 ps, 2 ps) = 4 ps about the fastest: 403.9 ps is in and
// 404.1 ps out; about a 100 ps extreme the 2 ps floor holds, so 101.9 ps is
// in and 102.1 ps out. The extreme is taken first and last.
TEST(PatternNearTies, JustInsideAndJustPastTheBand)
{
    std::vector<PatternDelay> delays = {{Pattern::in_phase_fast, 400e-12},
                                        {Pattern::in_phase, 403.9e-12},
                                        {Pattern::in_phase_slow, 404.1e-12}};
    EXPECT_EQ(near_extreme(delays, 0), (std::vector<size_t>{0, 1}));
    std::vector<PatternDelay> reversed(delays.rbegin(), delays.rend());
    EXPECT_EQ(near_extreme(reversed, 2), (std::vector<size_t>{1, 2}));

    std::vector<PatternDelay> short_delays = {{Pattern::quiet, 102.1e-12},
                                              {Pattern::in_phase, 101.9e-12},
                                              {Pattern::in_phase_fast, 100e-12}};
    EXPECT_EQ(near_extreme(short_delays, 2), (std::vector<size_t>{1, 2}));
}

TEST(PatternNearTies, BadInputsThrow)
{
    std::vector<PatternDelay> delays = {{Pattern::quiet, 400e-12}, {Pattern::in_phase, not_a_number}};
    EXPECT_THROW(near_extreme(delays, 0), std::runtime_error);
    EXPECT_THROW(near_extreme({{Pattern::quiet, 400e-12}}, 1), std::runtime_error);
}

// ----------------------------------------------------------------------------
// Skew along the wire
// ----------------------------------------------------------------------------

TEST(SkewAlongWire, JustInsideAndJustPastBothEdges)
{
    EXPECT_TRUE(skewed_along_wire(0.79));
    EXPECT_FALSE(skewed_along_wire(0.81));
    EXPECT_FALSE(skewed_along_wire(1.49));
    EXPECT_TRUE(skewed_along_wire(1.51));
    EXPECT_FALSE(skewed_along_wire(1.0));
    EXPECT_TRUE(skewed_along_wire(0.05));
    EXPECT_TRUE(skewed_along_wire(20.0));
}

// The band is open, so a ratio exactly at either limit is skewed
TEST(SkewAlongWire, LimitsThemselvesAreSkewed)
{
    EXPECT_TRUE(skewed_along_wire(0.8));
    EXPECT_TRUE(skewed_along_wire(1.5));
    EXPECT_TRUE(skewed_along_wire(fast_skew_limit));
    EXPECT_TRUE(skewed_along_wire(slow_skew_limit));
    EXPECT_FALSE(skewed_along_wire(std::nextafter(fast_skew_limit, 1.0)));
    EXPECT_FALSE(skewed_along_wire(std::nextafter(slow_skew_limit, 1.0)));
}

TEST(SkewAlongWire, BadRatiosThrow)
{
    for (double ratio : {0.0, -0.0, -0.5, -1.5, not_a_number, infinity, -infinity}) {
        std::string message = thrown_message([&] { skewed_along_wire(ratio); });
        EXPECT_TRUE(mentions(message, "finite and positive")) << ratio;
    }
}

// ----------------------------------------------------------------------------
// Names
// ----------------------------------------------------------------------------

TEST(PatternNames, EveryPatternRoundTrips)
{
    std::vector<Pattern> every = delay_patterns();
    every.insert(every.end(), glitch_patterns().begin(), glitch_patterns().end());
    ASSERT_EQ(every.size(), 13u);
    for (Pattern pattern : every)
        EXPECT_EQ(pattern_from_name(pattern_name(pattern)), pattern) << pattern_name(pattern);
}

TEST(PatternNames, UnknownNameThrows)
{
    for (const char* name : {"", "Quiet", "in_phase ", " in_phase", "in-phase", "glitch_slow", "in_phase_fast_fast"}) {
        std::string message = thrown_message([&] { pattern_from_name(name); });
        EXPECT_TRUE(mentions(message, std::string("'") + name + "'")) << name << ": " << message;
    }
}
