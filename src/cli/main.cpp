// ============================================================================
// main.cpp   bay-miller command line
// ============================================================================
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <string>

#include <CLI/CLI.hpp>

#include "char/characterise.h"

namespace {

std::string cache_folder()
{
    const char* folder = std::getenv("BAY_MILLER_CACHE");
    return folder && *folder ? folder : "build/cache";
}

}  // namespace

int main(int argc, char** argv)
{
    CLI::App app{"bay-miller: sky130_fd_sc_hd driver characterisation and switch-factor bus models"};
    app.require_subcommand(1);

    // char
    bm::characterise::CharSettings char_settings;
    int jobs = 2;
    auto* char_command = app.add_subcommand("char", "characterise cells at a corner into Liberty");
    char_command->add_option("--cells", char_settings.cells_file, "file with one cell name a line")->required();
    char_command->add_option("--corner", char_settings.corner, "corner, e.g. tt_1v50_085C")->required();
    char_command->add_option("--out", char_settings.out_dir, "output folder")->required();
    char_command->add_option("--jobs", jobs, "ngspice workers")->check(CLI::PositiveNumber);

    // bus and check
    auto* bus_command = app.add_subcommand("bus", "decoupled min and max SPEF of a coupled bus");
    bus_command->allow_extras();
    auto* check_command = app.add_subcommand("check", "OpenSTA paths against coupled ngspice runs");
    check_command->allow_extras();

    CLI11_PARSE(app, argc, argv);

    try {
        if (char_command->parsed()) {
            char_settings.pool.workers = jobs;
            char_settings.pool.cache_folder = cache_folder();
            return bm::characterise::run_char(char_settings);
        }
        std::fprintf(stderr, "bay-miller %s: not built in this release (see signoff/pending)\n",
                     bus_command->parsed() ? "bus" : "check");
        return 3;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "bay-miller: %s\n", error.what());
        return 1;
    }
}
