// ============================================================================
// printable.h   user text made safe for messages
// ============================================================================
#pragma once

#include <string>

#include <fmt/format.h>

namespace bm::kit {

// Control bytes and bytes past ASCII as \xNN, so a message never writes a
// terminal escape or a raw byte that the user gave
inline std::string printable(const std::string& text)
{
    std::string shown;
    for (unsigned char byte : text) {
        if (byte < 0x20 || byte >= 0x7f || byte == '\\')
            shown += fmt::format("\\x{:02x}", byte);
        else
            shown += static_cast<char>(byte);
    }
    return shown;
}

}  // namespace bm::kit
