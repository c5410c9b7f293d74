// Delay against code for the strobe and deskew delay lines
#pragma once

#include <cstddef>
#include <istream>
#include <string>
#include <vector>

namespace lichen {

struct DelayPoint {
    long code;
    double delay;
};

struct FineSummary {
    double step_max;            // largest |fine step| inside any coarse code
    double fullscale_ratio_min; // (d(C, Fmax) - d(C, 0)) / (d(C + 1, 0) - d(C, 0))
    double fullscale_ratio_max;
    std::size_t coarse_steps;
};

class DelayTable {
public:
    // Points are kept in code order whatever order they come in. A delay that falls as the code
    // rises stays a reversal and a negative range, never a magnitude.
    explicit DelayTable(std::vector<DelayPoint> points);

    // Lines of "code delay_seconds", with # comments.
    static DelayTable read(const std::string& path);
    static DelayTable parse(std::istream& in, const std::string& source);

    const std::vector<DelayPoint>& points() const { return points_; }

    double range() const;            // d(last code) - d(first code)
    std::size_t reversals() const;   // codes whose delay is not above the previous code's
    double step_max() const;         // largest |step| between neighbouring codes

    // Code = C * 2^fine_bits + F. Needs whole, contiguous coarse groups and at least two of them.
    FineSummary fine(int fine_bits) const;

private:
    std::vector<DelayPoint> points_;
};

// One code of the whole strobe path: st_delay's rising and falling delays, and CK1 rising minus
// CK0 rising minus one UI, all in seconds
struct StrobeCode {
    long code;
    double rise;
    double fall;
    double duty;
};

struct StrobeFigures {
    long last_code;
    double first_rise;
    double last_rise;
    double range;               // rising delay, last code less the first
    double range_fall;
    std::size_t reversals;      // codes where either delay is not above the previous code's
    double step_max;            // largest step between neighbouring codes on either edge, signed
    double fine_ratio_min;      // (d(C, Fmax) - d(C, 0)) / (d(C + 1, 0) - d(C, 0)), rising edge
    double fine_ratio_max;
    double rise_fall_difference_max;
    double duty_max;            // largest |duty|
    double duty_highest;
    double duty_lowest;
    double duty_first;
    double duty_last;
};

// Rows of "code rise fall duty" under that header line, as ngspice's wrdata writes them
std::vector<StrobeCode> read_strobe_codes(std::istream& in, const std::string& source);
std::vector<StrobeCode> read_strobe_codes(const std::string& path);

// The codes may come from several tables in any order, but together they must hold every code from
// 0 to count - 1 once, in whole coarse groups of 2^fine_bits and at least two of them.
StrobeFigures strobe_figures(std::vector<StrobeCode> codes, long count, int fine_bits);

} // namespace lichen
