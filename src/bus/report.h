// ============================================================================
// report.h   the bus command's report
// ============================================================================
#pragma once

#include <string>

#include "bus/run.h"

namespace bm::bus {

// report.txt of one run, sections 1 to 15; a run with failed cases still
// gets its full report, each failure named in its section and in section 15
void write_bus_report(const BusContext& context, const BusRun& run, const std::string& path);

}  // namespace bm::bus
