// ============================================================================
// test_bus_golden.cpp   report of a small bus against its committed text
// ============================================================================
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "bus/bus.h"
#include "scratch.h"
#include "small_bus.h"

namespace fs = std::filesystem;

namespace {

const fs::path golden_path = fs::path(BAY_MILLER_SOURCE_DIR) / "tests" / "cases" / "bus" / "golden_3b_300um.txt";

const char* const golden_header =
    "# Expected report of bay-miller bus --bits 3 --length 300um --jobs 1 --lib samples/lib, the rest default.\n"
    "# Generated file: BAY_MILLER_WRITE_GOLDEN=1 unit_tests --gtest_filter=BusGolden.* writes it from a fresh run.\n"
    "# Section 14 (run count, load count and seconds) depends on timing and the cache, and is not compared.\n";

std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line))
        lines.push_back(line);
    return lines;
}

// The report with section 14's body replaced and the header comments dropped
std::vector<std::string> comparable(const std::string& text)
{
    std::vector<std::string> kept;
    bool in_cost = false;
    for (const auto& line : lines_of(text)) {
        if (!line.empty() && line[0] == '#')
            continue;
        if (line == "14. Cost") {
            in_cost = true;
            kept.push_back(line);
            kept.push_back("(not compared)");
            continue;
        }
        if (in_cost && line.compare(0, 4, "15. ") == 0)
            in_cost = false;
        if (in_cost && !line.empty())
            continue;
        kept.push_back(line);
    }
    return kept;
}

std::string read_text(const fs::path& path)
{
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace

TEST(BusGolden, ThreeBitsAt300um)
{
    fs::path folder = fresh_folder("bus_golden");
    bm::bus::BusSettings settings = small_bus(folder);
    ASSERT_EQ(bm::bus::run_bus(settings), 0);

    fs::path report = folder / "out" / "met2_3b_300um_min_tt_1v50_085C_buf_8_nand3_1" / "report.txt";
    ASSERT_TRUE(fs::is_regular_file(report));
    std::vector<std::string> fresh = comparable(read_text(report));

    const char* write = std::getenv("BAY_MILLER_WRITE_GOLDEN");
    if (write && std::string(write) == "1") {
        fs::create_directories(golden_path.parent_path());
        std::ofstream out(golden_path);
        out << golden_header;
        for (const auto& line : fresh)
            out << line << "\n";
        ASSERT_TRUE(out.good());
    }

    ASSERT_TRUE(fs::is_regular_file(golden_path)) << golden_path;
    std::vector<std::string> expected = comparable(read_text(golden_path));
    size_t count = std::max(fresh.size(), expected.size());
    int differences = 0;
    for (size_t index = 0; index < count && differences < 10; ++index) {
        std::string got = index < fresh.size() ? fresh[index] : "(no line)";
        std::string want = index < expected.size() ? expected[index] : "(no line)";
        if (got != want) {
            ++differences;
            ADD_FAILURE() << "report line " << index + 1 << "\n  expected: " << want << "\n  got:      " << got;
        }
    }
    EXPECT_EQ(fresh.size(), expected.size());
}

TEST(BusGolden, ComparisonCatchesAChangedFigure)
{
    std::string text = "1. Geometry\nwires 3\n14. Cost\n71 runs, 88.1 s\n\n15. Verdict\nnone\n";
    std::string other = "1. Geometry\nwires 3\n14. Cost\n70 runs, 12.0 s\n\n15. Verdict\nnone\n";
    EXPECT_EQ(comparable(text), comparable(other));

    std::string changed = "1. Geometry\nwires 4\n14. Cost\n71 runs, 88.1 s\n\n15. Verdict\nnone\n";
    EXPECT_NE(comparable(text), comparable(changed));
    std::string verdict = "1. Geometry\nwires 3\n14. Cost\n71 runs, 88.1 s\n\n15. Verdict\n1 failure\n";
    EXPECT_NE(comparable(text), comparable(verdict));
}
