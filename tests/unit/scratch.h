// ============================================================================
// scratch.h   fresh temporary folders for tests
// ============================================================================
#pragma once

#include <stdlib.h>

#include <filesystem>
#include <stdexcept>
#include <string>

// A new, empty folder under the system's temporary folder, unique to the call
inline std::filesystem::path fresh_folder(const std::string& name)
{
    std::string pattern = (std::filesystem::temp_directory_path() / ("bay_miller_" + name + "_XXXXXX")).string();
    if (!mkdtemp(pattern.data()))
        throw std::runtime_error("cannot make a temporary folder from " + pattern);
    return pattern;
}
