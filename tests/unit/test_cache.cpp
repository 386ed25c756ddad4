// ============================================================================
// test_cache.cpp   point cache and included-file hash
// ============================================================================
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include "scratch.h"
#include "spice/cache.h"
#include "spice/deck.h"

namespace fs = std::filesystem;
using bm::spice::Cache;

namespace {

void write(const fs::path& path, const std::string& text)
{
    std::ofstream out(path, std::ios::binary);
    out << text;
}

}  // namespace

TEST(Cache, StoresAndLoads)
{
    Cache cache(fresh_folder("cache_store").string());
    std::string key = Cache::key("deck", "point", "includes", "ngspice-45");
    EXPECT_FALSE(cache.load(key));
    cache.store(key, {{"t_out", 1.25e-10}, {"v_end", 1e-9}});
    auto loaded = cache.load(key);
    ASSERT_TRUE(loaded);
    EXPECT_DOUBLE_EQ(loaded->at("t_out"), 1.25e-10);
}

TEST(Cache, GarbledEntryIsDeletedAndRecomputed)
{
    Cache cache(fresh_folder("cache_garbled").string());
    std::string key = Cache::key("deck", "point", "includes", "ngspice-45");
    cache.store(key, {{"t_out", 1.25e-10}});
    write(cache.path(key), "{\"key\": \"" + key + "\", \"measures\": {\"t_out\": ");

    EXPECT_FALSE(cache.load(key));
    EXPECT_FALSE(fs::exists(cache.path(key)));

    cache.store(key, {{"t_out", 2.5e-10}});
    EXPECT_DOUBLE_EQ(cache.load(key)->at("t_out"), 2.5e-10);
}

TEST(Cache, KeyFollowsEveryPart)
{
    std::string base = Cache::key("deck", "point", "includes", "ngspice-45");
    EXPECT_NE(base, Cache::key("deck ", "point", "includes", "ngspice-45"));
    EXPECT_NE(base, Cache::key("deck", "point2", "includes", "ngspice-45"));
    EXPECT_NE(base, Cache::key("deck", "point", "includes2", "ngspice-45"));
    EXPECT_NE(base, Cache::key("deck", "point", "includes", "ngspice-44"));
}

TEST(Cache, OneByteInAnIncludedModelChangesTheHash)
{
    fs::path folder = fresh_folder("cache_includes");
    write(folder / "models.lib", "* models\n.lib tt\n.include fet.spice\n.endl tt\n.lib ff\n.include other.spice\n.endl ff\n");
    write(folder / "fet.spice", ".model nfet nmos level=1 vto=0.45\n");
    std::string deck = "* deck\n.lib \"" + (folder / "models.lib").string() + "\" tt\n.end\n";

    std::string before = bm::spice::included_files_hash(deck, folder.string());
    write(folder / "fet.spice", ".model nfet nmos level=1 vto=0.46\n");
    std::string after = bm::spice::included_files_hash(deck, folder.string());
    EXPECT_NE(before, after);

    // other.spice lies in a section the deck does not load, so it may be absent
    EXPECT_FALSE(fs::exists(folder / "other.spice"));
}

TEST(Cache, MissingIncludedFileFails)
{
    fs::path folder = fresh_folder("cache_missing");
    std::string deck = "* deck\n.include \"" + (folder / "absent.spice").string() + "\"\n.end\n";
    EXPECT_THROW(bm::spice::included_files_hash(deck, folder.string()), std::runtime_error);
}

TEST(Deck, RenderRejectsUnknownAndUnusedKeys)
{
    EXPECT_EQ(bm::spice::render("a {{x}} b", {{"x", "1"}}), "a 1 b");
    EXPECT_THROW(bm::spice::render("a {{x}} b", {}), std::runtime_error);
    EXPECT_THROW(bm::spice::render("a {{x}} b", {{"x", "1"}, {"y", "2"}}), std::runtime_error);
    EXPECT_THROW(bm::spice::render("a {{x b", {{"x", "1"}}), std::runtime_error);
}
