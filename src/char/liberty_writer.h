// ============================================================================
// liberty_writer.h   one Liberty file per cell and corner
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include "char/characterise.h"
#include "kit/corner.h"
#include "kit/kit_library.h"

namespace bm::characterise {

// max_capacitance of an output: the load at which the output slew, in the
// row of the largest input slew at or below max_transition, reaches
// max_transition, linear between loads, and the last load index where it
// never does. Throws when no row qualifies or the smallest load already
// reaches the limit. Over several tables, the least.
double slew_limited_load(const Table& slew, double max_transition);
double slew_limited_load(const std::vector<const Table*>& slews, double max_transition);

std::string liberty_text(const CellResult& result, const kit::KitCell& cell, const kit::KitHeader& header,
                         const kit::Corner& corner, const std::string& corner_name);

// Delay tables of the arcs left out of the Liberty file, as Liberty timing
// groups, for the cell's report
std::string left_out_groups(const CellResult& result);

void write_liberty(const std::string& path, const CellResult& result, const kit::KitCell& cell,
                   const kit::KitHeader& header, const kit::Corner& corner, const std::string& corner_name);

}  // namespace bm::characterise
