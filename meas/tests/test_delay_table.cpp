#include "check.hpp"
#include "delay_table.hpp"

#include <algorithm>
#include <sstream>

using namespace lichen;

namespace {

const double ps = 1e-12;

std::vector<DelayPoint> linear(long codes, double first, double step)
{
    std::vector<DelayPoint> points;
    for (long code = 0; code < codes; ++code)
        points.push_back({code, first + step * static_cast<double>(code)});
    return points;
}

// d(C, F) = sum of the coarse steps below C + F * fine, 16 fine codes a coarse code
std::vector<DelayPoint> coarse_fine(const std::vector<double>& coarse_steps, double fine)
{
    std::vector<DelayPoint> points;
    double base = 200 * ps;
    for (std::size_t coarse = 0; coarse <= coarse_steps.size(); ++coarse) {
        for (long f = 0; f < 16; ++f)
            points.push_back({static_cast<long>(coarse) * 16 + f, base + fine * static_cast<double>(f)});
        if (coarse < coarse_steps.size())
            base += coarse_steps[coarse];
    }
    return points;
}

DelayTable parse(const std::string& text)
{
    std::istringstream in(text);
    return DelayTable::parse(in, "inline");
}

} // namespace

TEST_CASE(linear_table)
{
    DelayTable table(linear(256, 100 * ps, 4 * ps));
    CHECK_NEAR(table.range(), 1020 * ps, 1e-3 * ps);
    CHECK(table.reversals() == 0);
    CHECK_NEAR(table.step_max(), 4 * ps, 1e-3 * ps);
}

TEST_CASE(planted_reversal)
{
    std::vector<DelayPoint> points = linear(256, 100 * ps, 4 * ps);
    points[100].delay = points[99].delay - 1 * ps;
    DelayTable table(points);
    CHECK(table.reversals() == 1);
    CHECK_NEAR(table.range(), 1020 * ps, 1e-3 * ps);
    CHECK_NEAR(table.step_max(), 9 * ps, 1e-3 * ps);
}

TEST_CASE(flat_step_is_a_reversal)
{
    std::vector<DelayPoint> points = linear(32, 100 * ps, 4 * ps);
    points[20].delay = points[19].delay;
    CHECK(DelayTable(points).reversals() == 1);
}

TEST_CASE(falling_delay_gives_reversals)
{
    // a line whose delay falls as the code rises: the range stays negative, never a magnitude
    std::vector<DelayPoint> points = linear(256, 100 * ps, 4 * ps);
    std::vector<DelayPoint> reversed = points;
    for (std::size_t i = 0; i < points.size(); ++i)
        reversed[i].delay = points[points.size() - 1 - i].delay;

    DelayTable table(reversed);
    CHECK_NEAR(table.range(), -1020 * ps, 1e-3 * ps);
    CHECK(table.reversals() == 255);
    CHECK_NEAR(table.step_max(), 4 * ps, 1e-3 * ps);
}

TEST_CASE(line_order_is_irrelevant)
{
    std::vector<DelayPoint> points = linear(64, 100 * ps, 4 * ps);
    std::reverse(points.begin(), points.end());
    DelayTable table(points);
    CHECK(table.points().front().code == 0);
    CHECK_NEAR(table.range(), 252 * ps, 1e-3 * ps);
    CHECK(table.reversals() == 0);
}

TEST_CASE(fine_ratio_smallest_last)
{
    // coarse step 60 ps rising by 2 ps a code, fine 3.4 ps: ratio 51 / (60 + 2C)
    std::vector<double> steps;
    for (int c = 0; c < 15; ++c)
        steps.push_back((60 + 2 * c) * ps);
    FineSummary fine = DelayTable(coarse_fine(steps, 3.4 * ps)).fine(4);
    CHECK_NEAR(fine.step_max, 3.4 * ps, 1e-3 * ps);
    CHECK_NEAR(fine.fullscale_ratio_max, 51.0 / 60.0, 1e-6);
    CHECK_NEAR(fine.fullscale_ratio_min, 51.0 / 88.0, 1e-6);
    CHECK(fine.coarse_steps == 15);
}

TEST_CASE(fine_ratio_smallest_first)
{
    std::vector<double> steps;
    for (int c = 0; c < 15; ++c)
        steps.push_back((88 - 2 * c) * ps);
    FineSummary fine = DelayTable(coarse_fine(steps, 3.4 * ps)).fine(4);
    CHECK_NEAR(fine.fullscale_ratio_min, 51.0 / 88.0, 1e-6);
    CHECK_NEAR(fine.fullscale_ratio_max, 51.0 / 60.0, 1e-6);
}

TEST_CASE(fine_step_planted)
{
    std::vector<DelayPoint> points = coarse_fine(std::vector<double>(15, 60 * ps), 3.4 * ps);
    for (long f = 8; f < 16; ++f)
        points[5 * 16 + f].delay += 2.6 * ps;

    DelayTable table(points);
    FineSummary fine = table.fine(4);
    CHECK_NEAR(fine.step_max, 6.0 * ps, 1e-3 * ps);
    CHECK_NEAR(fine.fullscale_ratio_max, 53.6 / 60.0, 1e-6);
    CHECK_NEAR(fine.fullscale_ratio_min, 51.0 / 60.0, 1e-6);
    CHECK(table.reversals() == 0);
}

TEST_CASE(fine_overrun_is_not_monotonic)
{
    // full scale 64 ps over a 60 ps coarse step: ratio above 1 and one reversal a boundary
    DelayTable table(coarse_fine(std::vector<double>(3, 60 * ps), 64.0 / 15 * ps));
    CHECK_NEAR(table.fine(4).fullscale_ratio_min, 64.0 / 60.0, 1e-6);
    CHECK(table.reversals() == 3);
}

TEST_CASE(fine_needs_whole_groups)
{
    std::vector<DelayPoint> points = coarse_fine(std::vector<double>(3, 60 * ps), 3.4 * ps);
    CHECK_THROWS(DelayTable(std::vector<DelayPoint>(points.begin(), points.end() - 1)).fine(4));
    CHECK_THROWS(DelayTable(std::vector<DelayPoint>(points.begin() + 1, points.end())).fine(4));
    CHECK_THROWS(DelayTable(std::vector<DelayPoint>(points.begin(), points.begin() + 16)).fine(4));

    std::vector<DelayPoint> gap = points;
    gap.erase(gap.begin() + 20);
    CHECK_THROWS(DelayTable(gap).fine(4));
    CHECK_THROWS(DelayTable(points).fine(0));
}

TEST_CASE(reads_text_table)
{
    DelayTable table = parse("# code delay\n0 1.00e-10\n\n1 1.05e-10  # mid\n2 1.12e-10\n");
    CHECK(table.points().size() == 3);
    CHECK_NEAR(table.range(), 12 * ps, 1e-6 * ps);
    CHECK_NEAR(table.step_max(), 7 * ps, 1e-6 * ps);
}

TEST_CASE(garbled_table_fails)
{
    CHECK_THROWS(parse(""));
    CHECK_THROWS(parse("# only a comment\n"));
    CHECK_THROWS(parse("0 1e-10\n"));
    CHECK_THROWS(parse("0 1e-10\n1 abc\n"));
    CHECK_THROWS(parse("0 1e-10\n1.5 2e-10\n"));
    CHECK_THROWS(parse("0 1e-10\n1 2e-10 3e-10\n"));
    CHECK_THROWS(parse("0 1e-10\n1\n"));
    CHECK_THROWS(parse("0 1e-10\n0 2e-10\n"));
    CHECK_THROWS(parse("-1 1e-10\n0 2e-10\n"));
    CHECK_THROWS(parse("0 1e-10\n1 nan\n"));
    CHECK_THROWS(DelayTable::read("no_such_delay_table.txt"));
}

namespace {

// d(C, F) = 200 ps + 60 ps C + 3.5 ps F on the rising edge, 2 ps more on the falling edge, and a duty
// error that climbs 0.05 ps a code from -5 ps at code 0
std::vector<StrobeCode> strobe_line()
{
    std::vector<StrobeCode> codes;
    for (long code = 0; code < 256; ++code) {
        double rise = (200 + 60 * static_cast<double>(code / 16) + 3.5 * static_cast<double>(code % 16)) * ps;
        codes.push_back({code, rise, rise + 2 * ps, (-5 + 0.05 * static_cast<double>(code)) * ps});
    }
    return codes;
}

std::vector<StrobeCode> read_codes(const std::string& text)
{
    std::istringstream in(text);
    return read_strobe_codes(in, "inline");
}

} // namespace

TEST_CASE(strobe_known_answer)
{
    StrobeFigures figures = strobe_figures(strobe_line(), 256, 4);
    CHECK(figures.last_code == 255);
    CHECK_NEAR(figures.first_rise, 200 * ps, 1e-6 * ps);
    CHECK_NEAR(figures.last_rise, 1152.5 * ps, 1e-6 * ps);
    CHECK_NEAR(figures.range, 952.5 * ps, 1e-6 * ps);
    CHECK_NEAR(figures.range_fall, 952.5 * ps, 1e-6 * ps);
    CHECK(figures.reversals == 0);
    CHECK_NEAR(figures.step_max, 7.5 * ps, 1e-6 * ps);
    CHECK_NEAR(figures.fine_ratio_min, 52.5 / 60, 1e-9);
    CHECK_NEAR(figures.fine_ratio_max, 52.5 / 60, 1e-9);
    CHECK_NEAR(figures.rise_fall_difference_max, 2 * ps, 1e-6 * ps);
    CHECK_NEAR(figures.duty_first, -5 * ps, 1e-6 * ps);
    CHECK_NEAR(figures.duty_last, 7.75 * ps, 1e-6 * ps);
    CHECK_NEAR(figures.duty_lowest, -5 * ps, 1e-6 * ps);
    CHECK_NEAR(figures.duty_highest, 7.75 * ps, 1e-6 * ps);
    CHECK_NEAR(figures.duty_max, 7.75 * ps, 1e-6 * ps);
}

TEST_CASE(strobe_reversal_on_either_edge)
{
    std::vector<StrobeCode> codes = strobe_line();
    codes[100].rise = codes[99].rise - 1 * ps;
    codes[200].fall = codes[199].fall;
    CHECK(strobe_figures(codes, 256, 4).reversals == 2);

    // both edges back at one code count once, and the tables may arrive in any order
    codes = strobe_line();
    codes[40].rise = codes[39].rise - 1 * ps;
    codes[40].fall = codes[39].fall - 1 * ps;
    std::reverse(codes.begin(), codes.end());
    StrobeFigures figures = strobe_figures(codes, 256, 4);
    CHECK(figures.reversals == 1);
    CHECK_NEAR(figures.range, 952.5 * ps, 1e-6 * ps);
}

TEST_CASE(strobe_worst_in_both_orders)
{
    // the largest step on the falling edge, then on the rising edge
    std::vector<StrobeCode> codes = strobe_line();
    codes[70].fall += 9 * ps;
    CHECK_NEAR(strobe_figures(codes, 256, 4).step_max, 12.5 * ps, 1e-6 * ps);
    codes = strobe_line();
    codes[250].rise += 9 * ps;
    CHECK_NEAR(strobe_figures(codes, 256, 4).step_max, 12.5 * ps, 1e-6 * ps);

    // the worst duty error negative, then positive
    codes = strobe_line();
    codes[30].duty = -9 * ps;
    StrobeFigures figures = strobe_figures(codes, 256, 4);
    CHECK_NEAR(figures.duty_max, 9 * ps, 1e-6 * ps);
    CHECK_NEAR(figures.duty_lowest, -9 * ps, 1e-6 * ps);
    CHECK_NEAR(figures.duty_highest, 7.75 * ps, 1e-6 * ps);
    codes[30].duty = 8 * ps;
    figures = strobe_figures(codes, 256, 4);
    CHECK_NEAR(figures.duty_max, 8 * ps, 1e-6 * ps);
    CHECK_NEAR(figures.duty_lowest, -5 * ps, 1e-6 * ps);

    // the rise-fall difference of either sign
    codes = strobe_line();
    codes[5].fall = codes[5].rise - 3 * ps;
    CHECK_NEAR(strobe_figures(codes, 256, 4).rise_fall_difference_max, 3 * ps, 1e-6 * ps);

    // the smallest fine ratio at the first coarse step, then at the last
    for (long from : {16L, 240L}) {
        codes = strobe_line();
        for (long code = from; code < 256; ++code)
            codes[static_cast<std::size_t>(code)].rise += 15 * ps;
        figures = strobe_figures(codes, 256, 4);
        CHECK_NEAR(figures.fine_ratio_min, 52.5 / 75, 1e-9);
        CHECK_NEAR(figures.fine_ratio_max, 52.5 / 60, 1e-9);
    }
}

TEST_CASE(strobe_needs_every_code_once)
{
    std::vector<StrobeCode> codes = strobe_line();
    CHECK_THROWS(strobe_figures(std::vector<StrobeCode>(codes.begin(), codes.end() - 16), 256, 4));
    CHECK_THROWS(strobe_figures(std::vector<StrobeCode>(codes.begin() + 1, codes.end()), 256, 4));

    std::vector<StrobeCode> gap = codes;
    gap.erase(gap.begin() + 130);
    CHECK_THROWS(strobe_figures(gap, 256, 4));

    std::vector<StrobeCode> twice = codes;
    twice.push_back(codes[77]);
    CHECK_THROWS(strobe_figures(twice, 256, 4));

    std::vector<StrobeCode> beyond = codes;
    beyond.push_back({256, 1e-9, 1e-9, 0});
    CHECK_THROWS(strobe_figures(beyond, 256, 4));

    CHECK_THROWS(strobe_figures(codes, 250, 4));
    CHECK_THROWS(strobe_figures(std::vector<StrobeCode>(codes.begin(), codes.begin() + 16), 16, 4));
    CHECK_THROWS(strobe_figures(codes, 256, 0));
}

TEST_CASE(strobe_reads_wrdata_table)
{
    std::vector<StrobeCode> codes = read_codes(
        " code              rise              fall              duty             \n"
        " 1.6000000000e+01  3.3000000000e-10  3.3100000000e-10 -2.5000000000e-12 \n"
        " 1.7000000000e+01  3.3350000000e-10  3.3450000000e-10  1.0000000000e-12 \n");
    CHECK(codes.size() == 2);
    CHECK(codes[1].code == 17);
    CHECK_NEAR(codes[1].rise, 333.5 * ps, 1e-6 * ps);
    CHECK_NEAR(codes[1].fall, 334.5 * ps, 1e-6 * ps);
    CHECK_NEAR(codes[0].duty, -2.5 * ps, 1e-6 * ps);
}

TEST_CASE(strobe_garbled_table_fails)
{
    const std::string header = "code rise fall duty\n";
    CHECK_THROWS(read_codes(""));
    CHECK_THROWS(read_codes(header));
    CHECK_THROWS(read_codes("0 1e-10 1e-10 0\n"));
    CHECK_THROWS(read_codes("code rise fall\n0 1e-10 1e-10\n"));
    CHECK_THROWS(read_codes(header + "0 1e-10 1e-10\n"));
    CHECK_THROWS(read_codes(header + "0 1e-10 1e-10 0 5\n"));
    CHECK_THROWS(read_codes(header + "0 1e-10 abc 0\n"));
    CHECK_THROWS(read_codes(header + "0.5 1e-10 1e-10 0\n"));
    CHECK_THROWS(read_codes(header + "-1 1e-10 1e-10 0\n"));
    CHECK_THROWS(read_codes(header + "0 1e-10 nan 0\n"));
    CHECK_THROWS(read_strobe_codes("no_such_strobe_table.txt"));
}

int main(int argc, char** argv) { return check::run(argc, argv); }
