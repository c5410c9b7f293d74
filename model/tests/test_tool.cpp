#include "check.hpp"
#include "model.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <string>
#include <vector>

using namespace lichen::model;
namespace fs = std::filesystem;

namespace {

const double vdd = 1.2;
const double pulse_launch = 2e-9;
const double strobe_launch = 2.75e-9;

// A 20 ps rail-to-rail ramp centred on `at`
double edge(double t, double at, double low = 0)
{
    return low + (vdd - low) * std::clamp((t - at) / 20e-12 + 0.5, 0.0, 1.0);
}

// 200 mV triangle from 1.0 to 1.8 ns after the launch, peaking at 1.3 ns
double triangle(double t)
{
    double u = t - pulse_launch;
    if (u <= 1.0e-9 || u >= 1.8e-9)
        return 0;
    return u < 1.3e-9 ? 0.2 * (u - 1.0e-9) / 0.3e-9 : 0.2 * (1.8e-9 - u) / 0.5e-9;
}

void write(const fs::path& path, const std::vector<std::string>& names, double from, double to, double step,
           const std::function<std::vector<double>(double)>& row)
{
    fs::create_directories(path.parent_path());
    std::ofstream file(path);
    for (const auto& name : names)
        file << ' ' << name;
    file << '\n';
    long count = std::lround((to - from) / step);
    for (long n = 0; n <= count; ++n) {
        double t = from + static_cast<double>(n) * step;
        file << ' ' << t;
        for (double v : row(t))
            file << ' ' << v;
        file << '\n';
    }
}

// A characterisation folder with known figures: amplifier delay 50 ps and gain 1.5, strobe path
// 2.4 ns moving 1 ps per mV of bounce, DQS at st_gate 1.4 ns, coarse steps 95 ps, fine steps
// 5 ps, deskew steps 4 ps.
fs::path make_folder(const std::string& name, bool with_vss = true)
{
    fs::path folder = fs::path("model_tool_" + name);
    fs::remove_all(folder);

    std::vector<std::string> pulse_names = {"time", "v(pad)", "v(xpin.outp)"};
    if (with_vss)
        pulse_names.push_back("v(vssd)");
    write(folder / "char_front/pulse.txt", pulse_names, 0, 14e-9, 10e-12, [&](double t) {
        std::vector<double> row = {0.0001 + triangle(t), 0.081 + 1.5 * triangle(t - 50e-12)};
        if (with_vss)
            row.push_back(0.002 + 0.05 * triangle(t));
        return row;
    });
    write(folder / "char_front/transfer.txt", {"v-sweep", "v(pad)", "v(xpin.outp)"}, 0, 0.6, 0.01,
          [](double v) { return std::vector<double>{0.0001 + 0.5 * v, 0.081 + 0.75 * v}; });
    std::vector<std::string> tap_names = {"v-sweep"};
    for (int n = 0; n < 64; ++n)
        tap_names.push_back("v(xpin.tap" + std::to_string(n) + ")");
    write(folder / "char_front/taps.txt", tap_names, 0, 0.01, 0.01, [](double) {
        std::vector<double> taps;
        for (int n = 0; n < 64; ++n)
            taps.push_back(0.15 + 0.0045 * n);
        return taps;
    });

    fs::create_directories(folder / "threshold_a");
    fs::create_directories(folder / "threshold_b");
    std::ofstream(folder / "threshold_a/table.txt") << "0 0.2958 -0.0308\n1 0.2452 -0.0341\n2 0.2962 -0.0282\n3 0.2452 -0.0318\n";
    std::ofstream(folder / "threshold_b/table.txt") << "3 0.2727 -0.0329\n2 0.3238 -0.0211\n1 0.2727 -0.0302\n0 0.3233 -0.0294\n";

    // CK0 also rises once before the launch, which must not count. CK0 and CK1 then toggle every
    // 1.25 ns. From 4.25 ns VSS_die carries a bounce of +50 mV, then -30 mV, then +20 mV, each for
    // one CK period, and every edge in the bounced run moves by 1 ps/mV of the bounce at its edge.
    auto bounce = [](double t) {
        if (t < 4.25e-9)
            return 0.0;
        int period = static_cast<int>((t - 4.25e-9) / 1.25e-9);
        return period == 0 ? 0.05 : period == 1 ? -0.03 : period == 2 ? 0.02 : 0.0;
    };
    auto clocks = [&](double t, double shift_per_volt, bool bounced) {
        double vss = bounced ? bounce(t) : 0.0;
        double ck0 = edge(t, 1e-9) - edge(t, 1.5e-9), ck1 = 0;
        for (int k = 0; k < 8; ++k) {
            double rise0 = strobe_launch + 2.4e-9 + 1.25e-9 * k, rise1 = rise0 + 0.625e-9;
            double shift0 = bounced ? shift_per_volt * bounce(rise0) : 0.0;
            double shift1 = bounced ? shift_per_volt * bounce(rise1) : 0.0;
            ck0 += edge(t, rise0 + shift0) - edge(t, rise0 + 0.625e-9 + shift0);
            ck1 += edge(t, rise1 + shift1) - edge(t, rise1 + 0.625e-9 + shift1);
        }
        return std::vector<double>{vss + ck0, vss + ck1, edge(t, strobe_launch + 1.4e-9), vss};
    };
    std::vector<std::string> strobe_names = {"time", "v(xpin.ck0)", "v(xpin.ck1)", "v(xstrobe.dqs)", "v(vssd)"};
    write(folder / "char_strobe/strobe_path.txt", strobe_names, 0, 14e-9, 5e-12,
          [&](double t) { return clocks(t, 1e-9, false); });
    write(folder / "char_strobe/strobe_path_bounce.txt", strobe_names, 0, 14e-9, 5e-12,
          [&](double t) { return clocks(t, 1e-9, true); });

    auto delay_file = [&](const std::string& file, const std::string& output, double delay) {
        write(folder / file, {"time", "v(in)", "v(" + output + ")"}, 0, 5e-9, 5e-12, [&](double t) {
            return std::vector<double>{edge(t, 1e-9), edge(t, 1e-9 + delay)};
        });
    };
    for (int n = 0; n < 16; ++n)
        delay_file("char_delay/table/coarse" + std::to_string(n) + ".txt", "out", 300e-12 + 95e-12 * n);
    for (int n = 1; n < 16; ++n)
        delay_file("char_delay/table/fine" + std::to_string(n) + ".txt", "out", 300e-12 + 5e-12 * n);
    for (int n = 0; n < 32; ++n)
        delay_file("char_deskew/table/code" + std::to_string(n) + ".txt", "ck0", 150e-12 + 4e-12 * n);
    return folder;
}

int run_tool(const fs::path& folder, const std::string& extra = "")
{
    std::string command = std::string(MODEL_PARAMS_TOOL) + " --folder " + folder.string()
                          + " --corner tt --vdd 1.2 --tdqsck 2e-9 --pulse-launch 2e-9 --strobe-launch 2.75e-9"
                          + " --bounce-from 4.25e-9 --out " + folder.string() + ".params" + extra + " 2> "
                          + folder.string() + ".log";
    return std::system(command.c_str());
}

} // namespace

TEST_CASE(synthetic_folder)
{
    fs::path folder = make_folder("good");
    CHECK(run_tool(folder) == 0);
    Params p = Params::read(folder.string() + ".params");

    std::ifstream file(folder.string() + ".params");
    std::string first;
    std::getline(file, first);
    CHECK(first.rfind("# generated by model_params: ", 0) == 0);
    CHECK(first.find("--bounce-from 4.25e-9") != std::string::npos);
    std::string line, last;
    while (std::getline(file, line))
        last = line;
    const std::string fit = "# amplifier fit: delay ";
    CHECK(last.rfind(fit, 0) == 0);
    CHECK_NEAR(std::atof(last.c_str() + fit.size()), 50, 1);

    CHECK(p.corner == "tt");
    CHECK_NEAR(p.pulse_step, 10e-12, 1e-24);
    CHECK(p.pad_pulse.size() == 1201);
    CHECK_NEAR(p.pad_baseline, 0.0001, 1e-9);
    CHECK_NEAR(p.outp_baseline, 0.081, 1e-9);
    CHECK_NEAR(p.pad_pulse[130], 0.2, 1e-6);
    CHECK_NEAR(p.outp_pulse[135], 0.3, 1e-6);
    CHECK_NEAR(p.vss_pulse[130], 0.01, 1e-6);
    CHECK(p.transfer_pad.size() == 61);
    CHECK_NEAR(p.taps[63], 0.15 + 0.0045 * 63, 1e-9);
    CHECK_NEAR(p.offset[2].tap_b, 0.3238, 1e-9);
    CHECK_NEAR(p.offset[0].offset_b, -0.0294, 1e-9);

    CHECK_NEAR(p.strobe_path, 2.4e-9, 0.1e-12);
    CHECK_NEAR(p.dqs_gate, 1.4e-9, 0.1e-12);
    CHECK_NEAR(p.supply_delay_per_v, 1e-9, 0.02e-9);
    CHECK_NEAR(p.coarse[0], 0, 1e-15);
    CHECK_NEAR(p.coarse[15], 15 * 95e-12, 0.1e-12);
    CHECK_NEAR(p.fine[0], 0, 1e-15);
    CHECK_NEAR(p.fine[7], 35e-12, 0.1e-12);
    CHECK_NEAR(p.deskew[31], 124e-12, 0.1e-12);

    Amplifier amplifier(p);
    CHECK_NEAR(amplifier.delay(), 50e-12, 1e-12);
}

TEST_CASE(missing_vss_column)
{
    fs::path folder = make_folder("no_vss", false);
    fs::remove(folder.string() + ".params");
    CHECK(run_tool(folder) != 0);
    CHECK(!fs::exists(folder.string() + ".params"));
}

TEST_CASE(missing_deskew_code)
{
    fs::path folder = make_folder("no_code17");
    fs::remove(folder / "char_deskew/table/code17.txt");
    CHECK(run_tool(folder) != 0);
}

TEST_CASE(missing_bounce_run)
{
    fs::path folder = make_folder("no_bounce");
    fs::remove(folder / "char_strobe/strobe_path_bounce.txt");
    CHECK(run_tool(folder) != 0);
}

TEST_CASE(garbled_threshold_table)
{
    fs::path folder = make_folder("garbled_table");
    std::ofstream(folder / "threshold_b/table.txt") << "0 0.3233 -0.0294\n1 0.2727\n2 0.3238 -0.0211\n3 0.2727 -0.0329\n";
    CHECK(run_tool(folder) != 0);
}

TEST_CASE(unknown_option)
{
    fs::path folder = make_folder("option");
    CHECK(run_tool(folder, " --corners tt") != 0);
}

int main(int argc, char** argv) { return check::run(argc, argv); }
