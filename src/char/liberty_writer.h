// ============================================================================
// liberty_writer.h   one Liberty file per cell and corner
// ============================================================================
#pragma once

#include <string>

#include "char/characterise.h"
#include "kit/corner.h"
#include "kit/kit_library.h"

namespace bm::characterise {

std::string liberty_text(const CellResult& result, const kit::KitCell& cell, const kit::KitHeader& header,
                         const kit::Corner& corner, const std::string& corner_name);

// Delay tables of the arcs left out of the Liberty file, as Liberty timing
// groups, for the cell's report
std::string left_out_groups(const CellResult& result);

void write_liberty(const std::string& path, const CellResult& result, const kit::KitCell& cell,
                   const kit::KitHeader& header, const kit::Corner& corner, const std::string& corner_name);

}  // namespace bm::characterise
