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

int main(int argc, char** argv) { return check::run(argc, argv); }
