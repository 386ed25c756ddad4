// ============================================================================
// corner.h   corner names, shipped corners, nearest corner
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace bm::kit {

struct Corner {
    std::string process;   // tt, ss, ff, sf, fs
    double      vdd  = 0;  // V
    double      temp = 0;  // Celsius

    // Canonical spelling, supply first, to 1 mV and 1 C: tt_1v50_085C,
    // ff_1v95_n40C, tt_1v505_085C
    std::string name() const;
};

// Tokens after the process may come in either order; each is known by its
// unit letter (1v50, 085C, n40C). Throws std::runtime_error on a bad name.
Corner parse_corner(const std::string& text);

// Same process, supply within 1 mV, temperature within 0.5 C
bool same_corner(const Corner& a, const Corner& b);

// d = |dV| / 0.1 V + |dT| / 25 C
double corner_distance(const Corner& a, const Corner& b);

struct ShippedCorner {
    Corner                   corner;
    std::string              library_name;   // as written in the kit, e.g. sky130_fd_sc_hd__tt_100C_1v80
    std::string              liberty_path;   // the plain file of the corner
    std::vector<std::string> variant_paths;  // suffixed files of the same corner (_ccsnoise)
};

// Every Liberty file of a kit's lib folder, kept once per (process, V, T).
// The kit is named by its library prefix (sky130_fd_sc_hd); a folder with no
// file of that kit, a header that disagrees with its library name, or an
// unreadable file throws.
std::vector<ShippedCorner> read_shipped_corners(const std::string& lib_dir,
                                                const std::string& kit_name);

const ShippedCorner* find_shipped(const Corner& corner,
                                  const std::vector<ShippedCorner>& shipped);

// A supply within the span of the kit's shipped supplies (1 mV either side)
// and a temperature within -40 to 150 C, or throws naming the range
void check_corner_range(const Corner& corner, const std::vector<ShippedCorner>& shipped);

// The corner a run uses and its one name for folders, libraries and
// reports. A shipped corner within 1 mV and 0.5 C is that corner, at its own
// supply and temperature and under the kit's spelling (tt_1v801_100C runs
// as tt_100C_1v80 at 1.80 V); any other corner keeps its values under the
// canonical name (tt_1v50_085C).
struct RunCorner {
    Corner      corner;
    std::string name;
    bool        shipped = false;
};
RunCorner resolve_corner(const Corner& requested, const std::vector<ShippedCorner>& shipped);

// Least distance within the same process; a tie between distinct corners
// throws and names both.
const ShippedCorner& nearest_shipped(const Corner& corner,
                                     const std::vector<ShippedCorner>& shipped);

}  // namespace bm::kit
