#pragma once

#include <cstdint>
#include <string>

#include "params.hpp"

namespace ilona {

struct TaskOptions {
    std::string task;
    std::uint64_t seed = 1;
    std::string out;  // the task's record; the step task writes model_step.csv without it
    int band = -1;  // the step task's band, or -1 for its band search
    double pump_scale = 1;  // the lock task's factor on every pump current table
};

// prints the task's figures as name = value lines; returns the exit code
int run_task(const Parameters& parameters, const TaskOptions& options);

}  // namespace ilona
