// run_cost LOG...: processor time, analysis time and accepted time points summed over ngspice runs
#include "run_cost.hpp"

#include <cstdio>
#include <exception>
#include <string>

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fprintf(stderr, "usage: run_cost LOG...\n");
        return 2;
    }

    try {
        double processor_seconds = 0;
        lichen::RunCost total;
        for (int i = 1; i < argc; ++i) {
            std::string log = argv[i];
            lichen::RunCost cost = lichen::read_run_cost(log);
            double processor = lichen::read_child_seconds(lichen::times_path_of(log));
            std::fprintf(stderr, "%s: %.1f s processor, %.1f s analysis, %ld time points, %d analyses\n", argv[i],
                         processor, cost.seconds, cost.timepoints, cost.analyses);
            processor_seconds += processor;
            total.seconds += cost.seconds;
            total.timepoints += cost.timepoints;
        }
        std::printf("cpu_s = %.1f\n", processor_seconds);
        std::printf("timepoints = %ld\n", total.timepoints);
        std::printf("analysis_s = %.1f\n", total.seconds);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "run_cost: %s\n", error.what());
        return 1;
    }
}
