// ============================================================================
// deck.cpp   SPICE deck templates and included-file hashing
// ============================================================================
#include "spice/deck.h"

#include <xxhash.h>

#include <cctype>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>
#include <vector>

#include <fmt/format.h>

namespace fs = std::filesystem;

namespace bm::spice {

namespace {

std::string read_file(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw std::runtime_error(fmt::format("cannot read {}", path));
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string source_root()
{
    if (const char* root = std::getenv("BAY_MILLER_ROOT"); root && *root)
        return root;
    return BAY_MILLER_SOURCE_DIR;
}

// Include walk
struct IncludeWalk {
    std::set<std::string> visited;
    std::string           digest;

    void text(const std::string& body, const std::string& dir, const std::string& section);
    void file(const std::string& path, const std::string& section);
};

void IncludeWalk::file(const std::string& path, const std::string& section)
{
    std::string canonical = fs::weakly_canonical(path).string();
    if (!visited.insert(canonical + "#" + section).second)
        return;
    if (!fs::is_regular_file(canonical))
        throw std::runtime_error(fmt::format("included file {} does not exist", path));

    std::string body = read_file(canonical);
    digest += fmt::format("{} {}\n", canonical, hash128(body));
    text(body, fs::path(canonical).parent_path().string(), section);
}

void IncludeWalk::text(const std::string& body, const std::string& dir, const std::string& section)
{
    std::istringstream in(body);
    std::string line;
    bool inside = section.empty();
    while (std::getline(in, line)) {
        auto words = split_words(line);
        if (words.empty())
            continue;
        std::string keyword = lower_case(words[0]);

        // Section bounds of a .lib file
        if (!section.empty()) {
            if (keyword == ".lib" && words.size() == 2 && lower_case(words[1]) == lower_case(section)) {
                inside = true;
                continue;
            }
            if (keyword == ".endl" && inside)
                break;
        }
        if (!inside)
            continue;

        if ((keyword == ".include" || keyword == ".inc") && words.size() >= 2) {
            fs::path target(words[1]);
            file(target.is_absolute() ? target.string() : (fs::path(dir) / target).string(), "");
        } else if (keyword == ".lib" && words.size() >= 3) {
            fs::path target(words[1]);
            file(target.is_absolute() ? target.string() : (fs::path(dir) / target).string(), words[2]);
        }
    }
}

}  // namespace

std::string load_template(const std::string& name)
{
    return read_file((fs::path(source_root()) / "templates" / name).string());
}

std::string render(const std::string& text, const std::map<std::string, std::string>& values)
{
    std::string out;
    std::set<std::string> used;
    size_t position = 0;
    while (true) {
        size_t open = text.find("{{", position);
        if (open == std::string::npos) {
            out += text.substr(position);
            break;
        }
        size_t close = text.find("}}", open);
        if (close == std::string::npos)
            throw std::runtime_error("template has an unclosed {{");
        std::string key = text.substr(open + 2, close - open - 2);
        auto found = values.find(key);
        if (found == values.end())
            throw std::runtime_error(fmt::format("template key {} has no value", key));
        out += text.substr(position, open - position);
        out += found->second;
        used.insert(key);
        position = close + 2;
    }
    for (const auto& [key, value] : values)
        if (!used.count(key))
            throw std::runtime_error(fmt::format("value {} is not used by the template", key));
    return out;
}

std::vector<std::string> split_words(const std::string& line)
{
    std::vector<std::string> words;
    std::istringstream in(line);
    std::string word;
    while (in >> word) {
        if (word.size() >= 2 && (word.front() == '"' || word.front() == '\''))
            word = word.substr(1, word.size() - 2);
        words.push_back(word);
    }
    return words;
}

std::string lower_case(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string spice_number(double value)
{
    return fmt::format("{:.10g}", value);
}

std::string included_files_hash(const std::string& deck_text, const std::string& deck_dir)
{
    IncludeWalk walk;
    walk.text(deck_text, deck_dir, "");
    return hash128(walk.digest);
}

std::string hash128(const std::string& text)
{
    XXH128_hash_t digest = XXH3_128bits(text.data(), text.size());
    return fmt::format("{:016x}{:016x}", digest.high64, digest.low64);
}

}  // namespace bm::spice
