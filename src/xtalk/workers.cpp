#include "xtalk/workers.h"

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <deque>
#include <filesystem>
#include <fstream>
#include <map>
#include <stdexcept>

#include "stack/calibration_cache.h"

namespace xtalk::crosstalk {

namespace {

std::string log_tail(const std::string& path, std::size_t count = 8) {
    std::ifstream input(path);
    if (!input) return " (no log)";
    std::deque<std::string> lines;
    std::string line;
    while (std::getline(input, line)) {
        lines.push_back(line);
        if (lines.size() > count) lines.pop_front();
    }
    std::string tail;
    for (const auto& kept : lines) tail += "\n    " + kept;
    return tail;
}

pid_t start(const WorkerJob& job) {
    stack::make_folder(job.folder, "worker's log and runs");
    std::string log = (std::filesystem::path(job.folder) / "worker.log").string();
    std::vector<char*> argv;
    for (const auto& argument : job.arguments) argv.push_back(const_cast<char*>(argument.c_str()));
    argv.push_back(nullptr);

    pid_t child = fork();
    if (child < 0) throw std::runtime_error("cannot start a worker: fork failed");
    if (child == 0) {
        int output = open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        int input = open("/dev/null", O_RDONLY);
        if (output < 0 || input < 0 || chdir(job.folder.c_str()) != 0) _exit(126);
        dup2(input, 0);
        dup2(output, 1);
        dup2(output, 2);
        execvp(argv[0], argv.data());
        _exit(127);
    }
    return child;
}

}  // namespace

void run_workers(const std::vector<WorkerJob>& jobs, int count) {
    if (count < 1) throw std::invalid_argument("at least one worker is needed");
    for (const auto& job : jobs)
        if (job.arguments.empty() || job.folder.empty()) throw std::invalid_argument("a worker job has no program or folder");

    std::map<pid_t, std::size_t> running;
    std::string failures;
    std::size_t next = 0;
    while (next < jobs.size() || !running.empty()) {
        while (next < jobs.size() && static_cast<int>(running.size()) < count) {
            running[start(jobs[next])] = next;
            ++next;
        }
        int status = 0;
        pid_t done = waitpid(-1, &status, 0);
        if (done < 0) throw std::runtime_error("lost track of the workers");
        auto found = running.find(done);
        if (found == running.end()) continue;
        const WorkerJob& job = jobs[found->second];
        running.erase(found);
        if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) {
            std::string how = WIFEXITED(status) ? "exited with " + std::to_string(WEXITSTATUS(status))
                                                : "was killed by signal " + std::to_string(WTERMSIG(status));
            failures += "\n  worker in " + job.folder + " " + how + ":" +
                        log_tail((std::filesystem::path(job.folder) / "worker.log").string());
        }
    }
    if (!failures.empty()) throw std::runtime_error("workers failed:" + failures);
}

}  // namespace xtalk::crosstalk
