#include "signal.hpp"

#include "table.hpp"

#include <algorithm>
#include <cmath>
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

Tone tone(const std::vector<double>& time, const std::vector<double>& value, double frequency, double from, double to)
{
    if (!(to > from) || !(frequency > 0))
        throw MeasureError("empty window or no frequency");
    if (time.empty() || from < time.front() || to > time.back())
        throw MeasureError("window " + format_number(from) + " to " + format_number(to) + " s lies outside the data");

    // the window's points, its ends interpolated
    std::vector<double> t{from};
    std::vector<double> v{sample(time, value, from)};
    for (std::size_t k = 0; k < time.size(); ++k)
        if (time[k] > from && time[k] < to) {
            t.push_back(time[k]);
            v.push_back(value[k]);
        }
    t.push_back(to);
    v.push_back(sample(time, value, to));

    // A step longer than a sixteenth of the period would bias the trapezoid sums.
    const double period = 1 / frequency;
    for (std::size_t k = 1; k < t.size(); ++k)
        if (t[k] - t[k - 1] > period / 16)
            throw MeasureError("a time step of " + format_number(t[k] - t[k - 1]) + " s at " + format_number(t[k]) +
                               " s is too coarse for a tone at " + format_number(frequency) + " Hz");

    // in-phase and quadrature sums with trapezoid weights
    const double omega = 2 * 3.14159265358979323846 * frequency;
    double in_phase = 0;
    double quadrature = 0;
    for (std::size_t k = 1; k < t.size(); ++k) {
        const double step = t[k] - t[k - 1];
        const double a0 = omega * (t[k - 1] - from);
        const double a1 = omega * (t[k] - from);
        in_phase += 0.5 * step * (v[k - 1] * std::cos(a0) + v[k] * std::cos(a1));
        quadrature += 0.5 * step * (v[k - 1] * std::sin(a0) + v[k] * std::sin(a1));
    }

    Tone result;
    result.amplitude = 2 / (to - from) * std::hypot(in_phase, quadrature);
    result.low = *std::min_element(v.begin(), v.end());
    result.high = *std::max_element(v.begin(), v.end());
    return result;
}

// A sample at or above the threshold is high. Unlike crossings(), a trace that touches the threshold
// exactly still gives alternating rising and falling transitions.
std::vector<Transition> transitions(const std::vector<double>& time, const std::vector<double>& value,
                                    double threshold)
{
    std::vector<Transition> found;
    for (std::size_t k = 1; k < time.size(); ++k) {
        const bool before = value[k - 1] >= threshold;
        const bool after = value[k] >= threshold;
        if (before == after)
            continue;

        const double fraction = (threshold - value[k - 1]) / (value[k] - value[k - 1]);
        found.push_back({time[k - 1] + fraction * (time[k] - time[k - 1]), after});
    }
    return found;
}

std::vector<Span> high_spans(const std::vector<double>& time, const std::vector<double>& value, double threshold)
{
    std::vector<Span> spans;
    if (time.empty())
        return spans;

    bool high = value.front() >= threshold;
    double from = time.front();
    for (const auto& change : transitions(time, value, threshold)) {
        if (change.rising)
            from = change.time;
        else
            spans.push_back({from, change.time});
        high = change.rising;
    }
    if (high)
        spans.push_back({from, time.back()});
    return spans;
}

std::vector<Span> subtract_spans(const std::vector<Span>& spans, const std::vector<Span>& removed)
{
    std::vector<Span> left;
    for (const auto& span : spans) {
        std::vector<Span> pieces{span};
        for (const auto& cut : removed) {
            std::vector<Span> kept;
            for (const auto& piece : pieces) {
                if (cut.to <= piece.from || cut.from >= piece.to) {
                    kept.push_back(piece);
                    continue;
                }
                if (cut.from > piece.from)
                    kept.push_back({piece.from, cut.from});
                if (cut.to < piece.to)
                    kept.push_back({cut.to, piece.to});
            }
            pieces = kept;
        }
        left.insert(left.end(), pieces.begin(), pieces.end());
    }
    return left;
}
