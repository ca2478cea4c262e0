#pragma once

#include <functional>
#include <iosfwd>
#include <string>
#include <vector>

#include "stack/calibrate.h"
#include "stack/stack.h"

namespace xtalk::stack {

// Raise whenever the entry layout or the meaning of a stored value changes.
// Changes to the solver and stack code reach the key through the digest of
// src/field and src/stack that the build writes.
constexpr int kCalibrationCacheFormat = 1;

std::string sha256_hex(const std::string& bytes);

// Writes text to a temporary file beside path, named by process and call so
// that no two writers share it, then renames it over path, so a reader never
// sees half an entry. Throws naming what and the path on any failure.
void write_atomically(const std::string& path, const std::string& text, const std::string& what);

// Makes the folder and its parents. Throws naming the folder, what it was
// made for and the reason.
void make_folder(const std::string& folder, const std::string& what);

// Throws naming the path when the file cannot be read.
std::string file_sha256(const std::string& path);

// SHA-256 over the role and content of each kit file that read_stack reads,
// the calibration settings, the entry format and the source digest. File locations do not enter,
// so a copy of the kit elsewhere shares its entries.
std::string calibration_key(const KitPaths& paths, const CalibrationSettings& settings);

std::string calibration_entry_path(const std::string& folder, const std::string& key);

enum class CacheOutcome { hit, missing, rejected };

struct CacheLookup {
    CacheOutcome outcome = CacheOutcome::missing;
    std::string problem;  // why a present entry was rejected
    std::vector<Calibration> calibrations;
};

// On a hit the stored permittivities are applied to the stack. A rejected
// entry leaves the stack as it was.
CacheLookup load_calibration(const std::string& folder, const std::string& key, Stack& stack);

// Writes a temporary file beside the entry and renames it over the entry, so a
// reader sees either the old entry or the whole new one. Throws naming the
// path on any failure.
void store_calibration(const std::string& folder, const std::string& key, const Stack& stack,
                       const std::vector<Calibration>& calibrations);

using Calibrator = std::function<std::vector<Calibration>(Stack&)>;

struct CachedCalibration {
    std::vector<Calibration> calibrations;
    CacheOutcome outcome = CacheOutcome::missing;
    std::string path;
};

// The stack must come straight from read_stack. A missing entry is calibrated
// and stored; a rejected one is reported on the log in one line, then
// calibrated and rewritten. Without a calibrator, calibrate_lateral runs and
// reports its progress and the stored entry on the log.
CachedCalibration calibrate_cached(Stack& stack, const std::string& folder, std::ostream& log,
                                   const Calibrator& calibrate = {});

}  // namespace xtalk::stack
