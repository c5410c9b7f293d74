// strobe_codes --codes N --fine-bits B TABLE...
#include "delay_table.hpp"
#include "text.hpp"

#include <cstdio>
#include <exception>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

int main(int argc, char** argv)
{
    std::vector<std::string> paths;
    std::optional<long> count;
    std::optional<int> fine_bits;
    try {
        for (int i = 1; i < argc; ++i) {
            std::string argument = argv[i];
            if (argument == "--codes" && i + 1 < argc && !count)
                count = lichen::parse_integer(argv[++i], "--codes");
            else if (argument == "--fine-bits" && i + 1 < argc && !fine_bits)
                fine_bits = static_cast<int>(lichen::parse_integer(argv[++i], "--fine-bits"));
            else if (argument.rfind("--", 0) != 0)
                paths.push_back(argument);
            else
                throw std::runtime_error("unexpected argument '" + argument + "'");
        }
        if (!count || !fine_bits)
            throw std::runtime_error("--codes and --fine-bits are both needed");
        if (paths.empty())
            throw std::runtime_error("no table file given");
    } catch (const std::exception& error) {
        std::fprintf(stderr, "strobe_codes: %s\nusage: strobe_codes --codes N --fine-bits B TABLE...\n", error.what());
        return 2;
    }

    // Every figure is computed before any is printed, so a failure leaves no partial result.
    try {
        std::vector<lichen::StrobeCode> codes;
        for (const std::string& path : paths) {
            std::vector<lichen::StrobeCode> more = lichen::read_strobe_codes(path);
            codes.insert(codes.end(), more.begin(), more.end());
        }
        lichen::StrobeFigures figures = lichen::strobe_figures(codes, *count, *fine_bits);

        const double ps = 1e12;
        const long last = figures.last_code;
        std::printf("delay_code0_ps = %.6g\n", figures.first_rise * ps);
        std::printf("delay_code%ld_ps = %.6g\n", last, figures.last_rise * ps);
        std::printf("range_ps = %.6g\n", figures.range * ps);
        std::printf("range_fall_ps = %.6g\n", figures.range_fall * ps);
        std::printf("reversals = %zu\n", figures.reversals);
        std::printf("fine_step_ps = %.6g\n", figures.step_max * ps);
        std::printf("fine_ratio_min = %.6g\n", figures.fine_ratio_min);
        std::printf("fine_ratio_max = %.6g\n", figures.fine_ratio_max);
        std::printf("rise_fall_diff_max_ps = %.6g\n", figures.rise_fall_difference_max * ps);
        std::printf("duty_error_max_ps = %.6g\n", figures.duty_max * ps);
        std::printf("duty_error_highest_ps = %.6g\n", figures.duty_highest * ps);
        std::printf("duty_error_lowest_ps = %.6g\n", figures.duty_lowest * ps);
        std::printf("duty_error_code0_ps = %.6g\n", figures.duty_first * ps);
        std::printf("duty_error_code%ld_ps = %.6g\n", last, figures.duty_last * ps);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "strobe_codes: %s\n", error.what());
        return 1;
    }
}
