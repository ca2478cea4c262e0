#include "stack/text.h"

#include <cerrno>
#include <cmath>
#include <cctype>
#include <cstdio>
#include <cstdlib>
#include <sstream>
#include <stdexcept>

namespace xtalk::stack::text {

std::vector<std::string> words(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> result;
    std::string word;
    while (stream >> word) result.push_back(word);
    return result;
}

std::string format(const char* pattern, double value) {
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, pattern, value);
    return buffer;
}

std::string lower(std::string text) {
    for (char& letter : text) letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    return text;
}

double number(const std::string& token, const std::string& path, const std::string& key) {
    const char* begin = token.c_str();
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(begin, &end);
    if (token.empty() || end != begin + token.size() || errno != 0 || !std::isfinite(value))
        fail(path, key + ": '" + token + "' is not a number");
    return value;
}

void fail(const std::string& path, const std::string& message) {
    throw std::runtime_error(path + ": " + message);
}

}  // namespace xtalk::stack::text
