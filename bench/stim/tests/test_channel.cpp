// Runs bench/channel_s21.sp and holds its transient pulse to the inverse DFT of its own S21.
// usage: test_channel NGSPICE PROJECT_ROOT WORK_FOLDER

#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

namespace fs = std::filesystem;

// the deck's pulse: 625 ps wide at 50 %, 166.7 ps ramps, rising from 1 ns
constexpr double ui = 625e-12;
constexpr double ramp = 166.667e-12;
constexpr double pulse_start = 1e-9;
constexpr double cursor_tolerance = 0.03;

struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> rows;
};

Table read_table(const fs::path& path, std::size_t columns)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("missing " + path.string());
    Table table;
    std::string line;
    if (!std::getline(file, line))
        throw std::runtime_error("empty " + path.string());
    std::istringstream header(line);
    for (std::string name; header >> name;)
        table.names.push_back(name);
    if (table.names.size() != columns)
        throw std::runtime_error("unexpected header in " + path.string() + ": " + line);
    while (std::getline(file, line)) {
        std::istringstream fields(line);
        std::vector<double> row;
        for (std::string token; fields >> token;) {
            char* end = nullptr;
            double value = std::strtod(token.c_str(), &end);
            if (*end != '\0' || !std::isfinite(value))
                throw std::runtime_error("garbled value in " + path.string() + ": " + line);
            row.push_back(value);
        }
        if (row.empty())
            continue;
        if (row.size() != columns)
            throw std::runtime_error("wrong column count in " + path.string() + ": " + line);
        table.rows.push_back(row);
    }
    if (table.rows.size() < 1000)
        throw std::runtime_error("too few rows in " + path.string());
    return table;
}

double sinc(double x)
{
    return std::fabs(x) < 1e-12 ? 1.0 : std::sin(M_PI * x) / (M_PI * x);
}

double interpolate(const std::vector<double>& time, const std::vector<double>& value, double t)
{
    if (t <= time.front() || t >= time.back())
        throw std::runtime_error("cursor outside the transient");
    std::size_t low = 0, high = time.size() - 1;
    while (high - low > 1) {
        std::size_t middle = (low + high) / 2;
        (time[middle] <= t ? low : high) = middle;
    }
    double share = (t - time[low]) / (time[high] - time[low]);
    return value[low] + share * (value[high] - value[low]);
}

int failures = 0;

void check(bool condition, const std::string& what)
{
    std::cout << (condition ? "ok:   " : "FAIL: ") << what << '\n';
    if (!condition)
        ++failures;
}

int run(const std::string& ngspice, const fs::path& root, const fs::path& work)
{
    fs::create_directories(work);
    for (const char* name : {"channel_s21_dec.txt", "channel_s21_lin.txt", "channel_pulse.txt", "channel.log"})
        fs::remove(work / name);
    {
        std::ofstream init(work / ".spiceinit");
        init << "set sourcepath = ( " << root.string() << " )\nset num_threads=1\n";
    }

    std::string command = "cd '" + work.string() + "' && '" + ngspice + "' -b '" +
                          (root / "bench" / "channel_s21.sp").string() + "' > channel.log 2>&1";
    int status = std::system(command.c_str());
    if (status != 0)
        throw std::runtime_error("ngspice failed (status " + std::to_string(status) + "), see " +
                                 (work / "channel.log").string());

    // loss at 800 MHz from the deck's measure
    std::ifstream log(work / "channel.log");
    std::string line;
    std::regex figure(R"(^\s*s21_db_800m\s*=\s*(\S+))");
    double loss = NAN;
    int found = 0;
    while (std::getline(log, line)) {
        std::smatch match;
        if (std::regex_search(line, match, figure)) {
            char* end = nullptr;
            loss = std::strtod(match[1].str().c_str(), &end);
            if (*end != '\0')
                throw std::runtime_error("garbled s21_db_800m: " + line);
            ++found;
        }
    }
    if (found != 1 || !std::isfinite(loss))
        throw std::runtime_error("s21_db_800m not printed exactly once");
    std::printf("s21_db_800m = %.3f\n", loss);
    check(loss >= -6.3 && loss <= -5.7, "|S21| at 800 MHz within -6.0 +- 0.3 dB");

    // S21 on a linear grid from DC
    Table s21 = read_table(work / "channel_s21_lin.txt", 3);
    double step = s21.rows[1][0] - s21.rows[0][0];
    if (s21.rows[0][0] != 0.0 || step <= 0)
        throw std::runtime_error("S21 grid must start at DC and rise");
    for (std::size_t k = 1; k < s21.rows.size(); ++k)
        if (std::fabs(s21.rows[k][0] - k * step) > 1e-6 * step * k)
            throw std::runtime_error("S21 grid is not uniform");

    Table pulse = read_table(work / "channel_pulse.txt", 2);
    std::vector<double> time, volts;
    for (const auto& row : pulse.rows) {
        if (!time.empty() && row[0] <= time.back())
            throw std::runtime_error("transient time does not rise");
        time.push_back(row[0]);
        volts.push_back(row[1]);
    }

    // Output spectrum: the trapezoid's spectrum times S21 / 2 (the 40 ohm source divider).
    const double width = ui;
    const double centre = pulse_start + ramp / 2 + width / 2;
    std::vector<std::complex<double>> output;
    for (const auto& row : s21.rows) {
        double f = row[0];
        std::complex<double> source = width * sinc(f * width) * sinc(f * ramp) *
                                      std::exp(std::complex<double>(0, -2 * M_PI * f * centre));
        output.push_back(source * std::complex<double>(row[1], row[2]) / 2.0);
    }
    auto inverse = [&](double t) {
        double sum = 0;
        for (std::size_t k = 0; k < output.size(); ++k) {
            double weight = (k == 0 || k + 1 == output.size()) ? 1.0 : 2.0;
            sum += weight * (output[k] * std::exp(std::complex<double>(0, 2 * M_PI * k * step * t))).real();
        }
        return sum * step;
    };

    std::size_t peak_index = 0;
    for (std::size_t i = 1; i < volts.size(); ++i)
        if (volts[i] > volts[peak_index])
            peak_index = i;
    double peak_time = time[peak_index];
    double peak = volts[peak_index];
    if (peak < 0.05)
        throw std::runtime_error("transient pulse too small to judge");

    double dft_peak = -1, dft_peak_time = 0;
    for (double t = peak_time - 100e-12; t <= peak_time + 100e-12; t += 1e-12) {
        double v = inverse(t);
        if (v > dft_peak) {
            dft_peak = v;
            dft_peak_time = t;
        }
    }
    std::printf("peak: transient %.4f V at %.1f ps, DFT %.4f V at %.1f ps\n", peak, peak_time * 1e12, dft_peak,
                dft_peak_time * 1e12);
    check(std::fabs(dft_peak - peak) <= cursor_tolerance * peak, "peak within 3 %");
    check(std::fabs(dft_peak_time - peak_time) <= 10e-12, "peak time within 10 ps");

    for (int n = -2; n <= 6; ++n) {
        double t = peak_time + n * ui;
        double transient = interpolate(time, volts, t);
        double dft = inverse(t);
        char text[120];
        std::snprintf(text, sizeof text, "cursor %+d: transient %.4f, DFT %.4f (%.2f %% of peak)", n,
                      transient / peak, dft / peak, 100 * std::fabs(transient - dft) / peak);
        check(std::fabs(transient - dft) <= cursor_tolerance * peak, text);
    }

    std::cout << (failures == 0 ? "channel pulse matches S21\n" : "channel pulse does not match S21\n");
    return failures == 0 ? 0 : 1;
}

} // namespace

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::cerr << "usage: test_channel NGSPICE PROJECT_ROOT WORK_FOLDER\n";
        return 2;
    }
    try {
        return run(argv[1], argv[2], argv[3]);
    } catch (const std::exception& error) {
        std::cerr << "test_channel: " << error.what() << '\n';
        return 1;
    }
}
