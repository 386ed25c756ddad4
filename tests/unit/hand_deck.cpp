// ============================================================================
// hand_deck.cpp   batch runs of hand-built ngspice decks
// ============================================================================
#include "hand_deck.h"

#include <regex>
#include <set>

#include "kit/models.h"

std::string run_hand_deck(const bm::kit::Kit& kit, const std::string& path,
                          std::map<std::string, std::string> tokens)
{
    tokens["@CELLS@"] = kit.spice_netlist;
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read " + path);
    std::stringstream text;
    text << in.rdbuf();
    std::string deck = text.str();

    // Model lines of the deck's own cells, as the product's decks take them;
    // ModelLines.SevenDriversMatchTheWholeSection holds them to the whole section
    if (!tokens.count("@MODEL_LINES@")) {
        std::set<std::string> named;
        std::regex cell_name("sky130_fd_sc_hd__[a-z0-9_]+");
        for (std::sregex_iterator it(deck.begin(), deck.end(), cell_name), end; it != end; ++it)
            named.insert(it->str());
        tokens["@MODEL_LINES@"] = bm::kit::deck_models(kit.model_library, "tt", kit.spice_netlist,
                                                       {named.begin(), named.end()})
                                      .text;
    }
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
