// Include lines of the lane's decks: the code ties of the pin and the strobe, a segment's stop time
// and energy window, or its stimulus length

#include "lane.hpp"
#include "options.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>

using namespace lichen;

namespace {

int whole(double value, const std::string& name)
{
    if (value != std::floor(value))
        throw std::runtime_error(name + " must be a whole number");
    return static_cast<int>(value);
}

// "# stop_s X" in a schedule or ring read file
double stop_of(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path);
    double stop = 0;
    for (std::string line; std::getline(file, line);)
        if (std::sscanf(line.c_str(), "# stop_s %lf", &stop) == 1)
            return stop;
    throw std::runtime_error("no stop_s line in " + path);
}

int run(int argc, char** argv)
{
    Options options(argc, argv);
    std::string mode = options.text("mode");

    if (mode == "codes") {
        std::string high = options.text("high"), low = options.text("low");
        std::string text;
        if (options.text("deskew", "") != "")
            text += code_ties("dsk", whole(options.number("deskew"), "--deskew"), 5, high, low);
        if (options.text("thresholds", "") != "") {
            auto thresholds = options.numbers("thresholds");
            if (thresholds.size() != 4)
                throw std::runtime_error("--thresholds takes four codes");
            for (int k = 0; k < 4; ++k)
                text += one_hot_ties("s" + std::to_string(k), whole(thresholds[k], "a threshold code"), high, low);
        }
        if (options.text("strobe", "") != "") {
            auto strobe = options.numbers("strobe");
            if (strobe.size() != 2)
                throw std::runtime_error("--strobe takes the coarse and the fine code");
            text += code_ties("c", whole(strobe[0], "the coarse code"), 4, high, low);
            text += code_ties("f", whole(strobe[1], "the fine code"), 4, high, low);
        }
        options.finish();
        if (text.empty())
            throw std::runtime_error("no code given (--deskew, --thresholds or --strobe)");
        std::printf("%s", text.c_str());
        return 0;
    }

    // stimulus length in tCK, for stim's --end
    if (mode == "end") {
        std::string schedule = options.text("schedule"), reads = options.text("reads");
        double ui = options.number("ui");
        options.finish();
        std::printf("%.1f\n", stimulus_end(stop_of(schedule), stop_of(reads), ui));
        return 0;
    }

    // A segment's stop time and energy window. Without --latency it takes no energy figure, and
    // its window is zero.
    if (mode == "segment") {
        std::string schedule = options.text("schedule");
        double ui = options.number("ui");
        bool with_energy = options.text("latency", "") != "";
        EnergyWindow window{0, 0, 0};
        if (with_energy)
            window = energy_window(read_schedule(schedule), options.number("latency"), ui);
        options.finish();
        std::printf(".param stop=%.6g energy_from=%.6g energy_to=%.6g energy_window=%.6g\n", stop_of(schedule),
                    window.from, window.to, window.length);
        std::printf(".csparam stop={stop}\n.csparam energy_from={energy_from}\n.csparam energy_to={energy_to}\n"
                    ".csparam energy_window={energy_window}\n");
        return 0;
    }

    throw std::runtime_error("--mode is codes, end or segment, not '" + mode + "'");
}

} // namespace

int main(int argc, char** argv)
{
    return run_tool("lane_inc", argc, argv, run);
}
