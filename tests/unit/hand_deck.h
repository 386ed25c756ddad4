// ============================================================================
// hand_deck.h   hand-built ngspice decks run in batch for tests
// ============================================================================
#pragma once

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>

#include "char/characterise.h"
#include "scratch.h"
#include "spice/session.h"

// Value of `name = number` in an ngspice batch log
inline double log_value(const std::string& log, const std::string& name)
{
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string first, equals;
        double value;
        if (words >> first >> equals >> value && first == name && equals == "=")
            return value;
    }
    throw std::runtime_error("no " + name + " in the log");
}

// Runs a deck from tests/cases with its @TOKENS@ replaced, @MODELS@ and
// @CELLS@ by the kit's files, under the kit's ngspice init; returns the log
inline std::string run_hand_deck(const bm::kit::Kit& kit, const std::string& path,
                                 std::map<std::string, std::string> tokens)
{
    tokens["@MODELS@"] = kit.model_library;
    tokens["@CELLS@"] = kit.spice_netlist;
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read " + path);
    std::stringstream text;
    text << in.rdbuf();
    std::string deck = text.str();
    for (const auto& [token, value] : tokens)
        for (size_t at = deck.find(token); at != std::string::npos; at = deck.find(token, at + value.size()))
            deck.replace(at, token.size(), value);
    std::smatch left;
    if (std::regex_search(deck, left, std::regex("@[A-Z0-9_]+@")))
        throw std::runtime_error(path + " keeps the token " + left.str() + ", which was not given");

    std::filesystem::path folder = fresh_folder("hand_deck");
    std::ofstream(folder / "deck.sp") << deck;
    std::ofstream(folder / ".spiceinit") << bm::spice::spiceinit_text(kit.model_library);
    std::string command = "cd '" + folder.string() + "' && OMP_NUM_THREADS=1 ngspice -b deck.sp > deck.log 2>&1";
    if (std::system(command.c_str()) != 0)
        throw std::runtime_error("failed: " + command);
    std::ifstream log_file(folder / "deck.log");
    std::stringstream log;
    log << log_file.rdbuf();
    return log.str();
}
