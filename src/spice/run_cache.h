#pragma once

#include <map>
#include <string>
#include <vector>

#include "stack/calibration_cache.h"

namespace xtalk::spice {

// Raise whenever the entry layout or the meaning of a stored value changes.
constexpr int kRunCacheFormat = 2;

inline const std::string kDefaultRunCache = "build/cache/ngspice";

// One point of a sweep: the deck as loaded, the alter commands issued before
// its run and the ngspice version text.
struct RunPoint {
    std::vector<std::string> deck;
    std::vector<std::string> alters;
    std::string version;
};

// A file the deck includes, with its content hash.
struct IncludedFile {
    std::string path;  // as resolved
    std::string sha256;
};

// Every file the deck reaches through .include and .lib, nested ones
// included, in the order they are met. A .lib line with a section follows
// only the includes of that section. Relative paths are taken from base for
// the deck and from the including file's folder below it. Throws naming the
// path when a file cannot be read or a section is missing.
std::vector<IncludedFile> deck_includes(const std::vector<std::string>& deck, const std::string& base = ".");

// SHA-256 over the deck text and the content of every file it includes, so
// a sweep hashes the kit files once per deck rather than once per point. The
// paths of included files are left out of the text, so a copy of the project
// at another path, as signoff makes for a fault, keys the same runs.
std::string deck_digest(const std::vector<std::string>& deck, const std::string& base = ".");

std::string run_key(const std::string& deck_digest, const std::vector<std::string>& alters,
                    const std::string& version);
std::string run_key(const RunPoint& point, const std::string& base = ".");

std::string run_entry_path(const std::string& folder, const std::string& key);

struct RunResult {
    bool succeeded = false;
    std::string failure;                   // why the run failed
    std::map<std::string, double> values;  // named measurements
};

struct RunLookup {
    stack::CacheOutcome outcome = stack::CacheOutcome::missing;
    std::string problem;  // why a present entry was rejected
    std::map<std::string, double> values;
};

// A garbled or foreign entry is a rejected lookup, never a hit.
RunLookup load_run(const std::string& folder, const std::string& key);

// Writes a temporary file beside the entry and renames it over the entry.
// Throws on a failed run, on an empty or non-finite set of values, and on
// any write failure.
void store_run(const std::string& folder, const std::string& key, const RunResult& result);

}  // namespace xtalk::spice
