#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <string>

#include "params.hpp"
#include "tasks.hpp"

namespace {

int usage() {
    std::fprintf(stderr, "usage: ilona_model PARAMS --task margin|lock|spur|jitter|spread|step [--seed N] [--out FILE] "
                         "[--band B] [--pump-scale S]\n");
    return 2;
}

// a positive finite number, or 0 for anything else
double positive_number(const char* text) {
    char* end = nullptr;
    double value = std::strtod(text, &end);
    if (end == text || *end || !std::isfinite(value) || value <= 0)
        return 0;
    return value;
}

}  // namespace

int main(int argc, char** argv) {
    std::string path;
    ilona::TaskOptions options;
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        if (word == "--task" && i + 1 < argc)
            options.task = argv[++i];
        else if (word == "--seed" && i + 1 < argc)
            options.seed = std::strtoull(argv[++i], nullptr, 10);
        else if (word == "--out" && i + 1 < argc)
            options.out = argv[++i];
        else if (word == "--band" && i + 1 < argc) {
            char* end = nullptr;
            long band = std::strtol(argv[++i], &end, 10);
            if (*end || end == argv[i] || band < 0 || band > 15)
                return usage();
            options.band = static_cast<int>(band);
        } else if (word == "--pump-scale") {
            if (i + 1 >= argc) {
                std::fprintf(stderr, "ilona_model: --pump-scale needs a value\n");
                return 2;
            }
            options.pump_scale = positive_number(argv[++i]);
            if (options.pump_scale == 0) {
                std::fprintf(stderr, "ilona_model: --pump-scale takes a positive number, not '%s'\n", argv[i]);
                return 2;
            }
        } else if (word.rfind("--", 0) != 0 && path.empty())
            path = word;
        else
            return usage();
    }
    if (path.empty() || options.task.empty())
        return usage();

    try {
        ilona::Parameters parameters = ilona::load_parameters(path);
        return ilona::run_task(parameters, options);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "ilona_model: %s\n", error.what());
        return 1;
    }
}
