// Level crossings and edge-to-edge delay
#pragma once

#include "waveform.hpp"

#include <limits>
#include <string>
#include <vector>

namespace lichen {

enum class Edge { rise, fall };

Edge parse_edge(const std::string& word);

struct EdgeSpec {
    std::string column;
    double level;
    Edge edge;
};

// A sample exactly at the level counts as above it, so touching the level from below gives a rise
// and the following fall, never one without the other.
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& values,
                              double level, Edge edge);
std::vector<double> crossings(const Waveform& wave, const std::string& column, double level, Edge edge);

// From the first `from` edge at or after `after` to the next `to` edge at or after it.
double delay(const Waveform& wave, const EdgeSpec& from, const EdgeSpec& to,
             double after = std::numeric_limits<double>::lowest());

} // namespace lichen
