// ============================================================================
// cache.h   per-point result cache keyed by deck and model hash
// ============================================================================
#pragma once

#include <optional>
#include <string>

#include "spice/measure.h"

namespace bm::spice {

class Cache {
public:
    // An empty folder disables the cache
    explicit Cache(std::string folder);

    // Key from the rendered deck, the point, the included files' contents and
    // the ngspice version
    static std::string key(const std::string& deck_text, const std::string& point_text,
                           const std::string& includes_hash, const std::string& version);

    // A garbled entry is deleted and reported as absent
    std::optional<Measures> load(const std::string& key) const;

    // Written to a temporary name and renamed
    void store(const std::string& key, const Measures& measures) const;

    std::string path(const std::string& key) const;
    bool        enabled() const { return !folder_.empty(); }

private:
    std::string folder_;
};

}  // namespace bm::spice
