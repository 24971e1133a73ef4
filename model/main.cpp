#include <cstdio>
#include <cstdlib>
#include <exception>
#include <string>

#include "params.hpp"
#include "tasks.hpp"

namespace {

int usage() {
    std::fprintf(stderr, "usage: ilona_model PARAMS --task margin|lock|spur|jitter|spread|step [--seed N] [--out FILE] "
                         "[--band B]\n");
    return 2;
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
