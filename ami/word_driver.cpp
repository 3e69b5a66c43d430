#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <string>
#include <vector>

#include "receiver_logic.h"

namespace {

int usage() {
    std::fprintf(stderr, "usage: word_driver STIMULUS OUT [--gains K1K2]\n");
    return 2;
}

}  // namespace

int main(int argc, char **argv) {
    if (argc != 3 && argc != 5)
        return usage();
    prelock::LogicSettings settings;
    if (argc == 5) {
        if (std::strcmp(argv[3], "--gains") != 0)
            return usage();
        int gains = std::atoi(argv[4]);
        settings.gain_override = true;
        settings.k1_override = gains / 10;
        settings.k2_override = gains % 10;
    }

    // STIMULUS
    std::ifstream input(argv[1]);
    if (!input) {
        std::fprintf(stderr, "cannot read %s\n", argv[1]);
        return 1;
    }
    std::vector<unsigned long long> words;
    std::string line;
    int line_number = 0;
    while (std::getline(input, line)) {
        line_number++;
        size_t comment = line.find("//");
        if (comment != std::string::npos)
            line.erase(comment);
        size_t first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos)
            continue;
        size_t last = line.find_last_not_of(" \t\r");
        std::string token = line.substr(first, last - first + 1);
        char *end = nullptr;
        unsigned long long value = std::strtoull(token.c_str(), &end, 16);
        if (*end != '\0' || token.size() > 9 || value >> 33) {
            std::fprintf(stderr, "%s:%d: '%s' is not a word\n", argv[1], line_number, token.c_str());
            return 1;
        }
        words.push_back(value);
    }
    if (words.empty()) {
        std::fprintf(stderr, "%s holds no word\n", argv[1]);
        return 1;
    }

    // WORDS
    std::FILE *out = std::fopen(argv[2], "w");
    if (!out) {
        std::fprintf(stderr, "cannot write %s\n", argv[2]);
        return 1;
    }
    prelock::ReceiverLogic logic(settings);
    for (size_t n = 0; n < words.size(); n++) {
        bool wake = (words[n] >> 32) & 1;
        auto r = logic.step(static_cast<uint32_t>(words[n]), wake);
        std::fprintf(out, "%zu %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d\n", n, r.position,
                     r.no_edge, r.up, r.down, r.estimator_slip, r.loop_slip, r.state, r.done, r.small_offset,
                     r.preset, r.k1_estimate, r.k2_estimate, r.phase_acc, r.integral, r.k1, r.k2, r.centred,
                     r.phase, r.data, r.count);
    }
    return std::fclose(out) == 0 ? 0 : 1;
}
