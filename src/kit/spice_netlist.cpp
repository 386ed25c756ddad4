// ============================================================================
// spice_netlist.cpp   port order of kit subcircuits
// ============================================================================
#include "kit/spice_netlist.h"

#include <cctype>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

namespace bm::kit {

std::vector<std::string> subckt_ports(const std::string& spice_path, const std::string& cell)
{
    std::ifstream in(spice_path);
    if (!in)
        throw std::runtime_error(fmt::format("cannot read {}", spice_path));

    std::vector<std::string> ports;
    bool inside = false;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string first;
        if (!(words >> first))
            continue;

        if (inside) {
            if (first != "+")
                return ports;
        } else {
            std::string keyword = first;
            for (auto& c : keyword)
                c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
            std::string name;
            if (keyword != ".subckt" || !(words >> name) || name != cell)
                continue;
            inside = true;
        }
        std::string port;
        while (words >> port) {
            if (port.find('=') != std::string::npos)
                break;
            ports.push_back(port);
        }
    }
    if (!inside)
        throw std::runtime_error(fmt::format("{} has no subcircuit {}", spice_path, cell));
    return ports;
}

}  // namespace bm::kit
