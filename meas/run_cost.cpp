#include "run_cost.hpp"

#include "text.hpp"

#include <fstream>
#include <regex>
#include <stdexcept>
#include <vector>

namespace lichen {

namespace {

bool starts_with(const std::string& line, const std::string& prefix) { return line.rfind(prefix, 0) == 0; }

// The value after " = " on a line that starts with the given label
std::string value_of(const std::string& line, const std::string& where)
{
    auto equals = line.find(" = ");
    auto fields = split_fields(equals == std::string::npos ? "" : line.substr(equals + 3));
    if (fields.size() != 1)
        throw std::runtime_error(where + ": expected one value after '=': '" + line + "'");
    return fields[0];
}

// "MmS.SSSs" of the shell's `times`, where the minutes may exceed 59
double times_field_seconds(const std::string& field, const std::string& where)
{
    static const std::regex form(R"(([0-9]+)m([0-9]+(\.[0-9]+)?)s)");
    std::smatch match;
    if (!std::regex_match(field, match, form))
        throw std::runtime_error(where + ": not a time of the form 1m2.345s: '" + field + "'");
    double minutes = parse_integer(match[1].str(), where);
    double seconds = parse_number(match[2].str(), where);
    if (seconds >= 60)
        throw std::runtime_error(where + ": seconds past 59 in '" + field + "'");
    return 60 * minutes + seconds;
}

} // namespace

RunCost read_run_cost(std::istream& in, const std::string& source)
{
    RunCost total;
    double last_seconds = 0, seconds = 0;
    long last_points = 0, points = 0;
    bool have_seconds = false, have_points = false; // the open block's figures
    bool in_circuit = false, awaiting = false;
    int blocks = 0;

    auto require_closed = [&](const std::string& where) {
        if (have_seconds || have_points)
            throw std::runtime_error(where + ": rusage block lacks its analysis time or accepted time points");
    };
    auto close_circuit = [&](const std::string& where) {
        require_closed(where);
        if (awaiting)
            throw std::runtime_error(where + ": an analysis has no rusage lines after it");
        total.seconds += last_seconds;
        total.timepoints += last_points;
        last_seconds = 0;
        last_points = 0;
    };

    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::string where = source + ":" + std::to_string(number);
        if (!line.empty() && line.back() == '\r')
            line.pop_back();

        if (starts_with(line, "Circuit: ")) {
            if (in_circuit)
                close_circuit(where);
            in_circuit = true;
            continue;
        }
        if (starts_with(line, "No. of Data Rows")) {
            require_closed(where);
            if (!in_circuit)
                throw std::runtime_error(where + ": analysis before any circuit was loaded");
            if (awaiting)
                throw std::runtime_error(where + ": an analysis has no rusage lines after it");
            awaiting = true;
            ++total.analyses;
            continue;
        }

        bool is_time = starts_with(line, "Total analysis time (seconds)");
        bool is_points = starts_with(line, "Accepted timepoints");
        if (!is_time && !is_points)
            continue;
        if (!in_circuit)
            throw std::runtime_error(where + ": rusage lines before any circuit was loaded");
        if ((is_time && have_seconds) || (is_points && have_points))
            throw std::runtime_error(where + ": rusage block lacks its analysis time or accepted time points");
        if (is_time) {
            seconds = parse_number(value_of(line, where), where);
            have_seconds = true;
        } else {
            points = parse_integer(value_of(line, where), where);
            have_points = true;
        }
        if (!have_seconds || !have_points)
            continue;

        // both figures are running totals of the circuit
        if (seconds < last_seconds || points < last_points)
            throw std::runtime_error(where + ": rusage totals run backwards within one circuit");
        last_seconds = seconds;
        last_points = points;
        have_seconds = have_points = false;
        awaiting = false;
        ++blocks;
    }
    if (in_circuit)
        close_circuit(source + ": end");
    if (blocks == 0)
        throw std::runtime_error(source + ": no rusage lines");
    return total;
}

RunCost read_run_cost(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path);
    return read_run_cost(file, path);
}

double read_child_seconds(std::istream& in, const std::string& source)
{
    std::vector<double> sums;
    std::string line;
    while (std::getline(in, line)) {
        std::string where = source + ":" + std::to_string(sums.size() + 1);
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (sums.size() == 2)
            throw std::runtime_error(where + ": more than two lines");

        auto fields = split_fields(line);
        if (fields.size() != 2)
            throw std::runtime_error(where + ": expected user and system time: '" + line + "'");
        sums.push_back(times_field_seconds(fields[0], where) + times_field_seconds(fields[1], where));
    }
    if (sums.size() != 2)
        throw std::runtime_error(source + ": expected two lines (shell, then children), found " +
                                 std::to_string(sums.size()));
    return sums[1];
}

double read_child_seconds(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path);
    return read_child_seconds(file, path);
}

std::string times_path_of(const std::string& log_path)
{
    const std::string suffix = ".log";
    if (log_path.size() <= suffix.size() || log_path.compare(log_path.size() - suffix.size(), suffix.size(), suffix) != 0)
        throw std::runtime_error(log_path + ": a run's log must end in .log, so that its .times file can be found");
    return log_path.substr(0, log_path.size() - suffix.size()) + ".times";
}

} // namespace lichen
