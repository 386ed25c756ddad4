// ============================================================================
// layout.h   Magic layout and extraction of the bus
// ============================================================================
#pragma once

#include <string>

#include "bus/network.h"

namespace bm::bus {

// Name of the ground net that ties the crossing lines
inline const char* const ground_net = "VGND";

// Writes bN.mag for each net and top.mag into folder. Each net is one
// vertical rectangle of the layer with a pin label bN at each end. The top
// cell places the nets at the pitch, repeats their pin labels, and crosses
// the bus with grounded lines on the layers below and above at their routing
// pitch and width, strapped on both sides and tied by a via stack into one
// net VGND. Every coordinate must lie on Magic's 5 nm grid; a value off it,
// a pitch not above the width or an unknown layer throws.
void write_layout(const BusGeometry& geometry, const std::string& folder);

// Absolute path of an executable program on PATH, or empty
std::string find_program(const std::string& name);

// Runs Magic on folder/top.mag with templates/bus_extract.tcl and leaves the
// script, top.ext, top.res.ext, top.spice and magic.log in folder. Throws,
// with the last lines of the log, on a non-zero exit, an error or
// short warning line, a script that stops early or a missing top.ext, and
// when the extracted nodes are not exactly b0 .. bN-1 and one VGND.
void extract_layout(const std::string& folder, const std::string& pdk_root);

}  // namespace bm::bus
