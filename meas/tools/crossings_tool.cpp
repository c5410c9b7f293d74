// crossings FILE COLUMN LEVEL rise|fall
#include "crossings.hpp"
#include "text.hpp"
#include "waveform.hpp"

#include <cstdio>
#include <exception>
#include <string>
#include <vector>

int main(int argc, char** argv)
{
    if (argc != 5) {
        std::fprintf(stderr, "usage: crossings FILE COLUMN LEVEL rise|fall\n");
        return 2;
    }

    try {
        double level = lichen::parse_number(argv[3], "LEVEL");
        lichen::Edge edge = lichen::parse_edge(argv[4]);
        lichen::Waveform wave = lichen::Waveform::read_wrdata(argv[1]);

        // No crossing at all means the run did not do what the caller assumed, so it fails.
        std::vector<double> times = lichen::crossings(wave, argv[2], level, edge);
        if (times.empty()) {
            std::fprintf(stderr, "crossings: '%s' never crosses %g (%s) in %s\n", argv[2], level, argv[4], argv[1]);
            return 1;
        }
        for (double t : times)
            std::printf("t = %.12g\n", t);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "crossings: %s\n", error.what());
        return 1;
    }
}
