// Processor time, analysis time and accepted time points of ngspice runs
#pragma once

#include <istream>
#include <string>

namespace lichen {

struct RunCost {
    double seconds = 0;  // "Total analysis time (seconds)"
    long timepoints = 0; // "Accepted timepoints"
    int analyses = 0;    // analyses that wrote a plot
};

// ngspice keeps both figures as running totals of a circuit until the circuit is loaded again
// (at the start and after every reset, each load printing a "Circuit:" line), so the last figures
// before each load are the ones summed. Every analysis that writes a plot ("No. of Data Rows")
// must be followed by its own `rusage time accept` lines, and a log with none is refused.
RunCost read_run_cost(std::istream& in, const std::string& source);
RunCost read_run_cost(const std::string& path);

// ngspice's analysis time is elapsed time, so the processor time comes from the shell's `times`,
// written in the subshell that ran ngspice. Its second line holds the children's user and system
// time ("1m2.500s 0m0.750s"), and their sum is returned. Anything but two lines of two such
// fields is refused.
double read_child_seconds(std::istream& in, const std::string& source);
double read_child_seconds(const std::string& path);

// NAME.log to NAME.times in the same folder; a path that does not end in ".log" is refused
std::string times_path_of(const std::string& log_path);

} // namespace lichen
