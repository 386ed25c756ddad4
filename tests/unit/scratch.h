// ============================================================================
// scratch.h   fresh temporary folders for tests
// ============================================================================
#pragma once

#include <stdlib.h>

#include <cstdlib>
#include <filesystem>
#include <mutex>
#include <stdexcept>
#include <string>
#include <vector>

// Folders made by this test process, removed when it exits unless
// BAY_MILLER_KEEP_TEST_FOLDERS is set
class ScratchFolders {
public:
    ~ScratchFolders()
    {
        const char* keep = std::getenv("BAY_MILLER_KEEP_TEST_FOLDERS");
        if (keep && *keep)
            return;
        std::error_code ignored;
        for (const auto& folder : folders_)
            std::filesystem::remove_all(folder, ignored);
    }

    void add(const std::filesystem::path& folder)
    {
        std::lock_guard<std::mutex> lock(mutex_);
        folders_.push_back(folder);
    }

private:
    std::mutex                         mutex_;
    std::vector<std::filesystem::path> folders_;
};

inline ScratchFolders& scratch_folders()
{
    static ScratchFolders folders;
    return folders;
}

// A new, empty folder under the system's temporary folder, unique to the call
inline std::filesystem::path fresh_folder(const std::string& name)
{
    std::string pattern = (std::filesystem::temp_directory_path() / ("bay_miller_" + name + "_XXXXXX")).string();
    if (!mkdtemp(pattern.data()))
        throw std::runtime_error("cannot make a temporary folder from " + pattern);
    scratch_folders().add(pattern);
    return pattern;
}
