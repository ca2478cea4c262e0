#pragma once

#include <string>

#include "xtalk/sweep_command.h"

namespace xtalk::crosstalk {

// `xtalk ngspice-cost`: deck load time, seconds per run and stage delay
// against the maximum step, and an alter sweep against a reload per point.
int run_ngspice_cost(const Tool& tool, const std::string& list, const std::string& report,
                     const std::string& command, int workers, const std::string& run_folder);

// `xtalk cost-worker`, one deck of the cost measurement
int run_cost_worker(const std::string& task_path, const std::string& result_path);

}  // namespace xtalk::crosstalk
