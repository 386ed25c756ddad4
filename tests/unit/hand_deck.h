// ============================================================================
// hand_deck.h   hand-built ngspice decks run in batch for tests
// ============================================================================
#pragma once

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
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

// Runs a deck from tests/cases with its @TOKENS@ replaced, @CELLS@ by the
// kit's netlist and @MODEL_LINES@, unless given, by the model lines of the
// deck's cells, under the kit's ngspice init; returns the log.
// It is defined in hand_deck.cpp, so std::regex is compiled once rather than
// in every test file that runs a deck.
std::string run_hand_deck(const bm::kit::Kit& kit, const std::string& path,
                          std::map<std::string, std::string> tokens);
