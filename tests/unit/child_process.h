#pragma once

#include <sys/wait.h>
#include <unistd.h>

#include <cstdio>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

// Runs measure in a child process and returns its figures. libngspice holds
// one circuit per process and loads a second deck in one process far slower
// than the first, so each deck of a test that needs two gets a process of its own.
inline std::vector<double> measured_in_child(const std::function<std::vector<double>()>& measure) {
    int pipe_ends[2];
    if (pipe(pipe_ends) != 0) throw std::runtime_error("pipe failed");
    const pid_t child = fork();
    if (child < 0) throw std::runtime_error("fork failed");
    if (child == 0) {
        close(pipe_ends[0]);
        std::string text;
        int status = 0;
        try {
            char number[40];
            for (double value : measure()) {
                std::snprintf(number, sizeof number, "%.17g\n", value);
                text += number;
            }
        } catch (const std::exception& failure) {
            text = failure.what();
            status = 1;
        }
        std::size_t written = 0;
        while (written < text.size()) {
            const ssize_t count = write(pipe_ends[1], text.data() + written, text.size() - written);
            if (count <= 0) _exit(2);
            written += static_cast<std::size_t>(count);
        }
        _exit(status);
    }
    close(pipe_ends[1]);
    std::string text;
    char buffer[4096];
    ssize_t count = 0;
    while ((count = read(pipe_ends[0], buffer, sizeof buffer)) > 0) text.append(buffer, static_cast<std::size_t>(count));
    close(pipe_ends[0]);
    int status = 0;
    waitpid(child, &status, 0);
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) throw std::runtime_error("child measurement failed: " + text);
    std::vector<double> values;
    std::istringstream stream(text);
    double value = 0.0;
    while (stream >> value) values.push_back(value);
    return values;
}
