// model_params: one corner's parameter file from the lane's characterisation folder

#include "crossings.hpp"
#include "model.hpp"
#include "options.hpp"
#include "text.hpp"
#include "waveform.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

using namespace lichen;

namespace {

void require(bool condition, const std::string& message)
{
    if (!condition)
        throw std::runtime_error(message);
}

double first_rise_after(const Waveform& wave, const std::string& column, double level, double after,
                        const std::string& source)
{
    for (double t : crossings(wave, column, level, Edge::rise))
        if (t > after)
            return t;
    throw std::runtime_error(source + ": no rising edge of " + column + " after " + std::to_string(after * 1e9) + " ns");
}

Waveform read(const std::string& path, const std::vector<std::string>& columns)
{
    Waveform wave = Waveform::read_wrdata(path);
    for (const auto& column : columns)
        require(wave.has(column), path + ": no column " + column);
    return wave;
}

// A column from the launch onward on an even grid, less its value at the launch
std::vector<double> pulse_from(const Waveform& wave, const std::string& column, double launch, double step,
                               double& baseline)
{
    require(wave.time().front() <= launch && wave.time().back() > launch, "the pulse run does not cover its launch");
    baseline = wave.at(column, launch);
    std::vector<double> pulse;
    for (long n = 0;; ++n) {
        double t = launch + static_cast<double>(n) * step;
        if (t > wave.time().back() + 1e-6 * step)
            break;
        pulse.push_back(wave.at(column, std::min(t, wave.time().back())) - baseline);
    }
    return pulse;
}

// "slicer tap offset" lines in volts, one for each slicer
std::array<std::pair<double, double>, model::slicer_count> threshold_table(const std::string& path)
{
    std::ifstream file(path);
    require(file.good(), path + ": cannot open");
    std::array<std::pair<double, double>, model::slicer_count> table{};
    std::array<bool, model::slicer_count> seen{};
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream fields(line);
        std::string slicer_text, tap_text, offset_text, extra;
        if (!(fields >> slicer_text))
            continue;
        std::string where = path + ":" + std::to_string(number);
        require(static_cast<bool>(fields >> tap_text >> offset_text) && !(fields >> extra),
                where + ": wanted slicer, tap and offset");
        long slicer = parse_integer(slicer_text, where);
        require(slicer >= 0 && slicer < model::slicer_count, where + ": no slicer " + slicer_text);
        require(!seen[static_cast<std::size_t>(slicer)], where + ": slicer " + slicer_text + " given twice");
        seen[static_cast<std::size_t>(slicer)] = true;
        table[static_cast<std::size_t>(slicer)] = {parse_number(tap_text, where), parse_number(offset_text, where)};
    }
    for (int k = 0; k < model::slicer_count; ++k)
        require(seen[static_cast<std::size_t>(k)], path + ": no line for slicer " + std::to_string(k));
    return table;
}

// From the first rise of `from` to the next rise of `to`, at half the supply
double table_delay(const std::string& path, const std::string& from, const std::string& to, double vdd)
{
    Waveform wave = read(path, {from, to});
    double start = first_rise_after(wave, from, vdd / 2, wave.time().front(), path);
    return first_rise_after(wave, to, vdd / 2, start, path) - start;
}

std::vector<double> delay_steps(const std::string& folder, const std::string& prefix, int first, int count,
                                const std::string& from, const std::string& to, double vdd, double zero)
{
    std::vector<double> steps(static_cast<std::size_t>(first), 0.0);
    for (int code = first; code < count; ++code)
        steps.push_back(table_delay(folder + "/" + prefix + std::to_string(code) + ".txt", from, to, vdd) - zero);
    return steps;
}

// Rising crossings of a pin clock against VSS_die, at half the supply
std::vector<double> clock_rises(const Waveform& wave, const std::string& clock, double vdd, double after)
{
    const auto& time = wave.time();
    const auto& ck = wave.column(clock);
    const auto& vss = wave.column("vssd");
    std::vector<double> rises;
    for (std::size_t n = 1; n < time.size(); ++n) {
        double a = ck[n - 1] - vss[n - 1] - vdd / 2, b = ck[n] - vss[n] - vdd / 2;
        if (a < 0 && b >= 0 && time[n] > after)
            rises.push_back(time[n - 1] + (time[n] - time[n - 1]) * a / (a - b));
    }
    return rises;
}

// Strobe path delay against VSS_die bounce. The second run steps a current into VSS_die, which
// rings on the bump network, and each CK0 and CK1 edge after the step is compared with the clean
// run. The sensitivity is the least-squares ratio of those shifts to the bounce at the edges, so it
// holds the clock cells' filtered supplies as a fast bounce sees them rather than a DC shift.
double bounce_sensitivity(const std::string& nominal_path, const std::string& bounced_path, double vdd, double after,
                          int& edges)
{
    Waveform nominal = read(nominal_path, {"xpin.ck0", "xpin.ck1", "vssd"});
    Waveform bounced = read(bounced_path, {"xpin.ck0", "xpin.ck1", "vssd"});
    double sum_xy = 0, sum_xx = 0;
    edges = 0;
    for (const char* clock : {"xpin.ck0", "xpin.ck1"}) {
        auto clean = clock_rises(nominal, clock, vdd, after);
        auto moved = clock_rises(bounced, clock, vdd, after);
        require(clean.size() == moved.size() && !clean.empty(),
                bounced_path + ": the bounced run's " + clock + " edges do not pair with the clean run's");
        for (std::size_t n = 0; n < clean.size(); ++n) {
            double bounce = bounced.at("vssd", clean[n]) - nominal.at("vssd", clean[n]);
            sum_xy += (moved[n] - clean[n]) * bounce;
            sum_xx += bounce * bounce;
            ++edges;
        }
    }
    require(edges >= 4 && sum_xx > 0, bounced_path + ": too few clock edges after the bounce step");
    return sum_xy / sum_xx;
}

int run(int argc, char** argv)
{
    Options options(argc, argv);
    std::string folder = options.text("folder");
    std::string out_path = options.text("out");
    model::Params params;
    params.corner = options.text("corner");
    params.vdd = options.number("vdd");
    params.tdqsck = options.number("tdqsck");
    double pulse_launch = options.number("pulse-launch");
    double strobe_launch = options.number("strobe-launch");
    double bounce_from = options.number("bounce-from");
    options.finish();
    require(params.vdd > 0, "--vdd must be positive");
    params.ui = 625e-12;
    params.pulse_step = 10e-12;
    params.ring_store = 1.0e-9;
    params.gate_hold = 0.7e-9;

    // pulse pair at PAD, OUTP and VSS_die
    std::string pulse_path = folder + "/char_front/pulse.txt";
    Waveform pulse = read(pulse_path, {"pad", "xpin.outp", "vssd"});
    double vss_baseline = 0;
    params.pad_pulse = pulse_from(pulse, "pad", pulse_launch, params.pulse_step, params.pad_baseline);
    params.outp_pulse = pulse_from(pulse, "xpin.outp", pulse_launch, params.pulse_step, params.outp_baseline);
    params.vss_pulse = pulse_from(pulse, "vssd", pulse_launch, params.pulse_step, vss_baseline);

    // DC transfer and ladder
    std::string transfer_path = folder + "/char_front/transfer.txt";
    Waveform transfer = read(transfer_path, {"pad", "xpin.outp"});
    params.transfer_pad = transfer.column("pad");
    params.transfer_outp = transfer.column("xpin.outp");
    for (std::size_t n = 1; n < params.transfer_pad.size(); ++n)
        require(params.transfer_pad[n] > params.transfer_pad[n - 1], transfer_path + ": PAD does not rise with the sweep");
    std::vector<std::string> tap_names;
    for (int n = 0; n < model::threshold_codes; ++n)
        tap_names.push_back("xpin.tap" + std::to_string(n));
    Waveform taps = read(folder + "/char_front/taps.txt", tap_names);
    for (const auto& name : tap_names)
        params.taps.push_back(taps.column(name).front());

    // slicer offsets at two code sets
    auto set_a = threshold_table(folder + "/threshold_a/table.txt");
    auto set_b = threshold_table(folder + "/threshold_b/table.txt");
    for (std::size_t k = 0; k < set_a.size(); ++k)
        params.offset[k] = {set_a[k].first, set_a[k].second, set_b[k].first, set_b[k].second};

    // strobe path at code 0, and again with a bounce on VSS_die
    std::string path_nominal = folder + "/char_strobe/strobe_path.txt";
    Waveform strobe = read(path_nominal, {"xpin.ck0", "xstrobe.dqs"});

    // The settled delay of DQS edges 3 to 6 (a DQS rising edge every 1.25 ns from the launch), as a
    // training stream sees it; the first edges after idle come a little earlier. Edge 7 falls past
    // the run's end at slow.
    double settled = 0, after = strobe_launch;
    const double period = 2 * params.ui;
    for (int k = 0; k < 7; ++k) {
        double rise = first_rise_after(strobe, "xpin.ck0", params.vdd / 2, after, path_nominal);
        if (k >= 3)
            settled += rise - (strobe_launch + k * period);
        after = rise;
    }
    params.strobe_path = settled / 4;
    params.dqs_gate = first_rise_after(strobe, "xstrobe.dqs", params.vdd / 2, strobe_launch, path_nominal) - strobe_launch;
    int bounce_edges = 0;
    params.supply_delay_per_v = bounce_sensitivity(path_nominal, folder + "/char_strobe/strobe_path_bounce.txt",
                                                   params.vdd, bounce_from, bounce_edges);

    // delay tables, each against its code 0
    std::string delay_folder = folder + "/char_delay/table";
    double coarse_zero = table_delay(delay_folder + "/coarse0.txt", "in", "out", params.vdd);
    params.coarse = delay_steps(delay_folder, "coarse", 0, 16, "in", "out", params.vdd, coarse_zero);
    params.fine = delay_steps(delay_folder, "fine", 1, 16, "in", "out", params.vdd, coarse_zero);
    std::string deskew_folder = folder + "/char_deskew/table";
    double deskew_zero = table_delay(deskew_folder + "/code0.txt", "in", "ck0", params.vdd);
    params.deskew = delay_steps(deskew_folder, "code", 0, model::deskew_codes, "in", "ck0", params.vdd, deskew_zero);

    model::Amplifier amplifier(params);

    std::string command;
    for (int i = 0; i < argc; ++i)
        command += (i ? " " : "") + std::string(argv[i]);
    std::ofstream out(out_path);
    require(out.good(), out_path + ": cannot write");
    params.write(out, "# generated by model_params: " + command);
    char fit[160];
    std::snprintf(fit, sizeof fit, "# amplifier fit: delay %.2f ps, pole %.3f GHz, rms error %.3f mV\n",
                  amplifier.delay() * 1e12, amplifier.pole_hz() * 1e-9, amplifier.fit_error() * 1e3);
    out << fit;
    out.close();
    require(out.good(), out_path + ": cannot write");
    model::Params::read(out_path);

    std::fprintf(stderr, "amplifier: delay %.2f ps, pole %.3f GHz, fit error %.3f mV rms\n", amplifier.delay() * 1e12,
                 amplifier.pole_hz() * 1e-9, amplifier.fit_error() * 1e3);
    std::fprintf(stderr, "strobe path %.1f ps, DQS at st_gate %.1f ps, bounce %.1f ps/V over %d edges\n",
                 params.strobe_path * 1e12, params.dqs_gate * 1e12, params.supply_delay_per_v * 1e12, bounce_edges);
    return 0;
}

} // namespace

int main(int argc, char** argv)
{
    return run_tool("model_params", argc, argv, run);
}
