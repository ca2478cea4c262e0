#pragma once

#include <functional>
#include <stdexcept>
#include <string>

// a sample script output with one field changed; the field must be there
inline std::string replaced(std::string text, const std::string& from, const std::string& to) {
    auto at = text.find(from);
    if (at == std::string::npos) throw std::logic_error("no " + from + " in the sample output");
    return text.replace(at, from.size(), to);
}

// the message of what action throws, empty when it does not
inline std::string failure_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}
