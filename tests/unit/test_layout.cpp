// ============================================================================
// test_layout.cpp   failures of the Magic extraction run
// ============================================================================
#include <gtest/gtest.h>

#include <stdlib.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>

#include "bus/layout.h"
#include "kit_root.h"
#include "scratch.h"
#include "thrown.h"

namespace fs = std::filesystem;

namespace {

// Puts a folder first on PATH while the guard lives. extract_layout looks
// magic up on PATH itself, so the fake is found ahead of the real one.
class PathFirst {
public:
    explicit PathFirst(const fs::path& folder)
    {
        const char* path = std::getenv("PATH");
        had_path_ = path != nullptr;
        saved_ = path ? path : "";
        setenv("PATH", (folder.string() + ":" + saved_).c_str(), 1);
    }
    ~PathFirst()
    {
        if (had_path_)
            setenv("PATH", saved_.c_str(), 1);
        else
            unsetenv("PATH");
    }
    PathFirst(const PathFirst&) = delete;
    PathFirst& operator=(const PathFirst&) = delete;

private:
    bool        had_path_ = false;
    std::string saved_;
};

// Scratch folder with a fake magic in bin, running the shell body in the
// layout folder, and a layout folder holding a top.mag and nets b0 .. b3
struct FakeRun {
    fs::path root;
    fs::path layout;

    explicit FakeRun(const std::string& body)
    {
        root = fresh_folder("fake_magic");
        fs::create_directories(root / "bin");
        fs::path program = root / "bin" / "magic";
        {
            std::ofstream out(program);
            out << "#!/bin/sh\n" << body;
        }
        fs::permissions(program, fs::perms::owner_all | fs::perms::group_read | fs::perms::group_exec);

        layout = root / "layout";
        fs::create_directories(layout);
        for (const char* name : {"top", "b0", "b1", "b2", "b3"})
            std::ofstream(layout / (std::string(name) + ".mag")) << "magic\ntech sky130A\n<< end >>\n";
    }

    // Message of the extraction with the fake first on PATH
    std::string message() const
    {
        PathFirst guard(root / "bin");
        return thrown_message([&] { bm::bus::extract_layout(layout.string(), pdk_root()); });
    }
};

}  // namespace

TEST(BusLayout, MissingTopMagFails)
{
    fs::path folder = fresh_folder("no_top");
    std::string message = thrown_message([&] { bm::bus::extract_layout(folder.string(), pdk_root()); });
    EXPECT_TRUE(mentions(message, "no top.mag") && mentions(message, folder.string())) << message;
}

TEST(BusLayout, ErrorLineFromMagicFails)
{
    FakeRun run("echo 'Loading top'\necho 'Error: cell top has no extract style'\necho 'bus_extract finished'\n"
                "exit 0\n");
    std::string message = run.message();
    EXPECT_TRUE(mentions(message, "reported") && mentions(message, "cell top has no extract style")) << message;
}

TEST(BusLayout, ScriptThatStopsEarlyFails)
{
    FakeRun run("echo 'Loading top'\necho 'Extracting top into top.ext'\nexit 0\n");
    std::string message = run.message();
    EXPECT_TRUE(mentions(message, "stopped before the end of its script")) << message;
}

TEST(BusLayout, NonZeroExitFails)
{
    FakeRun run("echo 'bus_extract finished'\nexit 3\n");
    std::string message = run.message();
    EXPECT_TRUE(mentions(message, "exited with status 3")) << message;
}

TEST(BusLayout, MissingExtFails)
{
    FakeRun run("echo 'bus_extract finished'\nexit 0\n");
    std::string message = run.message();
    EXPECT_TRUE(mentions(message, "wrote no top.ext")) << message;
}

// The hand-written three-net .ext where the folder holds four nets
TEST(BusLayout, WrongNodesFail)
{
    std::string source = fs::absolute("tests/cases/ext/bus3.ext").string();
    FakeRun run("cp '" + source + "' top.ext\necho 'bus_extract finished'\nexit 0\n");
    std::string message = run.message();
    EXPECT_TRUE(mentions(message, "gave the nodes") && mentions(message, "b0 .. b3")) << message;
}

TEST(BusLayout, MissingWireCellFailsBeforeMagic)
{
    fs::path folder = fresh_folder("no_wire");
    std::ofstream(folder / "top.mag") << "magic\ntech sky130A\n<< end >>\n";
    std::string message = thrown_message([&] { bm::bus::extract_layout(folder.string(), pdk_root()); });
    EXPECT_TRUE(mentions(message, "no wire cell b0.mag")) << message;
    EXPECT_FALSE(fs::exists(folder / "magic.log"));
}
