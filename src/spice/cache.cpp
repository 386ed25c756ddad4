// ============================================================================
// cache.cpp   per-point result cache keyed by deck and model hash
// ============================================================================
#include "spice/cache.h"

#include <atomic>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <thread>

#include <fmt/format.h>
#include <nlohmann/json.hpp>
#include <unistd.h>

#include "spice/deck.h"
#include "spice/interrupt.h"

namespace fs = std::filesystem;

namespace bm::spice {

Cache::Cache(std::string folder) : folder_(std::move(folder))
{
    if (!folder_.empty())
        fs::create_directories(folder_);
}

std::string Cache::key(const std::string& deck_text, const std::string& point_text,
                       const std::string& includes_hash, const std::string& version)
{
    return hash128(fmt::format("{}\n--point--\n{}\n--includes--\n{}\n--ngspice--\n{}\n", deck_text,
                               point_text, includes_hash, version));
}

std::string Cache::path(const std::string& key) const
{
    return (fs::path(folder_) / key.substr(0, 2) / (key + ".json")).string();
}

std::optional<Measures> Cache::load(const std::string& key) const
{
    if (!enabled())
        return std::nullopt;
    std::string file = path(key);
    std::ifstream in(file);
    if (!in)
        return std::nullopt;

    try {
        nlohmann::json entry = nlohmann::json::parse(in);
        if (entry.at("key").get<std::string>() != key)
            throw std::runtime_error("key mismatch");
        Measures measures;
        for (const auto& [name, value] : entry.at("measures").items()) {
            double number = value.get<double>();
            if (!std::isfinite(number))
                throw std::runtime_error("non-finite value");
            measures[name] = number;
        }
        if (measures.empty())
            throw std::runtime_error("no measures");
        return measures;
    } catch (const std::exception&) {
        // Garbled entry: drop it so the point runs again
        std::error_code ignored;
        fs::remove(file, ignored);
        return std::nullopt;
    }
}

void Cache::store(const std::string& key, const Measures& measures) const
{
    if (!enabled())
        return;
    std::string file = path(key);
    fs::create_directories(fs::path(file).parent_path());

    nlohmann::json entry;
    entry["key"] = key;
    entry["measures"] = nlohmann::json::object();
    for (const auto& [name, value] : measures)
        entry["measures"][name] = value;

    // An interrupt removes the temporary file, so no entry is left half written
    write_file_whole(file, entry.dump(1) + "\n");
}

}  // namespace bm::spice
