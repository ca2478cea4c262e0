#include "stack/calibration_cache.h"

#include "calibration_source.h"

#include <openssl/evp.h>
#include <unistd.h>

#include <atomic>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <memory>
#include <ostream>
#include <sstream>
#include <stdexcept>

#include <nlohmann/json.hpp>

namespace xtalk::stack {

namespace {

namespace fs = std::filesystem;
using nlohmann::json;

class Digest {
public:
    Digest() : context_(EVP_MD_CTX_new(), EVP_MD_CTX_free) {
        if (!context_ || EVP_DigestInit_ex(context_.get(), EVP_sha256(), nullptr) != 1)
            throw std::runtime_error("OpenSSL could not start a SHA-256 digest");
    }

    void add(const char* bytes, std::size_t count) {
        if (EVP_DigestUpdate(context_.get(), bytes, count) != 1)
            throw std::runtime_error("OpenSSL SHA-256 update failed");
    }

    std::string hex() {
        unsigned char value[EVP_MAX_MD_SIZE];
        unsigned int length = 0;
        if (EVP_DigestFinal_ex(context_.get(), value, &length) != 1)
            throw std::runtime_error("OpenSSL SHA-256 final step failed");
        static const char digits[] = "0123456789abcdef";
        std::string text;
        for (unsigned int k = 0; k < length; ++k) {
            text += digits[value[k] >> 4];
            text += digits[value[k] & 0xf];
        }
        return text;
    }

private:
    std::unique_ptr<EVP_MD_CTX, decltype(&EVP_MD_CTX_free)> context_;
};

std::string exact(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.17g", value);
    return text;
}

std::string problem_text(const std::string& where, const std::string& what) { return where + ": " + what; }

double number(const json& node, const char* field, const std::string& where) {
    const json& value = node.at(field);
    if (!value.is_number()) throw std::runtime_error(problem_text(where, std::string(field) + " is not a number"));
    double result = value.get<double>();
    if (!std::isfinite(result)) throw std::runtime_error(problem_text(where, std::string(field) + " is not finite"));
    return result;
}

json row_json(const Calibration& row) {
    return {{"layer", row.layer},
            {"fitted", row.fitted},
            {"spacing", row.spacing},
            {"sidewall_target", row.sidewall_target},
            {"sidewall_achieved", row.sidewall_achieved},
            {"sidewall_at_vertical", row.sidewall_at_vertical},
            {"isolated_target", row.isolated_target},
            {"isolated_achieved", row.isolated_achieved},
            {"isolated_at_vertical", row.isolated_at_vertical},
            {"eps_vertical", row.eps_vertical},
            {"eps_level", row.eps_level},
            {"eps_between", row.eps_between},
            {"solves", row.solves}};
}

Calibration row_from_json(const json& node, const std::string& where) {
    Calibration row;
    row.layer = node.at("layer").get<std::string>();
    row.fitted = node.at("fitted").get<bool>();
    row.spacing = number(node, "spacing", where);
    row.sidewall_target = number(node, "sidewall_target", where);
    row.sidewall_achieved = number(node, "sidewall_achieved", where);
    row.sidewall_at_vertical = number(node, "sidewall_at_vertical", where);
    row.isolated_target = number(node, "isolated_target", where);
    row.isolated_achieved = number(node, "isolated_achieved", where);
    row.isolated_at_vertical = number(node, "isolated_at_vertical", where);
    row.eps_vertical = number(node, "eps_vertical", where);
    row.eps_level = number(node, "eps_level", where);
    row.eps_between = number(node, "eps_between", where);
    if (!node.at("solves").is_number_integer()) throw std::runtime_error(problem_text(where, "solves is not a count"));
    row.solves = node.at("solves").get<int>();
    if (row.solves < 0) throw std::runtime_error(problem_text(where, "solves is negative"));
    return row;
}

// Throws with the reason when the entry cannot be trusted for this stack.
std::vector<Calibration> read_entry(const std::string& path, const std::string& key, Stack& stack) {
    std::ifstream input(path, std::ios::binary);
    if (!input) throw std::runtime_error("cannot open the entry");
    std::stringstream buffer;
    buffer << input.rdbuf();
    if (input.bad()) throw std::runtime_error("cannot read the entry");

    const json entry = json::parse(buffer.str());
    if (!entry.is_object()) throw std::runtime_error("the entry is not a JSON object");
    if (!entry.at("format").is_number_integer() || entry.at("format").get<int>() != kCalibrationCacheFormat)
        throw std::runtime_error("format is not " + std::to_string(kCalibrationCacheFormat));
    if (entry.at("key").get<std::string>() != key)
        throw std::runtime_error("key inside the entry differs from the file name's key");

    const json& layers = entry.at("layers");
    const json& rows = entry.at("calibrations");
    if (!layers.is_array() || layers.size() != stack.layers.size())
        throw std::runtime_error("layers does not list the stack's " + std::to_string(stack.layers.size()) +
                                 " layers");
    if (!rows.is_array() || rows.size() != stack.layers.size())
        throw std::runtime_error("calibrations does not hold one row per layer");

    Stack fitted = stack;
    std::vector<Calibration> calibrations;
    for (std::size_t k = 0; k < stack.layers.size(); ++k) {
        Layer& layer = fitted.layers[k];
        const std::string where = "layer " + layer.name;
        if (layers[k].at("name").get<std::string>() != layer.name)
            throw std::runtime_error(problem_text(where, "missing or out of order in layers"));
        layer.eps_level = number(layers[k], "eps_level", where);
        layer.eps_between = number(layers[k], "eps_between", where);

        Calibration row = row_from_json(rows[k], where);
        if (row.layer != layer.name)
            throw std::runtime_error(problem_text(where, "missing or out of order in calibrations"));
        if (row.eps_level != layer.eps_level || row.eps_between != layer.eps_between)
            throw std::runtime_error(problem_text(where, "calibration row disagrees with layers"));

        // these come from read_stack, so a mismatch means the reader changed
        if (row.eps_vertical != layer.eps_gap_below)
            throw std::runtime_error(problem_text(where, "vertical permittivity differs from the stack just read"));
        if (row.fitted && row.spacing != layer.min_spacing)
            throw std::runtime_error(problem_text(where, "spacing differs from the stack just read"));
        calibrations.push_back(row);
    }
    require_fitted_range(fitted);

    stack = fitted;
    return calibrations;
}

}  // namespace

void make_folder(const std::string& folder, const std::string& what) {
    std::error_code error;
    fs::create_directories(folder, error);
    if (error) throw std::runtime_error(folder + ": cannot make the folder for the " + what + ": " + error.message());
}

void write_atomically(const std::string& path, const std::string& text, const std::string& what) {
    // the name must differ between processes and between threads of one process
    static std::atomic<unsigned> serial{0};
    const std::string temporary =
        path + ".tmp." + std::to_string(::getpid()) + "." + std::to_string(serial.fetch_add(1));
    std::error_code error;
    {
        std::ofstream output(temporary, std::ios::binary | std::ios::trunc);
        if (!output) throw std::runtime_error(temporary + ": cannot write the " + what);
        output << text;
        output.close();
        if (!output) {
            fs::remove(temporary, error);
            throw std::runtime_error(temporary + ": cannot write the " + what);
        }
    }
    fs::rename(temporary, path, error);
    if (error) {
        std::error_code ignored;
        fs::remove(temporary, ignored);
        throw std::runtime_error(path + ": cannot replace the " + what + ": " + error.message());
    }
}

std::string sha256_hex(const std::string& bytes) {
    Digest digest;
    digest.add(bytes.data(), bytes.size());
    return digest.hex();
}

std::string file_sha256(const std::string& path) {
    std::ifstream input(path, std::ios::binary);
    if (!input) throw std::runtime_error(path + ": cannot open to hash");
    Digest digest;
    char block[1 << 16];
    while (input) {
        input.read(block, sizeof block);
        digest.add(block, static_cast<std::size_t>(input.gcount()));
    }
    if (input.bad()) throw std::runtime_error(path + ": read failed while hashing");
    return digest.hex();
}

std::string calibration_key(const KitPaths& paths, const CalibrationSettings& settings) {
    std::ostringstream text;
    text << "xtalk stack calibration\n";
    text << "format " << kCalibrationCacheFormat << "\n";
    text << "source " << XTALK_CALIBRATION_SOURCE << "\n";
    text << "magic_tech " << file_sha256(paths.magic_tech) << "\n";
    text << "tech_lef " << file_sha256(paths.tech_lef) << "\n";
    text << "liberty " << file_sha256(paths.liberty) << "\n";
    text << "tolerance " << exact(settings.tolerance) << "\n";
    text << "settled " << exact(settings.settled) << "\n";
    text << "max_sweeps " << settings.max_sweeps << "\n";
    text << "top_fitted_level " << settings.top_fitted_level << "\n";
    const field::Limits& limits = settings.limits;
    text << "charge_energy " << exact(limits.charge_energy) << "\n";
    text << "symmetry " << exact(limits.symmetry) << "\n";
    text << "plane_row_sum " << exact(limits.plane_row_sum) << "\n";
    text << "max_halvings " << limits.max_halvings << "\n";
    text << "max_unknowns " << limits.max_unknowns << "\n";
    text << "side_margin " << exact(limits.side_margin) << "\n";
    text << "top_factor " << exact(limits.top_factor) << "\n";
    return sha256_hex(text.str());
}

std::string calibration_entry_path(const std::string& folder, const std::string& key) {
    return (fs::path(folder) / ("calibration-" + key + ".json")).string();
}

CacheLookup load_calibration(const std::string& folder, const std::string& key, Stack& stack) {
    CacheLookup lookup;
    const std::string path = calibration_entry_path(folder, key);
    std::error_code error;
    if (!fs::exists(path, error) && !error) return lookup;

    try {
        lookup.calibrations = read_entry(path, key, stack);
        lookup.outcome = CacheOutcome::hit;
    } catch (const std::exception& failure) {
        lookup.outcome = CacheOutcome::rejected;
        lookup.calibrations.clear();
        lookup.problem = failure.what();
    }
    return lookup;
}

void store_calibration(const std::string& folder, const std::string& key, const Stack& stack,
                       const std::vector<Calibration>& calibrations) {
    const std::string path = calibration_entry_path(folder, key);
    if (calibrations.size() != stack.layers.size())
        throw std::logic_error(path + ": " + std::to_string(calibrations.size()) + " calibration rows for " +
                               std::to_string(stack.layers.size()) + " layers");

    json entry;
    entry["format"] = kCalibrationCacheFormat;
    entry["key"] = key;
    entry["kit"] = stack.kit;
    entry["files"] = {{{"role", "magic_tech"}, {"path", stack.sources.magic_tech}},
                      {{"role", "tech_lef"}, {"path", stack.sources.tech_lef}},
                      {{"role", "liberty"}, {"path", stack.sources.liberty}}};
    entry["layers"] = json::array();
    for (const Layer& layer : stack.layers)
        entry["layers"].push_back(
            {{"name", layer.name}, {"eps_level", layer.eps_level}, {"eps_between", layer.eps_between}});
    entry["calibrations"] = json::array();
    for (const Calibration& row : calibrations) entry["calibrations"].push_back(row_json(row));

    make_folder(folder, "calibration cache");

    write_atomically(path, entry.dump(2) + "\n", "calibration cache entry");
}

CachedCalibration calibrate_cached(Stack& stack, const std::string& folder, std::ostream& log,
                                   const Calibrator& calibrate) {
    const std::string key = calibration_key(stack.sources, calibration_settings());
    CachedCalibration result;
    result.path = calibration_entry_path(folder, key);

    CacheLookup lookup = load_calibration(folder, key, stack);
    result.outcome = lookup.outcome;
    if (lookup.outcome == CacheOutcome::hit) {
        result.calibrations = std::move(lookup.calibrations);
        return result;
    }
    if (lookup.outcome == CacheOutcome::rejected) {
        std::string problem = lookup.problem;
        for (char& letter : problem)
            if (letter == '\n' || letter == '\r') letter = ' ';
        log << "xtalk: calibration cache entry " << result.path << " rejected (" << problem
            << "), calibrating afresh\n";
    }

    // a folder that cannot be made fails before the long calibration
    make_folder(folder, "calibration cache");
    if (calibrate) {
        result.calibrations = calibrate(stack);
        store_calibration(folder, key, stack, result.calibrations);
        return result;
    }
    log << "calibrating the stack, because " << folder << " holds no usable entry for this kit and solver" << std::endl;
    result.calibrations = calibrate_lateral(stack, kCalibrationSweeps, &log);
    store_calibration(folder, key, stack, result.calibrations);
    log << "calibration stored in " << result.path << std::endl;
    return result;
}

}  // namespace xtalk::stack
