#pragma once

#include <string>
#include <vector>

namespace xtalk::crosstalk {

// One worker process: its arguments (program first) and its own run folder,
// which becomes its working folder. Output goes to worker.log there.
struct WorkerJob {
    std::vector<std::string> arguments;
    std::string folder;
};

// Runs the jobs as child processes, at most count at once, and waits for all.
// Throws naming every job that exited non-zero or was killed, with the tail
// of its log; nothing a failed job wrote is used.
void run_workers(const std::vector<WorkerJob>& jobs, int count);

}  // namespace xtalk::crosstalk
