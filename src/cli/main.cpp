// ============================================================================
// main.cpp   bay-miller command line
// ============================================================================
#include <charconv>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <string>

#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include "bus/bus.h"
#include "bus/study_rule.h"
#include "bus/switch_factor.h"
#include "bus/layout.h"
#include "char/characterise.h"
#include "kit/printable.h"
#include "spice/interrupt.h"
#include "spice/session.h"

namespace {

std::string cache_folder()
{
    const char* folder = std::getenv("BAY_MILLER_CACHE");
    return folder && *folder ? folder : "build/cache";
}

// A whole number within its range, or a message that says what was given
CLI::Validator count(const std::string& what, int least, int most)
{
    return CLI::Validator(
        [what, least, most](std::string& text) -> std::string {
            int value = 0;
            const char* end = text.data() + text.size();
            auto [stop, error] = std::from_chars(text.data(), end, value);
            if (error == std::errc() && stop == end && value >= least && value <= most)
                return "";
            return fmt::format("takes a whole number of {} from {} to {}, not '{}'", what, least, most,
                               bm::kit::printable(text));
        },
        fmt::format("{}..{}", least, most));
}

// The tool's version and the ngspice it runs; a missing ngspice is an error
int print_version()
{
    std::printf("bay-miller %s\n", BAY_MILLER_VERSION);
    std::string path = bm::bus::find_program("ngspice");
    if (path.empty()) {
        std::printf("ngspice: not found on PATH\n");
        return 1;
    }
    try {
        std::string line = bm::spice::ngspice_version();
        line.erase(0, line.find_first_not_of("* "));
        std::printf("ngspice: %s (%s)\n", line.c_str(), path.c_str());
        return 0;
    } catch (const std::exception& error) {
        std::printf("ngspice: %s (%s)\n", error.what(), path.c_str());
        return 1;
    }
}

}  // namespace

int main(int argc, char** argv)
{
    // Before any thread, so every thread leaves SIGINT and SIGTERM to the
    // one that ends the run's children
    bm::spice::end_children_on_signals();

    CLI::App app{"bay-miller: sky130_fd_sc_hd driver characterisation and switch-factor bus models"};
    app.require_subcommand(0, 1);
    bool version = false;
    app.add_flag("--version", version, "print the version and the ngspice found, and exit");

    // char
    bm::characterise::CharSettings char_settings;
    int jobs = 2;
    auto* char_command = app.add_subcommand("char", "characterise cells at a corner into Liberty");
    char_command->add_option("--cells", char_settings.cells_file, "file with one cell name a line")->required();
    char_command->add_option("--corner", char_settings.corner, "corner, e.g. tt_1v50_085C")->required();
    char_command->add_option("--out", char_settings.out_dir, "output folder")->required();
    char_command->add_option("--jobs", jobs, "ngspice workers (1 to 256)")->check(count("workers", 1, 256));

    // bus and check
    bm::bus::BusSettings bus_settings;
    auto* bus_command = app.add_subcommand("bus", "coupled bus from layout to coupled runs and SPEF");
    bus_command->add_option("--layer", bus_settings.layer, "routing layer (met2)");
    bus_command->add_option("--bits", bus_settings.bits, "wires, 3 to 16")
        ->check(count("wires", bm::bus::min_bits, bm::bus::max_bits));
    bus_command->add_option("--length", bus_settings.length, "wire length, e.g. 1500um")->required();
    bus_command->add_option("--pitch", bus_settings.pitch, "min, or a pitch in um");
    bus_command->add_option("--driver", bus_settings.driver, "driver cell");
    bus_command->add_option("--load", bus_settings.load, "load cell");
    bus_command->add_option("--corner", bus_settings.corner, "corner, e.g. tt_1v50_085C");
    bus_command->add_option("--out", bus_settings.out, "output folder (build/bus)");
    bus_command->add_option("--lib", bus_settings.liberty, "written Liberty folder for the SPEF check (build/lib)");
    bus_command->add_option("--models", bus_settings.models_header, "models header (the kit's tt section)");
    bus_command->add_option("--netlist", bus_settings.cell_netlist, "cell netlist (the kit's SPICE)");
    bus_command->add_option("--jobs", jobs, "ngspice workers (1 to 256)")->check(count("workers", 1, 256));
    bus_command->add_flag("--study", bus_settings.study, "score every switch-factor candidate and sweep a uniform S");

    // study
    std::vector<std::string> study_runs;
    std::string study_report = "build/study/study.txt";
    auto* study_command = app.add_subcommand("study", "the switch-factor study's rule over the bus runs of every length");
    study_command->add_option("--runs", study_runs, "bus --study folders, one a length")->required();
    study_command->add_option("--out", study_report, "report file (build/study/study.txt)");
    auto* check_command = app.add_subcommand("check", "OpenSTA paths against coupled ngspice runs");
    check_command->allow_extras();

    // Every refused option ends with status 1, as any other bad input does
    try {
        app.parse(argc, argv);
    } catch (const CLI::ParseError& error) {
        return app.exit(error) == 0 ? 0 : 1;
    }
    if (version)
        return print_version();
    if (app.get_subcommands().empty()) {
        std::fprintf(stderr, "bay-miller: name a command (char, bus, study or check); --help lists them\n");
        return 1;
    }

    try {
        if (char_command->parsed()) {
            char_settings.pool.workers = jobs;
            char_settings.pool.cache_folder = cache_folder();
            return bm::characterise::run_char(char_settings);
        }
        if (bus_command->parsed()) {
            bus_settings.pool.workers = jobs;
            bus_settings.pool.cache_folder = cache_folder();
            return bm::bus::run_bus(bus_settings);
        }
        if (study_command->parsed()) {
            std::string pick = bm::bus::run_study(study_runs, study_report,
                                                  bm::bus::candidate_name(bm::bus::frozen_definition));
            std::printf("wrote %s; the rule picks %s, the frozen definition is %s\n", study_report.c_str(),
                        pick.c_str(), bm::bus::candidate_name(bm::bus::frozen_definition));
            return 0;
        }
        std::fprintf(stderr, "bay-miller check: not built in this release (see signoff/pending)\n");
        return 3;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "bay-miller: %s\n", error.what());
        return 1;
    }
}
