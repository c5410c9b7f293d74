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

} // namespace lichen
