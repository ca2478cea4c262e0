#include <gtest/gtest.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <sstream>

#include "spice/run_cache.h"
#include "stack/stack.h"

using namespace xtalk;
namespace fs = std::filesystem;

namespace {

struct Folders {
    std::vector<fs::path> made;
    ~Folders() {
        std::error_code ignored;
        for (const auto& folder : made) fs::remove_all(folder, ignored);
    }
};
Folders folders;

fs::path fresh_folder(const std::string& name) {
    fs::path folder = fs::temp_directory_path() / ("xtalk-runcache-" + name + "-" + std::to_string(::getpid()));
    fs::remove_all(folder);
    fs::create_directories(folder);
    folders.made.push_back(folder);
    return folder;
}

void write_text(const fs::path& path, const std::string& text) {
    fs::create_directories(path.parent_path());
    std::ofstream output(path, std::ios::binary | std::ios::trunc);
    output << text;
    if (!output) throw std::runtime_error(path.string() + ": cannot write");
}

// A deck that includes a cell file and a library whose tt section includes
// a nested model file. The ss section names another file.
struct Bench {
    fs::path folder;
    spice::RunPoint point;
};

Bench bench(const std::string& name) {
    Bench made;
    made.folder = fresh_folder(name);
    write_text(made.folder / "cells.sp", ".subckt cell a b\nr1 a b 1k\n.ends\n");
    write_text(made.folder / "models" / "library.sp",
               "* two corners\n.lib tt\n.include tt/fet.sp\n.endl tt\n.lib ss\n.include ss/fet.sp\n.endl ss\n");
    write_text(made.folder / "models" / "tt" / "fet.sp", ".model n nmos level=1\n");
    write_text(made.folder / "models" / "ss" / "fet.sp", ".model n nmos level=1 vto=0.9\n");
    made.point.deck = {"cache bench", ".lib models/library.sp tt", ".include " + (made.folder / "cells.sp").string(),
                       "v1 a 0 1", "x1 a 0 cell", ".tran 1p 1n", ".end"};
    made.point.alters = {"alter @vagg[pwl] = [ 0 0 1e-10 0 2e-10 1.8 ]"};
    made.point.version = "ngspice-45";
    return made;
}

std::string key_of(const Bench& made) { return spice::run_key(made.point, made.folder.string()); }

spice::RunResult good_run() {
    spice::RunResult result;
    result.succeeded = true;
    result.values = {{"stage_delay", 3.25e-10}, {"driver_delay", 2.875e-10}};
    return result;
}

}  // namespace

TEST(RunCache, IncludesFollowTheSectionAndNesting) {
    const Bench made = bench("includes");
    const auto files = spice::deck_includes(made.point.deck, made.folder.string());
    ASSERT_EQ(files.size(), 3u);
    EXPECT_EQ(files[0].path, (made.folder / "models" / "library.sp").string());
    EXPECT_EQ(files[1].path, (made.folder / "models" / "tt" / "fet.sp").string());
    EXPECT_EQ(files[2].path, (made.folder / "cells.sp").string());
    EXPECT_EQ(files[1].sha256, stack::file_sha256(files[1].path));
}

TEST(RunCache, KitModelSection) {
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_NE(root, nullptr);
    const fs::path combined = fs::path(root) / "sky130A" / "libs.tech" / "combined";
    const auto files = spice::deck_includes({"title", ".lib " + (combined / "sky130.lib.spice").string() + " tt"});
    std::vector<std::string> names;
    for (const auto& file : files) names.push_back(fs::relative(file.path, combined).string());
    EXPECT_EQ(names.front(), "sky130.lib.spice");
    EXPECT_NE(std::find(names.begin(), names.end(), "continuous/models_fet.spice"), names.end());
    EXPECT_NE(std::find(names.begin(), names.end(), "corners/tt.spice"), names.end());
    EXPECT_EQ(std::find(names.begin(), names.end(), "corners/ss.spice"), names.end());
}

TEST(RunCache, HitOnTheSameInputs) {
    const Bench made = bench("hit");
    const fs::path cache = made.folder / "cache";
    const std::string key = key_of(made);
    EXPECT_EQ(spice::load_run(cache.string(), key).outcome, stack::CacheOutcome::missing);

    spice::store_run(cache.string(), key, good_run());
    Bench again;
    again.folder = made.folder;
    again.point.deck = made.point.deck;
    again.point.alters = made.point.alters;
    again.point.version = made.point.version;
    EXPECT_EQ(key_of(again), key);
    const spice::RunLookup lookup = spice::load_run(cache.string(), key);
    EXPECT_EQ(lookup.outcome, stack::CacheOutcome::hit);
    EXPECT_EQ(lookup.values, good_run().values);

    // only the entry is left behind
    int files = 0;
    for (const auto& item : fs::directory_iterator(cache)) {
        ++files;
        EXPECT_EQ(item.path().filename().string(), "run-" + key + ".json");
    }
    EXPECT_EQ(files, 1);
}

TEST(RunCache, ChangedIncludeMisses) {
    Bench made = bench("include");
    const std::string key = key_of(made);

    write_text(made.folder / "cells.sp", ".subckt cell a b\nr1 a b 2k\n.ends\n");
    const std::string top = key_of(made);
    EXPECT_NE(top, key);

    write_text(made.folder / "models" / "tt" / "fet.sp", ".model n nmos level=1 vto=0.5\n");
    const std::string nested = key_of(made);
    EXPECT_NE(nested, top);

    // the ss section is never loaded
    write_text(made.folder / "models" / "ss" / "fet.sp", ".model n nmos level=1 vto=1.0\n");
    EXPECT_EQ(key_of(made), nested);
}

TEST(RunCache, ChangedAlterVersionOrDeckMisses) {
    const Bench made = bench("alter");
    const std::string key = key_of(made);

    Bench changed = made;
    changed.point.alters = {"alter @vagg[pwl] = [ 0 0 1.1e-10 0 2.1e-10 1.8 ]"};
    EXPECT_NE(key_of(changed), key);
    changed.point.alters = {};
    EXPECT_NE(key_of(changed), key);

    changed = made;
    changed.point.version = "ngspice-44";
    EXPECT_NE(key_of(changed), key);

    changed = made;
    changed.point.deck[5] = ".tran 1p 2n";
    EXPECT_NE(key_of(changed), key);

    // two alters joined differently are still two different points
    changed = made;
    changed.point.alters = {"a", "b"};
    Bench joined = made;
    joined.point.alters = {"a\nb"};
    EXPECT_NE(key_of(changed), key_of(joined));
}

TEST(RunCache, MissingIncludeFails) {
    Bench made = bench("missing");
    fs::remove(made.folder / "cells.sp");
    EXPECT_THROW(key_of(made), std::runtime_error);

    made = bench("section");
    made.point.deck[1] = ".lib models/library.sp ff";
    EXPECT_THROW(key_of(made), std::runtime_error);

    made = bench("bare");
    made.point.deck[2] = ".include";
    EXPECT_THROW(key_of(made), std::runtime_error);
}

TEST(RunCache, GarbledEntryMissesAndIsOverwritten) {
    const Bench made = bench("garbled");
    const std::string folder = (made.folder / "cache").string();
    const std::string key = key_of(made);
    const std::string path = spice::run_entry_path(folder, key);
    const std::string other_key(64, 'a');

    const std::string format = std::to_string(spice::kRunCacheFormat);
    const std::string foreign = std::to_string(spice::kRunCacheFormat + 1);
    const std::vector<std::string> garbled = {
        "{ not json",
        "[]",
        "{\"format\": " + format + ", \"key\": \"" + key + "\", \"values\": {}}",
        "{\"format\": " + format + ", \"key\": \"" + key + "\", \"values\": {\"stage_delay\": \"3e-10\"}}",
        "{\"format\": " + format + ", \"key\": \"" + key + "\", \"values\": {\"stage_delay\": null}}",
        "{\"format\": " + foreign + ", \"key\": \"" + key + "\", \"values\": {\"stage_delay\": 3e-10}}",
        "{\"format\": " + format + ", \"key\": \"" + other_key + "\", \"values\": {\"stage_delay\": 3e-10}}",
        "{\"format\": " + format + ", \"key\": \"" + key + "\"}",
    };
    for (const auto& text : garbled) {
        write_text(path, text);
        const spice::RunLookup lookup = spice::load_run(folder, key);
        EXPECT_EQ(lookup.outcome, stack::CacheOutcome::rejected) << text;
        EXPECT_TRUE(lookup.values.empty()) << text;
        EXPECT_FALSE(lookup.problem.empty()) << text;
    }

    spice::store_run(folder, key, good_run());
    EXPECT_EQ(spice::load_run(folder, key).outcome, stack::CacheOutcome::hit);
}

TEST(RunCache, FailedRunIsNeverStored) {
    const Bench made = bench("failed");
    const std::string folder = (made.folder / "cache").string();
    const std::string key = key_of(made);

    spice::RunResult failed = good_run();
    failed.succeeded = false;
    failed.failure = "timestep too small";
    EXPECT_THROW(spice::store_run(folder, key, failed), std::logic_error);
    EXPECT_THROW(spice::store_run(folder, key, spice::RunResult{}), std::logic_error);

    spice::RunResult empty = good_run();
    empty.values.clear();
    EXPECT_THROW(spice::store_run(folder, key, empty), std::logic_error);

    spice::RunResult infinite = good_run();
    infinite.values["stage_delay"] = std::numeric_limits<double>::infinity();
    EXPECT_THROW(spice::store_run(folder, key, infinite), std::logic_error);
    infinite.values["stage_delay"] = std::nan("");
    EXPECT_THROW(spice::store_run(folder, key, infinite), std::logic_error);

    EXPECT_EQ(spice::load_run(folder, key).outcome, stack::CacheOutcome::missing);
}

TEST(RunCache, DefaultFolder) { EXPECT_EQ(spice::kDefaultRunCache, "build/cache/ngspice"); }

TEST(RunCache, CopyAtAnotherPathKeysTheSameRuns) {
    Bench original = bench("original");
    Bench copy = bench("copy");
    ASSERT_NE(original.folder, copy.folder);
    // the decks differ only in the path of the cell file they include
    EXPECT_NE(original.point.deck, copy.point.deck);
    EXPECT_EQ(key_of(original), key_of(copy));

    // the same path with other content still misses
    write_text(copy.folder / "cells.sp", ".subckt cell a b\nr1 a b 3k\n.ends\n");
    EXPECT_NE(key_of(original), key_of(copy));

    // and so does another section of the same library
    Bench other = bench("section");
    other.point.deck[1] = ".lib models/library.sp ss";
    EXPECT_NE(key_of(original), key_of(other));
}
