#include "check.hpp"
#include "run_cost.hpp"

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>

using namespace lichen;

namespace {

RunCost cost_of(const std::string& text)
{
    std::istringstream in(text);
    return read_run_cost(in, "log");
}

// Two loads of one circuit: a transient and a DC sweep on the first (running totals), a reset,
// then a second transient. The answer is the first circuit's last totals plus the second's.
const std::string two_circuits = "Circuit: * bench\n"
                                 "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
                                 "No. of Data Rows : 1200\n"
                                 "Total analysis time (seconds) = 1.5\n"
                                 "Accepted timepoints = 1200\n"
                                 "No. of Data Rows : 61\n"
                                 "Total analysis time (seconds) = 1.75\n"
                                 "Accepted timepoints = 1200\n"
                                 "Reset re-loads circuit * bench\n"
                                 "Circuit: * bench\n"
                                 "No. of Data Rows : 300\n"
                                 "Accepted timepoints = 300\n"
                                 "Total analysis time (seconds) = 2.0\n";

} // namespace

TEST_CASE(known_totals)
{
    RunCost cost = cost_of(two_circuits);
    CHECK_NEAR(cost.seconds, 3.75, 1e-12);
    CHECK(cost.timepoints == 1500);
    CHECK(cost.analyses == 3);
}

TEST_CASE(single_analysis_either_order)
{
    for (const char* text : {"Circuit: * a\nNo. of Data Rows : 10\nTotal analysis time (seconds) = 0.25\n"
                             "Accepted timepoints = 10\n",
                             "Circuit: * a\nNo. of Data Rows : 10\nAccepted timepoints = 10\n"
                             "Total analysis time (seconds) = 0.25\n"}) {
        RunCost cost = cost_of(text);
        CHECK_NEAR(cost.seconds, 0.25, 1e-12);
        CHECK(cost.timepoints == 10);
    }
}

TEST_CASE(circuits_add_not_overwrite)
{
    // a second circuit with smaller totals is a new load, not a reading that ran backwards
    RunCost cost = cost_of("Circuit: * a\nNo. of Data Rows : 9\nTotal analysis time (seconds) = 4\n"
                           "Accepted timepoints = 900\nCircuit: * a\nNo. of Data Rows : 9\n"
                           "Total analysis time (seconds) = 1\nAccepted timepoints = 100\n");
    CHECK_NEAR(cost.seconds, 5.0, 1e-12);
    CHECK(cost.timepoints == 1000);
}

TEST_CASE(analysis_without_rusage_fails)
{
    CHECK_THROWS(cost_of("Circuit: * a\nNo. of Data Rows : 10\n"));
    CHECK_THROWS(cost_of("Circuit: * a\nNo. of Data Rows : 10\nTotal analysis time (seconds) = 1\n"
                         "Accepted timepoints = 10\nNo. of Data Rows : 10\nCircuit: * a\n"));
}

TEST_CASE(missing_line_fails)
{
    CHECK_THROWS(cost_of("Circuit: * a\nNo. of Data Rows : 10\nTotal analysis time (seconds) = 1\n"));
    CHECK_THROWS(cost_of("Circuit: * a\nNo. of Data Rows : 10\nAccepted timepoints = 10\n"
                         "No. of Data Rows : 10\nTotal analysis time (seconds) = 1\nAccepted timepoints = 20\n"));
    CHECK_THROWS(cost_of(""));
    CHECK_THROWS(cost_of("Circuit: * a\n"));
    CHECK_THROWS(read_run_cost("no_such_log.log"));
}

TEST_CASE(garbled_line_fails)
{
    CHECK_THROWS(cost_of("Circuit: * a\nNo. of Data Rows : 10\nTotal analysis time (seconds) = 1.2x\n"
                         "Accepted timepoints = 10\n"));
    CHECK_THROWS(cost_of("Circuit: * a\nNo. of Data Rows : 10\nTotal analysis time (seconds) = 1\n"
                         "Accepted timepoints = 10.5\n"));
    CHECK_THROWS(cost_of("Circuit: * a\nNo. of Data Rows : 10\nTotal analysis time (seconds) =\n"
                         "Accepted timepoints = 10\n"));
    CHECK_THROWS(cost_of("Circuit: * a\nNo. of Data Rows : 10\nTotal analysis time (seconds) = nan\n"
                         "Accepted timepoints = 10\n"));
}

TEST_CASE(totals_running_backwards_fail)
{
    CHECK_THROWS(cost_of("Circuit: * a\nNo. of Data Rows : 10\nTotal analysis time (seconds) = 2\n"
                         "Accepted timepoints = 100\nNo. of Data Rows : 10\n"
                         "Total analysis time (seconds) = 1\nAccepted timepoints = 100\n"));
}

namespace {

double child_seconds_of(const std::string& text)
{
    std::istringstream in(text);
    return read_child_seconds(in, "times");
}

} // namespace

TEST_CASE(child_times_known_sum)
{
    // the shell's own line is left out, minutes count 60 s, and user and system both count
    CHECK_NEAR(child_seconds_of("0m9.000s 0m9.000s\n2m3.250s 0m0.500s\n"), 123.75, 1e-9);
    CHECK_NEAR(child_seconds_of("0m0.000s 0m0.000s\n0m0.500s 2m3.250s\n"), 123.75, 1e-9);
    CHECK_NEAR(child_seconds_of("0m0.010s 0m0.000s\r\n75m0.125s 0m4s\r\n"), 4504.125, 1e-9);
}

TEST_CASE(child_times_bad_fail)
{
    CHECK_THROWS(child_seconds_of(""));
    CHECK_THROWS(child_seconds_of("0m0.010s 0m0.000s\n"));
    CHECK_THROWS(child_seconds_of("0m0.010s 0m0.000s\n0m1.000s\n"));
    CHECK_THROWS(child_seconds_of("0m0.010s 0m0.000s\n0m1,000s 0m0.100s\n"));
    CHECK_THROWS(child_seconds_of("0m0.010s 0m0.000s\n1.000 0m0.100s\n"));
    CHECK_THROWS(child_seconds_of("0m0.010s 0m0.000s\n0m61.000s 0m0.100s\n"));
    CHECK_THROWS(child_seconds_of("0m0.010s 0m0.000s\n0m1.000s 0m0.100s 0m0.100s\n"));
    CHECK_THROWS(child_seconds_of("0m0.010s 0m0.000s\n0m1.000s 0m0.100s\n0m1.000s 0m0.100s\n"));
    CHECK_THROWS(read_child_seconds("no_such_run.times"));
}

TEST_CASE(times_path_of_log)
{
    CHECK(times_path_of("lane/seg1/seg1.log") == "lane/seg1/seg1.times");
    CHECK(times_path_of("a.b.log") == "a.b.times");
    CHECK_THROWS(times_path_of("seg1.txt"));
    CHECK_THROWS(times_path_of(".log"));
}

// ngspice's own log: accepted time points equal the rows of the transient plots it wrote
TEST_CASE(ngspice_log)
{
    std::string command = std::string(NGSPICE) + " -b " + LICHEN_ROOT + "/tests/cases/meas_run_cost.sp > run_cost.log 2>&1";
    CHECK(std::system(command.c_str()) == 0);
    RunCost cost = read_run_cost("run_cost.log");
    std::ifstream log("run_cost.log");
    long rows = 0;
    for (std::string line; std::getline(log, line);)
        if (line.rfind("No. of Data Rows : ", 0) == 0)
            rows += std::stol(line.substr(19));
    CHECK(cost.analyses == 2);
    CHECK(rows > 1000 && cost.timepoints == rows);
    CHECK(cost.seconds > 0 && cost.seconds < 60);
    std::remove("run_cost.log");
}

int main(int argc, char** argv) { return check::run(argc, argv); }
