#include "check.hpp"
#include "waveform.hpp"

#include <sstream>

using namespace lichen;

namespace {

// Three rows in the layout ngspice writes with wr_singlescale and wr_vecnames.
const char* rc_text =
    " time            v(a)            V(Out)          i(v1)          \n"
    " 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
    " 1.00000000e-09  1.00000000e+00  2.00000000e-01 -1.00000000e-03 \n"
    " 3.00000000e-09  5.00000000e-01  6.00000000e-01 -5.00000000e-04 \n";

Waveform parse(const std::string& text)
{
    std::istringstream in(text);
    return Waveform::parse_wrdata(in, "inline");
}

} // namespace

TEST_CASE(reads_ngspice_layout)
{
    Waveform wave = parse(rc_text);
    CHECK(wave.rows() == 3);
    CHECK(wave.names().size() == 3);
    CHECK_NEAR(wave.time()[2], 3e-9, 1e-21);
    CHECK_NEAR(wave.column("v(a)")[1], 1.0, 1e-12);
    CHECK_NEAR(wave.column("i(v1)")[2], -5e-4, 1e-15);
}

TEST_CASE(names_match_without_case_or_v)
{
    Waveform wave = parse(rc_text);
    CHECK(wave.has("a"));
    CHECK(wave.has("V(A)"));
    CHECK(wave.has("out"));
    CHECK(wave.has("v(out)"));
    CHECK(wave.has("I(V1)"));
    CHECK(!wave.has("v1"));
    CHECK(!wave.has("v(b)"));
    CHECK(&wave.column("OUT") == &wave.column("v(out)"));
}

TEST_CASE(linear_interpolation)
{
    Waveform wave = parse(rc_text);
    CHECK_NEAR(wave.at("a", 0.5e-9), 0.5, 1e-12);
    CHECK_NEAR(wave.at("a", 2.0e-9), 0.75, 1e-12);
    CHECK_NEAR(wave.at("out", 2.5e-9), 0.5, 1e-12);
    CHECK_NEAR(wave.at("out", 1e-9), 0.2, 1e-12);
    CHECK_NEAR(wave.at("out", 3e-9), 0.6, 1e-12);
    CHECK_NEAR(wave.at("out", 0.0), 0.0, 1e-12);
    CHECK_THROWS(wave.at("out", 3.1e-9));
    CHECK_THROWS(wave.at("out", -1e-12));
}

TEST_CASE(missing_file_fails)
{
    CHECK_THROWS(Waveform::read_wrdata("no_such_wrdata_file.txt"));
}

TEST_CASE(missing_column_fails)
{
    Waveform wave = parse(rc_text);
    CHECK_THROWS(wave.column("b"));
    CHECK_THROWS(wave.at("b", 1e-9));
}

TEST_CASE(non_numeric_field_fails)
{
    CHECK_THROWS(parse(" time v(a)\n 0 0\n 1e-9 0.5x\n"));
    CHECK_THROWS(parse(" time v(a)\n 0 0\n 1e-9 abc\n"));
    CHECK_THROWS(parse(" time v(a)\n 0 0\n 1e-9 nan\n"));
    CHECK_THROWS(parse(" time v(a)\n 0 0\n 1e-9 1e999\n"));
}

TEST_CASE(ragged_rows_fail)
{
    CHECK_THROWS(parse(" time v(a) v(b)\n 0 0 0\n 1e-9 0.5\n"));
    CHECK_THROWS(parse(" time v(a)\n 0 0\n 1e-9 0.5 0.7\n"));
}

TEST_CASE(non_increasing_time_fails)
{
    CHECK_THROWS(parse(" time v(a)\n 0 0\n 1e-9 1\n 1e-9 2\n"));
    CHECK_THROWS(parse(" time v(a)\n 0 0\n 2e-9 1\n 1e-9 2\n"));
}

TEST_CASE(empty_input_fails)
{
    CHECK_THROWS(parse(""));
    CHECK_THROWS(parse("  \n\n"));
    CHECK_THROWS(parse(" time v(a)\n"));
    CHECK_THROWS(parse(" time v(a)\n 0 0\n"));
    CHECK_THROWS(parse(" time\n 0\n 1e-9\n"));
}

TEST_CASE(header_missing_fails)
{
    CHECK_THROWS(parse(" 0 0\n 1e-9 1\n 2e-9 2\n"));
}

TEST_CASE(repeated_scale_fails)
{
    // wrdata without wr_singlescale repeats the scale before every vector
    CHECK_THROWS(parse(" time v(a) time v(b)\n 0 0 0 0\n 1e-9 1 1e-9 2\n"));
    CHECK_THROWS(parse(" time a v(a)\n 0 0 0\n 1e-9 1 2\n"));
}

int main(int argc, char** argv) { return check::run(argc, argv); }
