#include "check.hpp"

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <string>

namespace {

struct Run {
    int status;
    std::string out;
    std::string err;
};

std::string slurp(const std::string& path)
{
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write(const std::string& path, const std::string& text)
{
    std::ofstream(path) << text;
}

Run run(const std::string& name, const std::string& command)
{
    std::string out = name + ".out";
    std::string err = name + ".err";
    int status = std::system((command + " >" + out + " 2>" + err).c_str());
    return Run{status, slurp(out), slurp(err)};
}

// every stdout line must read "name = number"
std::map<std::string, double> figures(const std::string& out)
{
    static const std::regex line_form(R"(([a-z_][a-z0-9_]*) = (-?[0-9.]+(e[-+][0-9]+)?))");
    std::map<std::string, double> values;
    std::istringstream lines(out);
    std::string line;
    while (std::getline(lines, line)) {
        std::smatch match;
        bool well_formed = std::regex_match(line, match, line_form);
        CHECK(well_formed);
        if (well_formed)
            values[match[1]] = std::stod(match[2]);
    }
    return values;
}

std::string coarse_fine_table()
{
    // 2 coarse codes of 16 fine steps: fine 3.5 ps, coarse step 60 ps
    std::ostringstream text;
    text << "# code delay_seconds\n";
    for (int code = 0; code < 32; ++code)
        text << code << " " << (100 + 60 * (code / 16) + 3.5 * (code % 16)) * 1e-12 << "\n";
    return text.str();
}

// codes first to last of the line d(C, F) = 200 ps + 60 ps C + 3.5 ps F, falling edge 2 ps later, and
// a duty error of 0.05 ps a code from -5 ps at code 0, as the delay decks write them
std::string strobe_table(int first, int last)
{
    std::ostringstream text;
    text << " code rise fall duty\n";
    text.precision(11);
    for (int code = first; code <= last; ++code) {
        double rise = (200 + 60 * (code / 16) + 3.5 * (code % 16)) * 1e-12;
        text << " " << code << " " << rise << " " << rise + 2e-12 << " " << (-5 + 0.05 * code) * 1e-12 << "\n";
    }
    return text.str();
}

const char* wrdata_text =
    " time            v(a)            v(b)           \n"
    " 0.00000000e+00  0.00000000e+00  1.00000000e+00 \n"
    " 1.00000000e-09  1.00000000e+00  0.00000000e+00 \n"
    " 2.00000000e-09  0.00000000e+00  0.00000000e+00 \n"
    " 4.00000000e-09  1.00000000e+00  0.00000000e+00 \n";

} // namespace

TEST_CASE(delay_table_figures)
{
    write("tool_delay.txt", coarse_fine_table());
    Run result = run("tool_delay", std::string(DELAY_TABLE_TOOL) + " tool_delay.txt --fine-bits 4");
    CHECK(result.status == 0);

    std::map<std::string, double> values = figures(result.out);
    CHECK(values.size() == 6);
    CHECK_NEAR(values["range_ps"], 60 + 15 * 3.5, 1e-3);
    CHECK_NEAR(values["reversals"], 0, 0);
    CHECK_NEAR(values["step_max_ps"], 60 - 15 * 3.5, 1e-3);
    CHECK_NEAR(values["fine_step_ps"], 3.5, 1e-3);
    CHECK_NEAR(values["fine_fullscale_ratio_min"], 52.5 / 60, 1e-4);
    CHECK_NEAR(values["fine_fullscale_ratio_max"], 52.5 / 60, 1e-4);
}

TEST_CASE(delay_table_without_fine)
{
    write("tool_delay_plain.txt", "0 1e-10\n1 0.9e-10\n2 1.2e-10\n");
    Run result = run("tool_delay_plain", std::string(DELAY_TABLE_TOOL) + " tool_delay_plain.txt");
    CHECK(result.status == 0);

    std::map<std::string, double> values = figures(result.out);
    CHECK(values.size() == 3);
    CHECK_NEAR(values["range_ps"], 20, 1e-3);
    CHECK_NEAR(values["reversals"], 1, 0);
    CHECK_NEAR(values["step_max_ps"], 30, 1e-3);
}

TEST_CASE(delay_table_failures)
{
    write("tool_delay_garbled.txt", "0 1e-10\n1 1.1e-10 x\n");
    write("tool_delay_partial.txt", "0 1e-10\n1 1.1e-10\n2 1.2e-10\n");

    const std::string tool = DELAY_TABLE_TOOL;
    for (const std::string& arguments :
         {std::string(" no_such_table.txt"), std::string(" tool_delay_garbled.txt"),
          std::string(" tool_delay_partial.txt --fine-bits 4"), std::string(" tool_delay_partial.txt --fine-bits x"),
          std::string(""), std::string(" tool_delay_partial.txt --bogus")}) {
        Run result = run("tool_delay_fail", tool + arguments);
        CHECK(result.status != 0);
        CHECK(result.out.empty());
        CHECK(!result.err.empty());
    }
}

TEST_CASE(strobe_codes_figures)
{
    write("tool_strobe_high.txt", strobe_table(128, 255));
    write("tool_strobe_low.txt", strobe_table(0, 127));
    Run result = run("tool_strobe", std::string(STROBE_CODES_TOOL)
                                        + " --codes 256 --fine-bits 4 tool_strobe_high.txt tool_strobe_low.txt");
    CHECK(result.status == 0);

    std::map<std::string, double> values = figures(result.out);
    CHECK(values.size() == 14);
    CHECK_NEAR(values["delay_code0_ps"], 200, 1e-3);
    CHECK_NEAR(values["delay_code255_ps"], 1152.5, 1e-3);
    CHECK_NEAR(values["range_ps"], 952.5, 1e-3);
    CHECK_NEAR(values["range_fall_ps"], 952.5, 1e-3);
    CHECK_NEAR(values["reversals"], 0, 0);
    CHECK_NEAR(values["fine_step_ps"], 7.5, 1e-3);
    CHECK_NEAR(values["fine_ratio_min"], 0.875, 1e-5);
    CHECK_NEAR(values["fine_ratio_max"], 0.875, 1e-5);
    CHECK_NEAR(values["rise_fall_diff_max_ps"], 2, 1e-3);
    CHECK_NEAR(values["duty_error_max_ps"], 7.75, 1e-3);
    CHECK_NEAR(values["duty_error_highest_ps"], 7.75, 1e-3);
    CHECK_NEAR(values["duty_error_lowest_ps"], -5, 1e-3);
    CHECK_NEAR(values["duty_error_code0_ps"], -5, 1e-3);
    CHECK_NEAR(values["duty_error_code255_ps"], 7.75, 1e-3);
}

TEST_CASE(strobe_codes_failures)
{
    write("tool_strobe_a.txt", strobe_table(0, 127));
    write("tool_strobe_b.txt", strobe_table(128, 255));
    write("tool_strobe_garbled.txt", " code rise fall duty\n 0 1e-10 1e-10\n");

    const std::string tool = STROBE_CODES_TOOL;
    const std::string codes = " --codes 256 --fine-bits 4";
    for (const std::string& arguments :
         {codes + " tool_strobe_a.txt no_such_table.txt", codes + " tool_strobe_a.txt tool_strobe_garbled.txt",
          codes + " tool_strobe_a.txt", codes + " tool_strobe_a.txt tool_strobe_b.txt tool_strobe_b.txt",
          std::string(" --fine-bits 4 tool_strobe_a.txt tool_strobe_b.txt"), codes, std::string(""),
          codes + " --bogus tool_strobe_a.txt tool_strobe_b.txt"}) {
        Run result = run("tool_strobe_fail", tool + arguments);
        CHECK(result.status != 0);
        CHECK(result.out.empty());
        CHECK(!result.err.empty());
    }
}

TEST_CASE(crossings_times)
{
    write("tool_wave.txt", wrdata_text);

    Run rises = run("tool_rise", std::string(CROSSINGS_TOOL) + " tool_wave.txt a 0.5 rise");
    CHECK(rises.status == 0);
    CHECK(rises.out == "t = 5e-10\nt = 3e-09\n");

    Run falls = run("tool_fall", std::string(CROSSINGS_TOOL) + " tool_wave.txt 'V(B)' 0.25 fall");
    CHECK(falls.status == 0);
    CHECK(falls.out == "t = 7.5e-10\n");
}

TEST_CASE(crossings_failures)
{
    write("tool_wave_fail.txt", wrdata_text);
    write("tool_wave_ragged.txt", " time v(a)\n 0 0\n 1e-9 1 2\n");

    const std::string tool = CROSSINGS_TOOL;
    for (const std::string& arguments :
         {std::string(" no_such_wave.txt a 0.5 rise"), std::string(" tool_wave_fail.txt c 0.5 rise"),
          std::string(" tool_wave_fail.txt a 2.0 rise"), std::string(" tool_wave_fail.txt a 0.5 up"),
          std::string(" tool_wave_fail.txt a half rise"), std::string(" tool_wave_ragged.txt a 0.5 rise"),
          std::string(" tool_wave_fail.txt a 0.5")}) {
        Run result = run("tool_crossings_fail", tool + arguments);
        CHECK(result.status != 0);
        CHECK(result.out.empty());
        CHECK(!result.err.empty());
    }
}

TEST_CASE(run_cost_sums_logs)
{
    write("tool_run_a.log", "Circuit: * a\nNo. of Data Rows : 10\nTotal analysis time (seconds) = 1.25\n"
                            "Accepted timepoints = 400\n");
    write("tool_run_a.times", "0m0.001s 0m0.002s\n0m3.000s 0m0.250s\n");
    write("tool_run_b.log", "Circuit: * b\nNo. of Data Rows : 10\nAccepted timepoints = 600\n"
                            "Total analysis time (seconds) = 2.5\n");
    write("tool_run_b.times", "0m0.001s 0m0.002s\n0m0.500s 0m1.020s\n");
    Run both = run("tool_run_cost", std::string(RUN_COST_TOOL) + " tool_run_a.log tool_run_b.log");
    CHECK(both.status == 0);
    auto values = figures(both.out);
    CHECK(values.size() == 3);
    CHECK_NEAR(values["cpu_s"], 4.8, 1e-6);
    CHECK_NEAR(values["timepoints"], 1000, 1e-9);
    CHECK_NEAR(values["analysis_s"], 3.75, 0.051);
}

// Committed runs: minutes count 60 s, user and system differ in each, and the shell's own line is
// not counted. Processor 62.52 + 0.75 + 0.31 + 130 s, analysis 40.5 + 60.2 s.
TEST_CASE(run_cost_committed_runs)
{
    const std::string cases = std::string(LICHEN_ROOT) + "/tests/cases/";
    for (const std::string& order : {cases + "run_cost_seg1.log " + cases + "run_cost_seg2.log",
                                     cases + "run_cost_seg2.log " + cases + "run_cost_seg1.log"}) {
        Run result = run("tool_run_cost_cases", std::string(RUN_COST_TOOL) + " " + order);
        CHECK(result.status == 0);
        auto values = figures(result.out);
        CHECK(values.size() == 3);
        CHECK_NEAR(values["cpu_s"], 193.6, 1e-6);
        CHECK_NEAR(values["timepoints"], 2000, 1e-9);
        CHECK_NEAR(values["analysis_s"], 100.7, 1e-6);
    }
}

TEST_CASE(run_cost_failures)
{
    write("tool_run_good.log", "Circuit: * a\nNo. of Data Rows : 10\nTotal analysis time (seconds) = 1\n"
                               "Accepted timepoints = 400\n");
    write("tool_run_good.times", "0m0.001s 0m0.002s\n0m1.000s 0m0.100s\n");
    write("tool_run_short.log", "Circuit: * a\nNo. of Data Rows : 10\nTotal analysis time (seconds) = 1\n");
    write("tool_run_short.times", "0m0.001s 0m0.002s\n0m1.000s 0m0.100s\n");
    write("tool_run_good.txt", "Circuit: * a\nNo. of Data Rows : 10\nTotal analysis time (seconds) = 1\n"
                               "Accepted timepoints = 400\n");
    const std::string tool = RUN_COST_TOOL;
    for (const std::string& arguments : {std::string(""), std::string(" tool_run_good.log no_such_run.log"),
                                         std::string(" tool_run_short.log tool_run_good.log"),
                                         std::string(" tool_run_good.txt")}) {
        Run result = run("tool_run_cost_fail", tool + arguments);
        CHECK(result.status != 0);
        CHECK(result.out.empty());
    }
}

// a times file with one line, a garbled field, none at all, or nothing in it
TEST_CASE(run_cost_bad_times)
{
    const std::string cases = std::string(LICHEN_ROOT) + "/tests/cases/";
    const std::string good = " " + cases + "run_cost_seg1.log";
    for (std::string name : {"run_cost_one_line", "run_cost_garbled", "run_cost_untimed", "run_cost_empty"}) {
        Run result = run("tool_run_cost_times", std::string(RUN_COST_TOOL) + good + " " + cases + name + ".log");
        CHECK(result.status != 0);
        CHECK(result.out.empty());
        CHECK(result.err.find(name + ".times") != std::string::npos);
    }
}

int main(int argc, char** argv) { return check::run(argc, argv); }
