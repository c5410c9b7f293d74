#include "crossings.hpp"

#include <algorithm>
#include <stdexcept>

namespace lichen {

Edge parse_edge(const std::string& word)
{
    if (word == "rise")
        return Edge::rise;
    if (word == "fall")
        return Edge::fall;
    throw std::runtime_error("edge must be rise or fall, not '" + word + "'");
}

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& values,
                              double level, Edge edge)
{
    if (time.size() != values.size())
        throw std::runtime_error("crossings over vectors of unequal length");

    std::vector<double> found;
    for (std::size_t i = 1; i < time.size(); ++i) {
        bool was_above = values[i - 1] >= level;
        bool is_above = values[i] >= level;
        if (was_above == is_above)
            continue;
        if ((edge == Edge::rise) != is_above)
            continue;

        double fraction = (level - values[i - 1]) / (values[i] - values[i - 1]);
        found.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
    }
    return found;
}

std::vector<double> crossings(const Waveform& wave, const std::string& column, double level, Edge edge)
{
    return crossings(wave.time(), wave.column(column), level, edge);
}

namespace {

double first_at_or_after(const std::vector<double>& times, double t, const EdgeSpec& spec)
{
    auto found = std::lower_bound(times.begin(), times.end(), t);
    if (found == times.end())
        throw std::runtime_error(std::string("no ") + (spec.edge == Edge::rise ? "rising" : "falling")
                                 + " crossing of '" + spec.column + "' at " + std::to_string(spec.level)
                                 + " after t = " + std::to_string(t));
    return *found;
}

} // namespace

double delay(const Waveform& wave, const EdgeSpec& from, const EdgeSpec& to, double after)
{
    double start = first_at_or_after(crossings(wave, from.column, from.level, from.edge), after, from);
    double end = first_at_or_after(crossings(wave, to.column, to.level, to.edge), start, to);
    return end - start;
}

} // namespace lichen
