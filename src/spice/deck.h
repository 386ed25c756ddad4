// ============================================================================
// deck.h   SPICE deck templates and included-file hashing
// ============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

namespace bm::spice {

// Reads templates/NAME from the project's source folder
std::string load_template(const std::string& name);

// Replaces every {{key}} with its value. An unknown or unused key throws, so a
// typo in a template or a caller is caught before any run.
std::string render(const std::string& text, const std::map<std::string, std::string>& values);

// ASCII lower case, as ngspice compares names
std::string lower_case(std::string text);

// Words of a deck line, quotes around a word taken off
std::vector<std::string> split_words(const std::string& line);

// Number as written into a deck or a command: enough digits to round-trip
std::string spice_number(double value);

// Hash of every file a deck reaches through .include and .lib, followed
// recursively (a .lib with a section follows only that section). A missing
// file throws.
std::string included_files_hash(const std::string& deck_text, const std::string& deck_dir);

// XXH3-128 of a string, as 32 hex digits
std::string hash128(const std::string& text);

}  // namespace bm::spice
