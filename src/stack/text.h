#pragma once

#include <string>
#include <vector>

namespace xtalk::stack::text {

std::vector<std::string> words(const std::string& line);

std::string lower(std::string text);

// Throws naming the file and the key when the text is not one finite number.
double number(const std::string& token, const std::string& path, const std::string& key);

// one number through a printf pattern
std::string format(const char* pattern, double value);

[[noreturn]] void fail(const std::string& path, const std::string& message);

}  // namespace xtalk::stack::text
