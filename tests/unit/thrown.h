// ============================================================================
// thrown.h   error message capture for tests
// ============================================================================
#pragma once

#include <functional>
#include <stdexcept>
#include <string>

// Message of the runtime_error an action throws, or empty when it throws none
inline std::string thrown_message(const std::function<void()>& action)
{
    try {
        action();
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

inline bool mentions(const std::string& message, const std::string& word)
{
    return message.find(word) != std::string::npos;
}
