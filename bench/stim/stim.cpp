// Read stimulus for the lane: DRAM drives, CK800, neighbour currents and the bit schedule

#include "prbs7.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

constexpr int pin_count = 16;
constexpr double ramp_per_edge = 1.0 / 0.6; // 0-100 % ramp over the 20-80 % edge
constexpr long burst_length = 16;
constexpr int stream_read = 2;

struct Options {
    std::string out;
    double tdqsck = 2.0e-9;
    double vddq = 0.6;
    double vdd = 1.2;
    double ui = 625e-12;
    double edge = 100e-12;
    double ck_edge = 50e-12;
    unsigned seeds[pin_count];
    bool isolated = false;
    long first = -1;
    long settle = 64;
    long compared = 266;
    long tail = 0;
    long gap = 4;
    long lead = 4;
    double end = 3.5;
    bool stream_options = false;
};

// One read: `bits` bits from PRBS7 position `start`, compared from `compare_from` for `compared` bits
struct Read {
    int id;
    double preamble; // start of the static preamble
    long start;
    long bits;
    long compare_from;
    long compared;
};

struct Transition {
    double time;  // 50 % point
    double from;
    double to;
};

const char* usage =
    "usage: stim --out DIR [--tdqsck S] [--vddq V] [--vdd V] [--ui S] [--edge S]\n"
    "            [--ck-edge S] [--seeds S0,...,S15] [--lead TCK] [--end TCK]\n"
    "            [--isolated [--gap TCK] | [--first N] [--settle N] [--compared N] [--tail N]]\n"
    "two isolated BL16 reads, or one seamless read of stream bits FIRST-SETTLE .. FIRST+COMPARED+TAIL-1\n";

double parse_number(const std::string& name, const std::string& text)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error("bad number for " + name + ": '" + text + "'");
    return value;
}

long parse_count(const std::string& name, const std::string& text)
{
    char* end = nullptr;
    long value = std::strtol(text.c_str(), &end, 10);
    if (text.empty() || *end != '\0')
        throw std::runtime_error("bad integer for " + name + ": '" + text + "'");
    return value;
}

void require(bool condition, const std::string& message)
{
    if (!condition)
        throw std::runtime_error(message);
}

Options parse(int argc, char** argv)
{
    Options options;
    for (int pin = 0; pin < pin_count; ++pin)
        options.seeds[pin] = lichen::prbs7_pin_seed(pin);

    for (int i = 1; i < argc; ++i) {
        std::string name = argv[i];
        if (name == "--isolated") {
            options.isolated = true;
            continue;
        }
        require(i + 1 < argc, "missing value for " + name);
        std::string value = argv[++i];
        if (name == "--first" || name == "--settle" || name == "--compared" || name == "--tail")
            options.stream_options = true;
        if (name == "--out")
            options.out = value;
        else if (name == "--tdqsck")
            options.tdqsck = parse_number(name, value);
        else if (name == "--vddq")
            options.vddq = parse_number(name, value);
        else if (name == "--vdd")
            options.vdd = parse_number(name, value);
        else if (name == "--ui")
            options.ui = parse_number(name, value);
        else if (name == "--edge")
            options.edge = parse_number(name, value);
        else if (name == "--ck-edge")
            options.ck_edge = parse_number(name, value);
        else if (name == "--first")
            options.first = parse_count(name, value);
        else if (name == "--tail")
            options.tail = parse_count(name, value);
        else if (name == "--settle")
            options.settle = parse_count(name, value);
        else if (name == "--compared")
            options.compared = parse_count(name, value);
        else if (name == "--gap")
            options.gap = parse_count(name, value);
        else if (name == "--lead")
            options.lead = parse_count(name, value);
        else if (name == "--end")
            options.end = parse_number(name, value);
        else if (name == "--seeds") {
            std::stringstream list(value);
            std::string item;
            int pin = 0;
            while (std::getline(list, item, ',')) {
                require(pin < pin_count, "--seeds takes exactly 16 values");
                long seed = parse_count(name, item);
                require(seed >= 1 && seed <= 127, "PRBS7 seeds are 1 .. 127");
                options.seeds[pin++] = static_cast<unsigned>(seed);
            }
            require(pin == pin_count, "--seeds takes exactly 16 values");
        } else
            throw std::runtime_error("unknown option " + name);
    }

    require(!options.out.empty(), "--out is required");
    require(options.ui > 1e-12 && options.ui < 1e-8, "--ui must lie between 1 ps and 10 ns");
    require(options.edge > 0 && options.edge * ramp_per_edge < options.ui,
            "--edge must be positive and its 0-100 % ramp shorter than a UI");
    require(options.ck_edge > 0 && options.ck_edge * ramp_per_edge < options.ui,
            "--ck-edge must be positive and its 0-100 % ramp shorter than a UI");
    require(options.tdqsck >= 0 && options.tdqsck <= 20 * options.ui, "--tdqsck must lie in 0 .. 10 tCK");
    require(options.vddq > 0 && options.vddq <= 1.5, "--vddq must lie in 0 .. 1.5 V");
    require(options.vdd > 0 && options.vdd <= 2.0, "--vdd must lie in 0 .. 2 V");
    require(!(options.isolated && options.stream_options),
            "--first, --settle, --compared and --tail belong to a stream, not to --isolated");
    if (options.first < 0)
        options.first = options.settle;
    require(options.settle >= 0 && options.tail >= 0, "--settle and --tail must not be negative");
    require(options.first >= options.settle, "--first must leave room for the settle bits before it");
    require(options.compared >= 1, "--compared must be at least 1");
    require((options.settle + options.compared + options.tail) % 2 == 0,
            "settle, compared and tail bits must add up to an even count, so the stream ends on a whole tCK");
    require(options.gap >= 1, "--gap must be at least 1 tCK");
    require(options.lead >= 1, "--lead must be at least 1 tCK");
    require(options.end >= 1.5, "--end must leave the 1.5 tCK postamble in the run");
    return options;
}

// A read's bits are a pin's PRBS7 from its seed, entered at the read's stream position
std::vector<int> read_bits(unsigned seed, const Read& read)
{
    auto bits = lichen::prbs7_bits(seed, static_cast<std::size_t>(read.start + read.bits));
    return std::vector<int>(bits.begin() + read.start, bits.end());
}

std::string format(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

// Points of a PWL from its initial level and its edges
std::vector<std::pair<double, double>> pwl_points(double initial, const std::vector<Transition>& edges,
                                                  double ramp, double stop)
{
    std::vector<std::pair<double, double>> points{{0.0, initial}};
    for (const auto& edge : edges) {
        if (edge.from == edge.to || edge.time + ramp / 2 >= stop)
            continue;
        points.emplace_back(edge.time - ramp / 2, edge.from);
        points.emplace_back(edge.time + ramp / 2, edge.to);
    }
    points.emplace_back(stop, points.back().second);
    return points;
}

void write_source(std::ostream& out, const std::string& line_start,
                  const std::vector<std::pair<double, double>>& points)
{
    out << line_start << " pwl(\n";
    for (const auto& [time, value] : points)
        out << "+ " << format(time) << ' ' << format(value) << '\n';
    out << "+ )\n";
}

// Writes one output file under its header line; a failed write is an error.
template <typename Body>
void write_file(const std::filesystem::path& path, const std::string& comment, const std::string& command,
                Body body)
{
    std::ofstream file(path);
    require(file.good(), "cannot write " + path.string());
    file << comment << " generated by bench/stim: " << command << '\n';
    body(file);
    file.close();
    require(!file.fail(), "failed writing " + path.string());
}

int run(int argc, char** argv)
{
    Options options = parse(argc, argv);

    std::string command = "stim";
    for (int i = 1; i < argc; ++i)
        command += std::string(" ") + argv[i];

    const double ui = options.ui;
    const double tck = 2 * ui;

    // reads: two isolated BL16 with the gap between their data, or one seamless stream
    std::vector<Read> reads;
    double first_preamble = options.lead * tck + options.tdqsck;
    if (options.isolated) {
        reads.push_back({0, first_preamble, 0, burst_length, 0, burst_length});
        double next = first_preamble + burst_length * ui + options.gap * tck;
        reads.push_back({1, next, 0, burst_length, 0, burst_length});
    } else {
        long start = options.first - options.settle;
        reads.push_back({stream_read, first_preamble, start, options.settle + options.compared + options.tail,
                         options.settle, options.compared});
    }

    // drive levels in units of vddq; the driver off is 0 V like a driven low
    std::vector<Transition> dq, dqs_t, dqs_c;
    std::vector<std::vector<Transition>> pins(pin_count);
    std::vector<double> level(pin_count, 0.0);
    double dqs_t_level = 0, dqs_c_level = 0;
    auto move = [](std::vector<Transition>& edges, double& current, double time, double to) {
        if (to != current)
            edges.push_back({time, current, to});
        current = to;
    };
    double stop = 0;

    // A preamble that starts less than a tCK after the previous postamble ends is joined to it,
    // as the DRAM keeps DQS driven low between close reads.
    for (std::size_t r = 0; r < reads.size(); ++r) {
        const Read& read = reads[r];
        double first_bit = read.preamble + 2 * tck;
        move(dqs_c, dqs_c_level, read.preamble, 1);
        move(dqs_t, dqs_t_level, read.preamble + tck, 1);
        move(dqs_c, dqs_c_level, read.preamble + tck, 0);
        move(dqs_t, dqs_t_level, read.preamble + tck + ui, 0);
        move(dqs_c, dqs_c_level, read.preamble + tck + ui, 1);
        for (long bit = 0; bit < read.bits; ++bit) {
            double launch = first_bit + bit * ui;
            double strobe = bit % 2 == 0 ? 1 : 0;
            move(dqs_t, dqs_t_level, launch, strobe);
            move(dqs_c, dqs_c_level, launch, 1 - strobe);
        }
        for (int pin = 0; pin < pin_count; ++pin) {
            auto bits = read_bits(options.seeds[pin], read);
            for (long bit = 0; bit < read.bits; ++bit)
                move(pins[pin], level[pin], first_bit + bit * ui, bits[bit]);
            move(pins[pin], level[pin], first_bit + read.bits * ui, 0);
        }
        double data_end = first_bit + read.bits * ui;
        move(dqs_t, dqs_t_level, data_end, 0);
        move(dqs_c, dqs_c_level, data_end, 1);
        bool joined = r + 1 < reads.size() && reads[r + 1].preamble < data_end + 2.5 * tck;
        if (!joined)
            move(dqs_c, dqs_c_level, data_end + 1.5 * tck, 0);
        stop = data_end + options.end * tck;
    }
    dq = pins[0];

    std::vector<Transition> clock;
    double clock_level = 0;
    for (long cycle = 1; cycle * tck < stop + tck; ++cycle) {
        move(clock, clock_level, cycle * tck, 1);
        move(clock, clock_level, cycle * tck + ui, 0);
    }

    auto scaled = [](std::vector<Transition> edges, double swing) {
        for (auto& edge : edges) {
            edge.from *= swing;
            edge.to *= swing;
        }
        return edges;
    };

    std::filesystem::path folder(options.out);
    std::filesystem::create_directories(folder);
    double ramp = options.edge * ramp_per_edge;

    write_file(folder / "dq.inc", "*", command, [&](std::ostream& out) {
        write_source(out, "vdq drive_dq 0", pwl_points(0, scaled(dq, options.vddq), ramp, stop));
    });
    write_file(folder / "dqs_t.inc", "*", command, [&](std::ostream& out) {
        write_source(out, "vdqs_t drive_dqs_t 0", pwl_points(0, scaled(dqs_t, options.vddq), ramp, stop));
    });
    write_file(folder / "dqs_c.inc", "*", command, [&](std::ostream& out) {
        write_source(out, "vdqs_c drive_dqs_c 0", pwl_points(0, scaled(dqs_c, options.vddq), ramp, stop));
    });
    write_file(folder / "ck800.inc", "*", command, [&](std::ostream& out) {
        write_source(out, "vck800 drive_ck800 0",
                     pwl_points(0, scaled(clock, options.vdd), options.ck_edge * ramp_per_edge, stop));
    });

    // the other 15 pins' DRAM drives, each carrying its own stream
    write_file(folder / "neighbours.inc", "*", command, [&](std::ostream& out) {
        for (int pin = 1; pin < pin_count; ++pin)
            write_source(out, "vneighbour" + std::to_string(pin) + " neighbour" + std::to_string(pin) + "_drive 0",
                         pwl_points(0, scaled(pins[pin], options.vddq), ramp, stop));
    });

    write_file(folder / "schedule.txt", "#", command, [&](std::ostream& out) {
        out << "# stop_s " << format(stop) << '\n';
        out << "# read_id bit_index t_launch_s value kind\n";
        for (const auto& read : reads) {
            auto bits = read_bits(options.seeds[0], read);
            for (long bit = 0; bit < read.bits; ++bit) {
                double launch = read.preamble + 2 * tck + bit * ui;
                bool compared = bit >= read.compare_from && bit < read.compare_from + read.compared;
                out << read.id << ' ' << read.start + bit << ' ' << format(launch) << ' ' << bits[bit] << ' '
                    << (compared ? 'c' : 's') << '\n';
            }
        }
    });
    return 0;
}

} // namespace

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::cerr << "stim: " << error.what() << '\n' << usage;
        return 2;
    }
}
