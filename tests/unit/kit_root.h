// ============================================================================
// kit_root.h   the PDK root of tests that read the kit
// ============================================================================
#pragma once

#include <cstdlib>
#include <stdexcept>
#include <string>

// $PDK_ROOT; a test that needs the kit fails when it is unset
inline std::string pdk_root()
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw std::runtime_error("PDK_ROOT is not set");
    return root;
}
