#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <unistd.h>

#include "xtalk/workers.h"

using xtalk::crosstalk::run_workers;
using xtalk::crosstalk::WorkerJob;

namespace {

std::filesystem::path scratch(const std::string& name) {
    auto folder = std::filesystem::temp_directory_path() / ("xtalk_workers_" + std::to_string(getpid()) + "_" + name);
    std::filesystem::remove_all(folder);
    return folder;
}

}  // namespace

TEST(Workers, EachJobRunsInItsOwnFolder) {
    auto base = scratch("folders");
    std::vector<WorkerJob> jobs;
    for (int k = 0; k < 5; ++k)
        jobs.push_back({{"sh", "-c", "pwd > here.txt"}, (base / ("w" + std::to_string(k))).string()});
    run_workers(jobs, 2);
    for (int k = 0; k < 5; ++k) {
        std::ifstream input(base / ("w" + std::to_string(k)) / "here.txt");
        std::string line;
        std::getline(input, line);
        EXPECT_EQ(std::filesystem::path(line).filename(), "w" + std::to_string(k));
    }
    std::filesystem::remove_all(base);
}

TEST(Workers, AFailedJobFailsTheRunWithItsLog) {
    auto base = scratch("failed");
    std::vector<WorkerJob> jobs = {{{"sh", "-c", "exit 0"}, (base / "good").string()},
                                   {{"sh", "-c", "echo ngspice gave up; exit 3"}, (base / "bad").string()}};
    try {
        run_workers(jobs, 2);
        FAIL() << "a failed worker passed";
    } catch (const std::runtime_error& error) {
        std::string text = error.what();
        EXPECT_NE(text.find("exited with 3"), std::string::npos) << text;
        EXPECT_NE(text.find("ngspice gave up"), std::string::npos) << text;
    }
    std::filesystem::remove_all(base);
}

TEST(Workers, KilledAndMissingProgramsFail) {
    auto base = scratch("killed");
    EXPECT_THROW(run_workers({{{"sh", "-c", "kill -9 $$"}, (base / "k").string()}}, 1), std::runtime_error);
    EXPECT_THROW(run_workers({{{"/nonexistent/xtalk"}, (base / "m").string()}}, 1), std::runtime_error);
    EXPECT_THROW(run_workers({{{}, (base / "e").string()}}, 1), std::invalid_argument);
    EXPECT_THROW(run_workers({}, 0), std::invalid_argument);
    std::filesystem::remove_all(base);
}

TEST(Workers, CountLimitsTheProcessesAtOnce) {
    auto base = scratch("count");
    auto marker = base / "running";
    std::filesystem::create_directories(base);
    // each job fails when another holds the marker, so one worker at a time must pass
    std::string body = "set -e; mkdir " + marker.string() + "; sleep 0.2; rmdir " + marker.string();
    std::vector<WorkerJob> jobs;
    for (int k = 0; k < 4; ++k) jobs.push_back({{"sh", "-c", body}, (base / ("w" + std::to_string(k))).string()});
    EXPECT_NO_THROW(run_workers(jobs, 1));
    std::filesystem::remove_all(base);
}

TEST(Workers, AFolderThatCannotBeMadeIsNamed) {
    auto base = scratch("blocked");
    std::filesystem::create_directories(base);
    std::ofstream(base / "file") << "not a folder\n";
    std::string folder = (base / "file" / "w0").string();
    try {
        run_workers({{{"sh", "-c", "exit 0"}, folder}}, 1);
        FAIL() << "a run folder under a file was made";
    } catch (const std::runtime_error& error) {
        EXPECT_EQ(std::string(error.what()).rfind(folder + ": cannot make the folder for the worker's log and runs: ", 0),
                  0u)
            << error.what();
    }
    std::filesystem::remove_all(base);
}
