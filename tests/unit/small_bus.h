// ============================================================================
// small_bus.h   settings of the 3-bit, 300 um test bus
// ============================================================================
#pragma once

#include <filesystem>

#include "bus/bus.h"

// 3 bits of 300 um with the committed samples, one worker, its output and
// cache under folder
inline bm::bus::BusSettings small_bus(const std::filesystem::path& folder)
{
    bm::bus::BusSettings settings;
    settings.bits = 3;
    settings.length = "300um";
    settings.out = (folder / "out").string();
    settings.liberty = (std::filesystem::path(BAY_MILLER_SOURCE_DIR) / "samples" / "lib").string();
    settings.pool.workers = 1;
    settings.pool.cache_folder = (folder / "cache").string();
    return settings;
}
