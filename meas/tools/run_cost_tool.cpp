// run_cost LOG...: ngspice analysis time and accepted time points summed over the logs
#include "run_cost.hpp"

#include <cstdio>
#include <exception>

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fprintf(stderr, "usage: run_cost LOG...\n");
        return 2;
    }

    try {
        lichen::RunCost total;
        for (int i = 1; i < argc; ++i) {
            lichen::RunCost cost = lichen::read_run_cost(argv[i]);
            std::fprintf(stderr, "%s: %.1f s, %ld time points, %d analyses\n", argv[i], cost.seconds,
                         cost.timepoints, cost.analyses);
            total.seconds += cost.seconds;
            total.timepoints += cost.timepoints;
        }
        std::printf("cpu_s = %.1f\n", total.seconds);
        std::printf("timepoints = %ld\n", total.timepoints);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "run_cost: %s\n", error.what());
        return 1;
    }
}
