// ============================================================================
// test_disable_compare.cpp   disable candidate verdict on made-up figures
// ============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "char/disable_compare.h"
#include "thrown.h"

using namespace bm::characterise;

namespace {

constexpr double ps = 1e-12;

// Release of 40 ps (0 to Z) and 25 ps (1 to Z) net of the switch move at
// every point, and each candidate at the given ratios of it
DisableComparison comparison(const std::vector<std::array<double, 2>>& ratios, int points = 3)
{
    DisableComparison result;
    for (int index = 0; index < points; ++index) {
        DisablePoint point;
        point.slew = 0.01 * (index + 1);
        point.load = 0.0032303;
        point.release[0] = {0.1, 60 * ps, 20 * ps};
        point.release[1] = {1.2, 50 * ps, 25 * ps};
        for (const auto& ratio : ratios)
            point.delay.push_back({ratio[0] * point.release[0].net(), ratio[1] * point.release[1].net()});
        result.points.push_back(point);
    }
    return result;
}

}  // namespace

// The band is inclusive; a ratio just past either end fails on either edge,
// as a miss of the band at the first point
TEST(DisableVerdict, BandJustInsideAndJustPast)
{
    for (int edge = 0; edge < 2; ++edge) {
        for (double ratio : {0.8, 1.6, 0.8001, 1.5999}) {
            std::array<double, 2> pair{1.2, 1.2};
            pair[edge] = ratio;
            CandidateVerdict verdict = judge_candidate(comparison({pair}), 0);
            EXPECT_TRUE(verdict.pass) << edge << " " << ratio;
            EXPECT_EQ(verdict.miss, DisableMiss::none);
        }
        for (double ratio : {0.7999, 1.6001}) {
            std::array<double, 2> pair{1.2, 1.2};
            pair[edge] = ratio;
            CandidateVerdict verdict = judge_candidate(comparison({pair}), 0);
            EXPECT_FALSE(verdict.pass) << edge << " " << ratio;
            EXPECT_TRUE(mentions(verdict.reason, "outside 0.8 to 1.6")) << verdict.reason;
            EXPECT_EQ(verdict.miss, DisableMiss::band);
            EXPECT_EQ(verdict.point, 0u);
        }
    }
}

// The release orders 0 to Z above 1 to Z (40 against 25 ps); a candidate in
// the band with the other order fails, at one point of three as well (the
// miss names that point), and the same holds with the release's order reversed
TEST(DisableVerdict, EdgeOrderInBothSenses)
{
    EXPECT_TRUE(judge_candidate(comparison({{1.0, 1.0}}), 0).pass);
    CandidateVerdict flipped = judge_candidate(comparison({{0.8, 1.52}}), 0);   // 32 against 38 ps
    EXPECT_FALSE(flipped.pass);
    EXPECT_TRUE(mentions(flipped.reason, "order")) << flipped.reason;
    EXPECT_EQ(flipped.miss, DisableMiss::order);
    EXPECT_EQ(flipped.point, 0u);

    DisableComparison one_point = comparison({{1.0, 1.0}});
    one_point.points[1].delay[0] = {34 * ps, 38 * ps};
    CandidateVerdict second = judge_candidate(one_point, 0);
    EXPECT_FALSE(second.pass);
    EXPECT_EQ(second.miss, DisableMiss::order);
    EXPECT_EQ(second.point, 1u);

    // Release 25 ps (0 to Z) and 40 ps (1 to Z)
    DisableComparison reversed = comparison({{1.0, 1.0}});
    for (auto& point : reversed.points) {
        std::swap(point.release[0], point.release[1]);
        point.delay[0] = {30 * ps, 34 * ps};
    }
    EXPECT_TRUE(judge_candidate(reversed, 0).pass);
    for (auto& point : reversed.points)
        point.delay[0] = {36 * ps, 34 * ps};
    EXPECT_FALSE(judge_candidate(reversed, 0).pass);
}

// A release that comes before the threshold gives no ratio, and the miss is
// the release's at the last point
TEST(DisableVerdict, ReleaseNotPositiveFails)
{
    DisableComparison result = comparison({{1.0, 1.0}});
    result.points[2].release[1].release = 20 * ps;
    CandidateVerdict verdict = judge_candidate(result, 0);
    EXPECT_FALSE(verdict.pass);
    EXPECT_TRUE(mentions(verdict.reason, "not positive")) << verdict.reason;
    EXPECT_EQ(verdict.miss, DisableMiss::release);
    EXPECT_EQ(verdict.point, 2u);
}

// The first candidate that passes, whichever of two passing ones comes first
TEST(DisableVerdict, FirstPassingInBothOrders)
{
    EXPECT_EQ(first_passing(comparison({{2.0, 1.0}, {1.0, 1.0}, {1.1, 1.2}})), 1);
    EXPECT_EQ(first_passing(comparison({{1.1, 1.2}, {1.0, 1.0}, {2.0, 1.0}})), 0);
    EXPECT_EQ(first_passing(comparison({{2.0, 1.0}, {0.5, 1.0}, {1.0, 0.5}})), -1);
}

TEST(DisableVerdict, MissingOrGarbledFiguresFail)
{
    DisableComparison empty;
    EXPECT_THROW(judge_candidate(empty, 0), std::runtime_error);
    EXPECT_THROW(first_passing(empty), std::runtime_error);
    EXPECT_THROW(judge_candidate(comparison({{1.0, 1.0}}), 1), std::runtime_error);

    DisableComparison garbled = comparison({{1.0, 1.0}});
    garbled.points[1].delay[0][1] = NAN;
    EXPECT_THROW(judge_candidate(garbled, 0), std::runtime_error);
}

// The disable arcs are written only with the characterised candidate first
TEST(DisableVerdict, ArcsLeftOutUnlessTheCharacterisedCandidatePasses)
{
    EXPECT_EQ(std::string(characterised_disable.name), "hold_mid");
    EXPECT_EQ(disable_left_out(comparison({{1.0, 1.0}, {1.0, 1.0}, {1.0, 1.0}})),
              "the first candidate that passes is hold_near_rail, and the tables are of hold_mid");
    EXPECT_EQ(disable_left_out(comparison({{2.0, 1.0}, {2.0, 1.0}, {1.0, 1.0}})), "");
    EXPECT_TRUE(mentions(disable_left_out(comparison({{2.0, 1.0}, {2.0, 1.0}, {2.0, 1.0}})), "no disable candidate"));

    DisableComparison failed;
    failed.error = "release job: ngspice exited";
    EXPECT_TRUE(mentions(disable_left_out(failed), "ngspice exited"));
}
