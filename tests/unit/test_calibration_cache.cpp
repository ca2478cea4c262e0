#include <gtest/gtest.h>
#include <unistd.h>

#include <cctype>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>
#include <nlohmann/json.hpp>
#include <sstream>

#include "stack/calibration_cache.h"

using namespace xtalk;
namespace fs = std::filesystem;
using nlohmann::json;

namespace {

stack::KitPaths kit_files() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root) throw std::runtime_error("PDK_ROOT is not set");
    return stack::kit_paths(root, "sky130A");
}

// the kit copies hold a 13 MB Liberty file each, so every folder goes at exit
struct Folders {
    std::vector<fs::path> made;
    ~Folders() {
        std::error_code ignored;
        for (const auto& folder : made) fs::remove_all(folder, ignored);
    }
};
Folders folders;

fs::path fresh_folder(const std::string& name) {
    fs::path folder = fs::temp_directory_path() / ("xtalk-calcache-" + name + "-" + std::to_string(::getpid()));
    fs::remove_all(folder);
    fs::create_directories(folder);
    folders.made.push_back(folder);
    return folder;
}

std::string read_text(const fs::path& path) {
    std::ifstream input(path, std::ios::binary);
    if (!input) throw std::runtime_error(path.string() + ": cannot open");
    std::stringstream buffer;
    buffer << input.rdbuf();
    return buffer.str();
}

void write_text(const fs::path& path, const std::string& text) {
    std::ofstream output(path, std::ios::binary | std::ios::trunc);
    output << text;
    if (!output) throw std::runtime_error(path.string() + ": cannot write");
}

// the three files read_stack reads, copied under folder
stack::KitPaths copy_kit(const fs::path& folder) {
    stack::KitPaths original = kit_files();
    stack::KitPaths copy = original;
    fs::create_directories(folder);
    for (auto [from, to] : {std::pair{&original.magic_tech, &copy.magic_tech},
                            std::pair{&original.tech_lef, &copy.tech_lef}, std::pair{&original.liberty, &copy.liberty}}) {
        *to = (folder / fs::path(*from).filename()).string();
        fs::copy_file(*from, *to, fs::copy_options::overwrite_existing);
    }
    return copy;
}

void flip_byte(const std::string& path, std::size_t position) {
    std::string text = read_text(path);
    if (position >= text.size()) throw std::runtime_error(path + ": shorter than the byte to change");
    text[position] = static_cast<char>(text[position] ^ 0x01);
    write_text(path, text);
}

// toggles the case of the first letter on the first '#' comment line
void change_comment(const std::string& path) {
    std::string text = read_text(path);
    std::size_t line = 0;
    while (line < text.size()) {
        std::size_t end = text.find('\n', line);
        if (end == std::string::npos) end = text.size();
        if (text[line] == '#') {
            for (std::size_t k = line + 1; k < end; ++k) {
                if (std::isalpha(static_cast<unsigned char>(text[k]))) {
                    text[k] = static_cast<char>(text[k] ^ 0x20);
                    write_text(path, text);
                    return;
                }
            }
        }
        line = end + 1;
    }
    throw std::runtime_error(path + ": no comment line with a letter");
}

// Stands in for calibrate_lateral: sets in-range values derived from each
// gap below and counts its calls.
stack::Calibrator stand_in(int& calls, double factor = 1.1) {
    return [&calls, factor](stack::Stack& stack) {
        ++calls;
        std::vector<stack::Calibration> rows;
        for (std::size_t k = 0; k < stack.layers.size(); ++k) {
            stack::Layer& layer = stack.layers[k];
            stack::Calibration row;
            row.layer = layer.name;
            row.fitted = k <= 3;
            row.eps_vertical = layer.eps_gap_below;
            if (row.fitted) {
                row.spacing = layer.min_spacing;
                layer.eps_level = layer.eps_gap_below * factor;
                layer.eps_between = layer.eps_gap_below * (factor + 0.05);
            }
            row.eps_level = layer.eps_level;
            row.eps_between = layer.eps_between;
            row.solves = 3;
            rows.push_back(row);
        }
        return rows;
    };
}

std::size_t line_count(const std::string& text) {
    std::size_t count = 0;
    for (char letter : text)
        if (letter == '\n') ++count;
    return count;
}

// kit stack with stand-in values and its entry stored under folder
struct StoredEntry {
    stack::Stack fitted;
    std::vector<stack::Calibration> rows;
    std::string key;
    std::string path;
};

StoredEntry store_stand_in(const fs::path& folder) {
    StoredEntry entry;
    entry.fitted = stack::read_stack(kit_files());
    int calls = 0;
    entry.rows = stand_in(calls)(entry.fitted);
    entry.key = stack::calibration_key(entry.fitted.sources, stack::calibration_settings());
    stack::store_calibration(folder.string(), entry.key, entry.fitted, entry.rows);
    entry.path = stack::calibration_entry_path(folder.string(), entry.key);
    return entry;
}

// Rewrites the entry through edit, then requires calibrate_cached to reject
// it with one log line, calibrate afresh and leave an entry that hits.
void expect_recomputed(const fs::path& folder, const std::function<void(const std::string& path)>& edit) {
    StoredEntry entry = store_stand_in(folder);
    edit(entry.path);

    stack::Stack stack = stack::read_stack(kit_files());
    int calls = 0;
    std::ostringstream log;
    auto result = stack::calibrate_cached(stack, folder.string(), log, stand_in(calls, 1.2));
    EXPECT_EQ(result.outcome, stack::CacheOutcome::rejected);
    EXPECT_EQ(calls, 1);
    EXPECT_EQ(line_count(log.str()), 1u) << log.str();
    EXPECT_NE(log.str().find(entry.path), std::string::npos) << log.str();
    EXPECT_DOUBLE_EQ(stack.layer("met2").eps_level, stack.layer("met2").eps_gap_below * 1.2);

    stack::Stack again = stack::read_stack(kit_files());
    auto second = stack::calibrate_cached(again, folder.string(), log, stand_in(calls, 1.2));
    EXPECT_EQ(second.outcome, stack::CacheOutcome::hit);
    EXPECT_EQ(calls, 1);
    EXPECT_EQ(again.layer("met2").eps_level, stack.layer("met2").eps_level);
}

void edit_json(const std::string& path, const std::function<void(json&)>& change) {
    json entry = json::parse(read_text(path));
    change(entry);
    write_text(path, entry.dump(2));
}

}  // namespace

// FIPS 180-2, Secure Hash Standard, appendix B.1 and B.2, and the empty message
TEST(Sha256, PublishedExamples) {
    EXPECT_EQ(stack::sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
    EXPECT_EQ(stack::sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
    EXPECT_EQ(stack::sha256_hex("abcdbcdecdefdefgefghfghighijhijkijkljklmklmnlmnomnopnopq"),
              "248d6a61d20638b8e5c026930c3e6039a33ce45964ff2167f6ecedd419db06c1");
}

TEST(Sha256, FileAcrossReadBlocksMatchesItsBytes) {
    fs::path folder = fresh_folder("file-hash");
    std::string bytes;
    for (int k = 0; k < 200000; ++k) bytes += static_cast<char>(k * 7 % 251);
    write_text(folder / "data", bytes);
    EXPECT_EQ(stack::file_sha256((folder / "data").string()), stack::sha256_hex(bytes));

    write_text(folder / "empty", "");
    EXPECT_EQ(stack::file_sha256((folder / "empty").string()), stack::sha256_hex(""));
}

TEST(Sha256, MissingFileFailsNamingIt) {
    fs::path missing = fresh_folder("missing-hash") / "absent.tech";
    try {
        stack::file_sha256(missing.string());
        FAIL() << "no error for a missing file";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find(missing.string()), std::string::npos) << error.what();
    }
}

TEST(CalibrationKey, SameFilesElsewhereShareTheKey) {
    stack::KitPaths copy = copy_kit(fresh_folder("same-files"));
    auto settings = stack::calibration_settings();
    EXPECT_EQ(stack::calibration_key(copy, settings), stack::calibration_key(kit_files(), settings));
}

TEST(CalibrationKey, OneChangedByteInAnyKitFileChangesTheKey) {
    auto settings = stack::calibration_settings();
    const std::string original = stack::calibration_key(kit_files(), settings);
    for (auto role : {&stack::KitPaths::magic_tech, &stack::KitPaths::tech_lef, &stack::KitPaths::liberty}) {
        stack::KitPaths copy = copy_kit(fresh_folder("changed-byte"));
        flip_byte(copy.*role, fs::file_size(copy.*role) / 2);
        EXPECT_NE(stack::calibration_key(copy, settings), original) << copy.*role;
    }
}

TEST(CalibrationKey, SwappedRolesChangeTheKey) {
    auto settings = stack::calibration_settings();
    stack::KitPaths swapped = kit_files();
    const std::string original = stack::calibration_key(swapped, settings);
    std::swap(swapped.magic_tech, swapped.tech_lef);
    EXPECT_NE(stack::calibration_key(swapped, settings), original);
}

TEST(CalibrationKey, EachSettingChangesTheKey) {
    const stack::KitPaths paths = kit_files();
    const auto base = stack::calibration_settings();
    const std::string original = stack::calibration_key(paths, base);
    EXPECT_EQ(stack::calibration_key(paths, stack::calibration_settings()), original);

    std::vector<std::pair<std::string, std::function<void(stack::CalibrationSettings&)>>> changes = {
        {"tolerance", [](auto& s) { s.tolerance *= 1.5; }},
        {"settled", [](auto& s) { s.settled *= 1.5; }},
        {"max_sweeps", [](auto& s) { s.max_sweeps += 1; }},
        {"top_fitted_level", [](auto& s) { s.top_fitted_level += 1; }},
        {"charge_energy", [](auto& s) { s.limits.charge_energy *= 1.5; }},
        {"symmetry", [](auto& s) { s.limits.symmetry *= 1.5; }},
        {"plane_row_sum", [](auto& s) { s.limits.plane_row_sum *= 1.5; }},
        {"max_halvings", [](auto& s) { s.limits.max_halvings += 1; }},
        {"max_unknowns", [](auto& s) { s.limits.max_unknowns += 1; }},
        {"side_margin", [](auto& s) { s.limits.side_margin *= 1.5; }},
        {"top_factor", [](auto& s) { s.limits.top_factor *= 1.5; }},
    };
    for (const auto& [name, change] : changes) {
        auto settings = base;
        change(settings);
        EXPECT_NE(stack::calibration_key(paths, settings), original) << name;
    }
}

TEST(CalibrationKey, MissingKitFileFails) {
    stack::KitPaths copy = copy_kit(fresh_folder("missing-kit-file"));
    fs::remove(copy.tech_lef);
    EXPECT_THROW(stack::calibration_key(copy, stack::calibration_settings()), std::runtime_error);

    stack::KitPaths empty;
    EXPECT_THROW(stack::calibration_key(empty, stack::calibration_settings()), std::runtime_error);
}

TEST(CalibrationCache, HitAppliesTheStoredValuesAndRows) {
    fs::path folder = fresh_folder("hit");
    StoredEntry entry = store_stand_in(folder);

    stack::Stack stack = stack::read_stack(kit_files());
    auto lookup = stack::load_calibration(folder.string(), entry.key, stack);
    ASSERT_EQ(lookup.outcome, stack::CacheOutcome::hit) << lookup.problem;
    ASSERT_EQ(lookup.calibrations.size(), entry.rows.size());
    for (std::size_t k = 0; k < stack.layers.size(); ++k) {
        EXPECT_EQ(stack.layers[k].eps_level, entry.fitted.layers[k].eps_level) << stack.layers[k].name;
        EXPECT_EQ(stack.layers[k].eps_between, entry.fitted.layers[k].eps_between) << stack.layers[k].name;
    }
    EXPECT_EQ(stack::calibration_report(lookup.calibrations), stack::calibration_report(entry.rows));
}

TEST(CalibrationCache, ChangedKitFileMissesAndSameFilesHit) {
    fs::path folder = fresh_folder("changed-kit");
    stack::KitPaths copy = copy_kit(folder / "kit");
    std::string cache = (folder / "cache").string();
    int calls = 0;
    std::ostringstream log;

    stack::Stack first = stack::read_stack(copy);
    auto cold = stack::calibrate_cached(first, cache, log, stand_in(calls));
    EXPECT_EQ(cold.outcome, stack::CacheOutcome::missing);
    EXPECT_EQ(calls, 1);

    stack::Stack second = stack::read_stack(copy);
    auto warm = stack::calibrate_cached(second, cache, log, stand_in(calls));
    EXPECT_EQ(warm.outcome, stack::CacheOutcome::hit);
    EXPECT_EQ(calls, 1);
    EXPECT_EQ(warm.path, cold.path);

    change_comment(copy.magic_tech);
    stack::Stack third = stack::read_stack(copy);
    auto changed = stack::calibrate_cached(third, cache, log, stand_in(calls));
    EXPECT_EQ(changed.outcome, stack::CacheOutcome::missing);
    EXPECT_EQ(calls, 2);
    EXPECT_NE(changed.path, cold.path);
    EXPECT_EQ(log.str(), "");
}

TEST(CalibrationCache, SettingsChangeMisses) {
    fs::path folder = fresh_folder("settings");
    StoredEntry entry = store_stand_in(folder);
    stack::Stack stack = stack::read_stack(kit_files());

    auto settings = stack::calibration_settings();
    settings.limits.charge_energy *= 2.0;
    std::string other = stack::calibration_key(stack.sources, settings);
    EXPECT_EQ(stack::load_calibration(folder.string(), other, stack).outcome, stack::CacheOutcome::missing);
    EXPECT_EQ(stack::load_calibration(folder.string(), entry.key, stack).outcome, stack::CacheOutcome::hit);
}

TEST(CalibrationCache, GarbledEntryIsRecomputed) {
    std::vector<std::pair<std::string, std::function<void(const std::string&)>>> edits = {
        {"not JSON", [](const std::string& path) { write_text(path, "calibration: yes\n"); }},
        {"empty", [](const std::string& path) { write_text(path, ""); }},
        {"truncated",
         [](const std::string& path) {
             std::string text = read_text(path);
             write_text(path, text.substr(0, text.size() / 2));
         }},
        {"closing brace cut",
         [](const std::string& path) {
             std::string text = read_text(path);
             write_text(path, text.substr(0, text.rfind('}')));
         }},
        {"value is text", [](const std::string& path) {
             edit_json(path, [](json& entry) { entry["layers"][2]["eps_level"] = "4.1"; });
         }},
        {"value is null", [](const std::string& path) {
             edit_json(path, [](json& entry) { entry["layers"][2]["eps_between"] = nullptr; });
         }},
        {"row count missing", [](const std::string& path) {
             edit_json(path, [](json& entry) { entry["calibrations"][1].erase("solves"); });
         }},
    };
    for (const auto& [name, edit] : edits) {
        SCOPED_TRACE(name);
        expect_recomputed(fresh_folder("garbled"), edit);
    }
}

TEST(CalibrationCache, MismatchedEntryIsRecomputed) {
    std::vector<std::pair<std::string, std::function<void(json&)>>> edits = {
        {"key inside differs", [](json& entry) { entry["key"] = stack::sha256_hex("another entry"); }},
        {"format differs", [](json& entry) { entry["format"] = stack::kCalibrationCacheFormat + 1; }},
        {"layer missing",
         [](json& entry) {
             entry["layers"].erase(3);
             entry["calibrations"].erase(3);
         }},
        {"layers out of order",
         [](json& entry) {
             std::swap(entry["layers"][1], entry["layers"][2]);
             std::swap(entry["calibrations"][1], entry["calibrations"][2]);
         }},
        {"row disagrees with layers",
         [](json& entry) {
             double eps = entry["layers"][2]["eps_level"].get<double>();
             entry["calibrations"][2]["eps_level"] = eps * 1.01;
         }},
        {"vertical permittivity differs",
         [](json& entry) {
             double eps = entry["calibrations"][1]["eps_vertical"].get<double>();
             entry["calibrations"][1]["eps_vertical"] = eps * (1.0 + 1e-9);
         }},
    };
    for (const auto& [name, edit] : edits) {
        SCOPED_TRACE(name);
        expect_recomputed(fresh_folder("mismatched"), [&](const std::string& path) { edit_json(path, edit); });
    }
}

TEST(CalibrationCache, ValueJustPastRangeIsRecomputed) {
    auto set_met2 = [](double eps) {
        return [eps](json& entry) {
            entry["layers"][2]["eps_between"] = eps;
            entry["calibrations"][2]["eps_between"] = eps;
        };
    };
    for (double eps : {2.4999, 8.0001}) {
        SCOPED_TRACE(eps);
        expect_recomputed(fresh_folder("past-range"), [&](const std::string& path) { edit_json(path, set_met2(eps)); });
    }

    // the ends themselves are trusted
    for (double eps : {2.5, 8.0}) {
        SCOPED_TRACE(eps);
        fs::path folder = fresh_folder("range-end");
        StoredEntry entry = store_stand_in(folder);
        edit_json(entry.path, set_met2(eps));
        stack::Stack stack = stack::read_stack(kit_files());
        auto lookup = stack::load_calibration(folder.string(), entry.key, stack);
        EXPECT_EQ(lookup.outcome, stack::CacheOutcome::hit) << lookup.problem;
        EXPECT_EQ(stack.layer("met2").eps_between, eps);
    }
}

TEST(CalibrationCache, RejectedEntryLeavesTheStackAlone) {
    fs::path folder = fresh_folder("rejected-stack");
    StoredEntry entry = store_stand_in(folder);
    edit_json(entry.path, [](json& entry) {
        entry["layers"][4]["eps_level"] = 9.0;
        entry["calibrations"][4]["eps_level"] = 9.0;
    });

    stack::Stack stack = stack::read_stack(kit_files());
    const stack::Stack before = stack;
    auto lookup = stack::load_calibration(folder.string(), entry.key, stack);
    EXPECT_EQ(lookup.outcome, stack::CacheOutcome::rejected);
    EXPECT_NE(lookup.problem.find("met4"), std::string::npos) << lookup.problem;
    EXPECT_TRUE(lookup.calibrations.empty());
    for (std::size_t k = 0; k < stack.layers.size(); ++k) {
        EXPECT_EQ(stack.layers[k].eps_level, before.layers[k].eps_level);
        EXPECT_EQ(stack.layers[k].eps_between, before.layers[k].eps_between);
    }
}

TEST(CalibrationCache, StoreLeavesOnlyTheEntry) {
    fs::path folder = fresh_folder("store");
    StoredEntry entry = store_stand_in(folder);
    stack::store_calibration(folder.string(), entry.key, entry.fitted, entry.rows);
    std::vector<fs::path> files;
    for (const auto& item : fs::directory_iterator(folder)) files.push_back(item.path());
    ASSERT_EQ(files.size(), 1u);
    EXPECT_EQ(files.front().string(), entry.path);
}

TEST(CalibrationCache, UnwritableFolderFailsNamingIt) {
    fs::path folder = fresh_folder("unwritable");
    write_text(folder / "plain", "a file, not a folder\n");
    std::string cache = (folder / "plain" / "cache").string();

    stack::Stack stack = stack::read_stack(kit_files());
    int calls = 0;
    auto rows = stand_in(calls)(stack);
    try {
        stack::store_calibration(cache, "0123", stack, rows);
        FAIL() << "no error for a folder under a plain file";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find(cache), std::string::npos) << error.what();
    }

    stack::Stack fresh = stack::read_stack(kit_files());
    std::ostringstream log;
    calls = 0;
    EXPECT_THROW(stack::calibrate_cached(fresh, cache, log, stand_in(calls)), std::runtime_error);
    EXPECT_EQ(calls, 0);
}

// The only real calibration of this suite, because one takes about 16 s.
TEST(CalibrationCache, RealCalibrationColdThenWarm) {
    fs::path folder = fresh_folder("real");
    std::ostringstream progress;
    std::ostringstream log;

    stack::Stack cold = stack::read_stack(kit_files());
    auto first = stack::calibrate_cached(cold, folder.string(), progress);
    EXPECT_EQ(first.outcome, stack::CacheOutcome::missing);
    ASSERT_EQ(first.calibrations.size(), cold.layers.size());
    EXPECT_TRUE(fs::exists(first.path));

    stack::Stack warm = stack::read_stack(kit_files());
    int calls = 0;
    auto second = stack::calibrate_cached(warm, folder.string(), log, stand_in(calls));
    EXPECT_EQ(second.outcome, stack::CacheOutcome::hit);
    EXPECT_EQ(calls, 0);
    for (std::size_t k = 0; k < cold.layers.size(); ++k) {
        EXPECT_EQ(warm.layers[k].eps_level, cold.layers[k].eps_level) << cold.layers[k].name;
        EXPECT_EQ(warm.layers[k].eps_between, cold.layers[k].eps_between) << cold.layers[k].name;
    }
    EXPECT_EQ(stack::calibration_report(second.calibrations), stack::calibration_report(first.calibrations));
    EXPECT_EQ(log.str(), "");

    // the cold run names each level it solves, with counts, and where it stored the entry
    const std::string text = progress.str();
    EXPECT_NE(text.find("calibrating: li1 at the vertical permittivity (1 of 6)"), std::string::npos) << text;
    EXPECT_NE(text.find("calibrating met2 (3 of 4), sweep 1\n"), std::string::npos) << text;
    EXPECT_NE(text.find("calibrating met3 (4 of 4), sweep 1\n"), std::string::npos) << text;
    EXPECT_NE(text.find("calibration sweep 1 moved"), std::string::npos) << text;
    EXPECT_NE(text.find("calibration stored in " + first.path), std::string::npos) << text;
    EXPECT_EQ(text.find("met4 ("), std::string::npos) << text;
}
