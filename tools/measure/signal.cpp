#include "signal.hpp"

#include "table.hpp"

#include <algorithm>
#include <string>

namespace {

double between(double t0, double v0, double t1, double v1, double at)
{
    if (t1 == t0)
        return v1;
    return v0 + (v1 - v0) * (at - t0) / (t1 - t0);
}

}

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value, double threshold,
                              Edge edge)
{
    std::vector<double> times;
    for (std::size_t k = 1; k < time.size(); ++k) {
        const double before = value[k - 1];
        const double after = value[k];
        const bool crossed = edge == Edge::rising ? before < threshold && after >= threshold
                                                  : before > threshold && after <= threshold;
        if (!crossed)
            continue;

        const double fraction = (threshold - before) / (after - before);
        times.push_back(time[k - 1] + fraction * (time[k] - time[k - 1]));
    }
    return times;
}

double sample(const std::vector<double>& time, const std::vector<double>& value, double at)
{
    if (time.size() < 2 || at < time.front() || at > time.back())
        throw MeasureError("sample time " + format_number(at) + " s lies outside the data");

    std::size_t k = std::upper_bound(time.begin(), time.end(), at) - time.begin();
    if (k == time.size())
        k = time.size() - 1;
    return between(time[k - 1], value[k - 1], time[k], value[k], at);
}

double mean_period(const std::vector<double>& edges, int cycles)
{
    if (cycles < 1 || edges.size() < static_cast<std::size_t>(cycles) + 1)
        throw MeasureError(std::to_string(edges.size()) + " crossings, " + std::to_string(cycles) +
                           " full periods need " + std::to_string(cycles + 1));
    return (edges.back() - edges[edges.size() - 1 - cycles]) / cycles;
}

double trapezoid_mean(const std::vector<double>& time, const std::vector<double>& value, double from, double to)
{
    if (!(to > from))
        throw MeasureError("empty window");
    if (time.empty() || from < time.front() || to > time.back())
        throw MeasureError("window " + format_number(from) + " to " + format_number(to) + " s lies outside the data");

    // the trapezoid of each step, clipped to the window
    double area = 0;
    for (std::size_t k = 1; k < time.size(); ++k) {
        const double left = std::max(time[k - 1], from);
        const double right = std::min(time[k], to);
        if (right <= left)
            continue;
        const double v_left = between(time[k - 1], value[k - 1], time[k], value[k], left);
        const double v_right = between(time[k - 1], value[k - 1], time[k], value[k], right);
        area += 0.5 * (right - left) * (v_left + v_right);
    }
    return area / (to - from);
}
