// Analysis time and accepted time points of ngspice runs, from the rusage lines of their logs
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

} // namespace lichen
