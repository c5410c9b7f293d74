// delay_table FILE [--fine-bits N]
#include "delay_table.hpp"
#include "text.hpp"

#include <cstdio>
#include <exception>
#include <stdexcept>
#include <optional>
#include <string>

int main(int argc, char** argv)
{
    std::string path;
    std::optional<int> fine_bits;
    try {
        for (int i = 1; i < argc; ++i) {
            std::string argument = argv[i];
            if (argument == "--fine-bits" && i + 1 < argc && !fine_bits)
                fine_bits = static_cast<int>(lichen::parse_integer(argv[++i], "--fine-bits"));
            else if (path.empty() && argument.rfind("--", 0) != 0)
                path = argument;
            else
                throw std::runtime_error("unexpected argument '" + argument + "'");
        }
        if (path.empty())
            throw std::runtime_error("no table file given");
    } catch (const std::exception& error) {
        std::fprintf(stderr, "delay_table: %s\nusage: delay_table FILE [--fine-bits N]\n", error.what());
        return 2;
    }

    // Every figure is computed before any is printed, so a failure leaves no partial result.
    try {
        lichen::DelayTable table = lichen::DelayTable::read(path);
        std::optional<lichen::FineSummary> fine;
        if (fine_bits)
            fine = table.fine(*fine_bits);

        std::printf("range_ps = %.3f\n", table.range() * 1e12);
        std::printf("reversals = %zu\n", table.reversals());
        std::printf("step_max_ps = %.3f\n", table.step_max() * 1e12);
        if (fine) {
            std::printf("fine_step_ps = %.3f\n", fine->step_max * 1e12);
            std::printf("fine_fullscale_ratio_min = %.4f\n", fine->fullscale_ratio_min);
            std::printf("fine_fullscale_ratio_max = %.4f\n", fine->fullscale_ratio_max);
        }
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "delay_table: %s\n", error.what());
        return 1;
    }
}
