#include "spice/run_cache.h"


#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "stack/text.h"

namespace xtalk::spice {

namespace {

namespace fs = std::filesystem;
using nlohmann::json;

using stack::text::lower;
using stack::text::words;
std::string unquoted(std::string word) {
    if (word.size() >= 2 && (word.front() == '"' || word.front() == '\'') && word.back() == word.front())
        word = word.substr(1, word.size() - 2);
    return word;
}

// statements with continuation lines joined, comments dropped
std::vector<std::vector<std::string>> statements(const std::vector<std::string>& lines) {
    std::vector<std::vector<std::string>> result;
    for (const auto& line : lines) {
        std::vector<std::string> tokens = words(line);
        if (tokens.empty() || tokens.front().front() == '*') continue;
        if (tokens.front().front() == '+' && !result.empty()) {
            tokens.front().erase(0, 1);
            if (tokens.front().empty()) tokens.erase(tokens.begin());
            result.back().insert(result.back().end(), tokens.begin(), tokens.end());
            continue;
        }
        result.push_back(tokens);
    }
    return result;
}

std::vector<std::string> read_lines(const std::string& path) {
    std::ifstream input(path, std::ios::binary);
    if (!input) throw std::runtime_error(path + ": cannot open an included file");
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(input, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        lines.push_back(line);
    }
    if (input.bad()) throw std::runtime_error(path + ": read failed");
    return lines;
}

class IncludeWalk {
public:
    std::vector<IncludedFile> files;

    // Statements outside any .lib section, or those of one section when
    // section is given.
    void walk(const std::vector<std::string>& lines, const fs::path& folder, const std::string& section,
              const std::string& where) {
        bool in_definition = false;  // between .lib NAME and .endl
        bool in_wanted = false;
        bool found = false;
        for (const auto& statement : statements(lines)) {
            const std::string keyword = lower(statement.front());
            if (keyword == ".lib" && statement.size() == 2) {
                in_definition = true;
                in_wanted = !section.empty() && lower(statement[1]) == lower(section);
                found = found || in_wanted;
                continue;
            }
            if (keyword == ".endl") {
                in_definition = false;
                in_wanted = false;
                continue;
            }
            if (section.empty() ? in_definition : !in_wanted) continue;
            if ((keyword == ".include" || keyword == ".inc") && statement.size() >= 2)
                visit(resolve(folder, unquoted(statement[1])), "");
            else if (keyword == ".lib" && statement.size() >= 3)
                visit(resolve(folder, unquoted(statement[1])), statement[2]);
            else if (keyword == ".include" || keyword == ".inc" || keyword == ".lib")
                throw std::runtime_error(where + ": " + statement.front() + " without a file");
        }
        if (!section.empty() && !found) throw std::runtime_error(where + ": no .lib section " + section);
    }

private:
    std::set<std::pair<std::string, std::string>> visited_;
    std::set<std::string> hashed_;

    static fs::path resolve(const fs::path& folder, const std::string& path) {
        fs::path file(path);
        return file.is_absolute() ? file : folder / file;
    }

    void visit(const fs::path& path, const std::string& section) {
        const std::string name = path.lexically_normal().string();
        if (!visited_.insert({name, lower(section)}).second) return;
        if (hashed_.insert(name).second) files.push_back({name, stack::file_sha256(name)});
        walk(read_lines(name), path.parent_path(), section, section.empty() ? name : name + " section " + section);
    }
};

std::string problem_text(const std::string& where, const std::string& what) { return where + ": " + what; }

std::map<std::string, double> read_entry(const std::string& path, const std::string& key) {
    std::ifstream input(path, std::ios::binary);
    if (!input) throw std::runtime_error("cannot open the entry");
    std::stringstream buffer;
    buffer << input.rdbuf();
    if (input.bad()) throw std::runtime_error("cannot read the entry");

    const json entry = json::parse(buffer.str());
    if (!entry.is_object()) throw std::runtime_error("the entry is not a JSON object");
    if (!entry.at("format").is_number_integer() || entry.at("format").get<int>() != kRunCacheFormat)
        throw std::runtime_error("format is not " + std::to_string(kRunCacheFormat));
    if (!entry.at("key").is_string() || entry.at("key").get<std::string>() != key)
        throw std::runtime_error("key inside the entry differs from the file name's key");
    const json& values = entry.at("values");
    if (!values.is_object() || values.empty()) throw std::runtime_error("values is not a non-empty object");

    std::map<std::string, double> result;
    for (const auto& [name, value] : values.items()) {
        if (name.empty()) throw std::runtime_error("a value has no name");
        if (!value.is_number()) throw std::runtime_error(problem_text(name, "is not a number"));
        const double number = value.get<double>();
        if (!std::isfinite(number)) throw std::runtime_error(problem_text(name, "is not finite"));
        result[name] = number;
    }
    return result;
}

}  // namespace

std::vector<IncludedFile> deck_includes(const std::vector<std::string>& deck, const std::string& base) {
    IncludeWalk walk;
    walk.walk(deck, fs::path(base), "", "deck");
    return walk.files;
}

// The deck with the path of every .include and .lib replaced, so a copy of
// the project whose files lie elsewhere keys the same runs.
std::vector<std::string> without_include_paths(const std::vector<std::string>& deck) {
    std::vector<std::string> result;
    for (const auto& line : deck) {
        std::istringstream words(line);
        std::vector<std::string> tokens;
        std::string token;
        while (words >> token) tokens.push_back(token);
        std::string keyword = tokens.empty() ? "" : lower(tokens.front());
        bool include = (keyword == ".include" || keyword == ".inc") && tokens.size() >= 2;
        bool library = keyword == ".lib" && tokens.size() >= 3;
        if (!include && !library) {
            result.push_back(line);
            continue;
        }
        tokens[1] = "<included file>";
        std::string text;
        for (const auto& word : tokens) text += (text.empty() ? "" : " ") + word;
        result.push_back(text);
    }
    return result;
}

std::string deck_digest(const std::vector<std::string>& deck, const std::string& base) {
    json material;
    material["deck"] = without_include_paths(deck);
    material["includes"] = json::array();
    for (const auto& file : deck_includes(deck, base)) material["includes"].push_back(file.sha256);
    return stack::sha256_hex(material.dump());
}

std::string run_key(const std::string& deck_digest, const std::vector<std::string>& alters,
                    const std::string& version) {
    json material;
    material["what"] = "xtalk ngspice run";
    material["format"] = kRunCacheFormat;
    material["deck"] = deck_digest;
    material["alters"] = alters;
    material["version"] = version;
    return stack::sha256_hex(material.dump());
}

std::string run_key(const RunPoint& point, const std::string& base) {
    return run_key(deck_digest(point.deck, base), point.alters, point.version);
}

std::string run_entry_path(const std::string& folder, const std::string& key) {
    return (fs::path(folder) / ("run-" + key + ".json")).string();
}

RunLookup load_run(const std::string& folder, const std::string& key) {
    RunLookup lookup;
    const std::string path = run_entry_path(folder, key);
    std::error_code error;
    if (!fs::exists(path, error) && !error) return lookup;

    try {
        lookup.values = read_entry(path, key);
        lookup.outcome = stack::CacheOutcome::hit;
    } catch (const std::exception& failure) {
        lookup.outcome = stack::CacheOutcome::rejected;
        lookup.values.clear();
        lookup.problem = failure.what();
    }
    return lookup;
}

void store_run(const std::string& folder, const std::string& key, const RunResult& result) {
    const std::string path = run_entry_path(folder, key);
    if (!result.succeeded)
        throw std::logic_error(path + ": a failed run is never stored (" +
                               (result.failure.empty() ? std::string("no reason given") : result.failure) + ")");
    if (result.values.empty()) throw std::logic_error(path + ": a run with no values is not stored");
    json values = json::object();
    for (const auto& [name, value] : result.values) {
        if (name.empty()) throw std::logic_error(path + ": a value has no name");
        if (!std::isfinite(value)) throw std::logic_error(path + ": value " + name + " is not finite");
        values[name] = value;
    }

    json entry;
    entry["format"] = kRunCacheFormat;
    entry["key"] = key;
    entry["values"] = values;

    std::error_code error;
    fs::create_directories(folder, error);
    if (error) throw std::runtime_error(folder + ": cannot make the run cache folder: " + error.message());

    stack::write_atomically(path, entry.dump(2) + "\n", "run cache entry");
}

}  // namespace xtalk::spice
