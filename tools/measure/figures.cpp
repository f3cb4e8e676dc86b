#include "figures.hpp"

#include "signal.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <set>
#include <string>

std::vector<Band> collect_bands(const Table& table)
{
    const auto& code = table.column("band");
    const auto& vctrl = table.column("vctrl");
    const auto& freq = table.column("freq");
    const auto& amp = table.column("amp");
    const auto& cvctrl = table.column("cvctrl");
    const auto& tail = table.column("tail");
    const auto& dutyp = table.column("dutyp");
    const auto& dutyn = table.column("dutyn");

    std::map<int, std::vector<std::size_t>> rows;
    for (std::size_t r = 0; r < table.rows(); ++r) {
        if (code[r] != std::floor(code[r]) || code[r] < 0 || code[r] > 15)
            throw MeasureError(table.path + ": band code " + format_number(code[r]) + " is not 0 to 15");
        if (!(freq[r] > 0))
            throw MeasureError(table.path + ": band " + format_number(code[r]) + " has no frequency at VCTRL " +
                               format_number(vctrl[r]) + " V");
        rows[static_cast<int>(code[r])].push_back(r);
    }

    std::vector<Band> bands;
    for (auto& [number, members] : rows) {
        std::sort(members.begin(), members.end(),
                  [&](std::size_t a, std::size_t b) { return vctrl[a] < vctrl[b]; });
        const std::string name = table.path + ": band " + std::to_string(number);
        if (members.size() < 2)
            throw MeasureError(name + " has a single VCTRL point");

        Band band;
        band.code = number;
        for (std::size_t r : members) {
            if (!band.vctrl.empty() && vctrl[r] == band.vctrl.back())
                throw MeasureError(name + " repeats VCTRL " + format_number(vctrl[r]) + " V");
            band.vctrl.push_back(vctrl[r]);
            band.freq.push_back(freq[r]);
        }

        for (std::size_t k = 1; k < band.vctrl.size(); ++k)
            band.slopes.push_back((band.freq[k] - band.freq[k - 1]) / (band.vctrl[k] - band.vctrl[k - 1]));

        auto range = [&](const std::vector<double>& column, double& low, double& high) {
            low = high = column[members.front()];
            for (std::size_t r : members) {
                low = std::min(low, column[r]);
                high = std::max(high, column[r]);
            }
        };
        range(freq, band.fmin, band.fmax);
        range(amp, band.amp_min, band.amp_max);
        range(cvctrl, band.cvctrl_min, band.cvctrl_max);
        range(tail, band.tail_min, band.tail_max);
        double low = 0;
        double high = 0;
        range(dutyp, band.duty_min, band.duty_max);
        range(dutyn, low, high);
        band.duty_min = std::min(band.duty_min, low);
        band.duty_max = std::max(band.duty_max, high);
        if (!(band.duty_min > 0) || !(band.duty_max < 100))
            throw MeasureError(name + " has a duty cycle outside 0 to 100 %");
        if (!(band.tail_min > 0))
            throw MeasureError(name + " has no tail current");
        band.centre = 0.5 * (band.fmin + band.fmax);
        bands.push_back(band);
    }

    if (bands.size() < 2)
        throw MeasureError(table.path + ": fewer than 2 bands, no overlap to judge");
    return bands;
}

double target_margin_pct(const std::vector<Band>& bands, double target)
{
    // outside every band, minus the distance to the nearest band edge
    double inside = -std::numeric_limits<double>::infinity();
    double outside = std::numeric_limits<double>::infinity();
    for (const auto& band : bands) {
        if (band.fmin <= target && target <= band.fmax)
            inside = std::max(inside, std::min(target - band.fmin, band.fmax - target));
        else
            outside = std::min(outside, std::min(std::abs(target - band.fmin), std::abs(target - band.fmax)));
    }
    if (std::isfinite(inside))
        return inside / target * 100;
    return -outside / target * 100;
}

double overlap_min_pct(const std::vector<Band>& bands)
{
    std::vector<const Band*> order;
    for (const auto& band : bands)
        order.push_back(&band);
    std::sort(order.begin(), order.end(), [](const Band* a, const Band* b) { return a->centre < b->centre; });

    double smallest = std::numeric_limits<double>::infinity();
    for (std::size_t k = 1; k < order.size(); ++k) {
        const Band& lower = *order[k - 1];
        const Band& upper = *order[k];
        if (upper.centre == lower.centre)
            throw MeasureError("bands " + std::to_string(lower.code) + " and " + std::to_string(upper.code) +
                               " share a centre frequency");
        smallest = std::min(smallest, (lower.fmax - upper.fmin) / (upper.centre - lower.centre) * 100);
    }
    return smallest;
}

std::vector<const Band*> bands_near(const std::vector<Band>& bands, double target)
{
    // the bands holding the target, or the nearest one when none does
    std::vector<const Band*> near;
    const Band* nearest = nullptr;
    double distance = std::numeric_limits<double>::infinity();
    for (const auto& band : bands) {
        if (band.fmin <= target && target <= band.fmax)
            near.push_back(&band);
        const double gap = std::min(std::abs(target - band.fmin), std::abs(target - band.fmax));
        if (gap < distance) {
            distance = gap;
            nearest = &band;
        }
    }
    if (near.empty() && nearest)
        near.push_back(nearest);
    return near;
}

bool find_preset(const std::vector<Band>& bands, double target, double centre_vctrl, Preset& preset)
{
    // every crossing of the target on the sampled curves, the one nearest the centre wins
    bool found = false;
    double best = std::numeric_limits<double>::infinity();
    for (const auto& band : bands) {
        for (std::size_t k = 0; k < band.slopes.size(); ++k) {
            const double f0 = band.freq[k];
            const double f1 = band.freq[k + 1];
            if (target < std::min(f0, f1) || target > std::max(f0, f1) || f0 == f1)
                continue;
            const double vctrl = band.vctrl[k] + (target - f0) / band.slopes[k];
            if (std::abs(vctrl - centre_vctrl) < best) {
                best = std::abs(vctrl - centre_vctrl);
                preset.code = band.code;
                preset.vctrl = vctrl;
                preset.gain = band.slopes[k];
                found = true;
            }
        }
    }
    return found;
}

// input cycles at time t from the first input edge, interpolated between edges and carried at most one
// cycle past either end of the record; NAN further out
static double input_phase(const std::vector<double>& input_edges, double t)
{
    auto next = std::upper_bound(input_edges.begin(), input_edges.end(), t);
    if (next == input_edges.begin())
        ++next;
    else if (next == input_edges.end())
        --next;
    const auto k = static_cast<std::size_t>(next - input_edges.begin());
    const double phase = static_cast<double>(k - 1) + (t - input_edges[k - 1]) / (input_edges[k] - input_edges[k - 1]);
    const double last = static_cast<double>(input_edges.size() - 1);
    return phase < -1 || phase > last + 1 ? std::nan("") : phase;
}

std::vector<int> divider_counts(const std::vector<double>& input_edges, const std::vector<double>& div_edges,
                                int skip)
{
    // Each period counts the input edges between its two divider edges. The divider edges are first moved
    // by one common fraction of an input cycle so that they sit halfway between input edges on average:
    // taken as they are, a count flips by one where the divider's delay is a whole input period and its
    // edges fall on input edges. A divider edge over a cycle outside the input record leaves its periods 0.
    const std::size_t first = static_cast<std::size_t>(std::max(skip, 0));
    std::vector<double> phases;
    const double pi = std::acos(-1.0);
    double sine = 0, cosine = 0;
    for (std::size_t k = first; k < div_edges.size(); ++k) {
        const double phase = input_edges.size() >= 2 ? input_phase(input_edges, div_edges[k]) : std::nan("");
        phases.push_back(phase);
        if (std::isfinite(phase)) {
            sine += std::sin(2 * pi * phase);
            cosine += std::cos(2 * pi * phase);
        }
    }
    double shift = 0;
    if (sine != 0 || cosine != 0) {
        const double mean = std::atan2(sine, cosine) / (2 * pi);
        shift = mean - 0.5;
    }

    std::vector<int> counts;
    for (std::size_t k = 0; k + 1 < phases.size(); ++k) {
        const double from = phases[k] - shift, to = phases[k + 1] - shift;
        counts.push_back(std::isfinite(from) && std::isfinite(to)
                             ? static_cast<int>(std::floor(to) - std::floor(from)) : 0);
    }
    return counts;
}

std::vector<int> divider_counts_within(const std::vector<double>& input_edges, const std::vector<double>& div_edges,
                                       double from, double to)
{
    // whole periods only, so the period holding the window's start is left out
    auto first = std::upper_bound(div_edges.begin(), div_edges.end(), from);
    auto last = std::upper_bound(div_edges.begin(), div_edges.end(), to);
    return divider_counts(input_edges, std::vector<double>(first, last), 0);
}

bool divider_pass(const std::vector<int>& counts, int ratio, std::size_t minimum)
{
    return counts.size() >= minimum &&
           std::all_of(counts.begin(), counts.end(), [ratio](int count) { return count == ratio; });
}

double divider_fmax(const std::vector<DividerPoint>& points)
{
    std::set<int> ratios;
    std::map<double, std::map<int, bool>> by_fin;
    for (const auto& point : points) {
        ratios.insert(point.ratio);
        auto& results = by_fin[point.fin];
        auto found = results.find(point.ratio);
        if (found == results.end())
            results[point.ratio] = point.pass;
        else
            found->second = found->second && point.pass;
    }

    // a fin lacking one of the listed ratios counts as a failure
    double fmax = 0;
    for (const auto& [fin, results] : by_fin) {
        const bool pass = results.size() == ratios.size() &&
                          std::all_of(results.begin(), results.end(), [](const auto& each) { return each.second; });
        if (!pass)
            break;
        fmax = fin;
    }
    return fmax;
}

std::vector<ChangePeriod> judge_ratio_change(const std::vector<double>& input_edges,
                                             const std::vector<double>& div_edges, int skip, int first_ratio,
                                             const std::vector<RatioStep>& steps)
{
    if (steps.empty())
        throw MeasureError("a ratio change run without a step");
    for (std::size_t k = 1; k < steps.size(); ++k)
        if (!(steps[k].time > steps[k - 1].time))
            throw MeasureError("ratio steps out of time order");

    // a period holding a step may count the old or the new ratio; every later one counts the new
    const auto counts = divider_counts(input_edges, div_edges, skip);
    std::vector<ChangePeriod> periods;
    for (std::size_t k = 0; k < counts.size(); ++k) {
        ChangePeriod period;
        period.start = div_edges[std::max(skip, 0) + k];
        period.end = div_edges[std::max(skip, 0) + k + 1];
        period.count = counts[k];
        int ratio = first_ratio;
        for (std::size_t s = 0; s < steps.size(); ++s) {
            if (steps[s].time <= period.start) {
                ratio = steps[s].ratio;
            } else if (steps[s].time <= period.end) {
                if (period.step >= 0)
                    throw MeasureError("two ratio steps in one divider period");
                period.step = static_cast<int>(s);
            }
        }
        period.before = ratio;
        period.expected = period.step >= 0 ? steps[period.step].ratio : ratio;
        period.pass = period.count == period.expected || (period.step >= 0 && period.count == period.before);
        periods.push_back(period);
    }

    // a whole period at the first ratio, and for each step its own period and a whole one after it
    if (periods.empty() || !(periods.front().end < steps.front().time))
        throw MeasureError("no whole divider period before the first ratio step");
    for (std::size_t s = 0; s < steps.size(); ++s) {
        auto held = std::find_if(periods.begin(), periods.end(),
                                 [s](const ChangePeriod& period) { return period.step == static_cast<int>(s); });
        if (held == periods.end() || held + 1 == periods.end() || (held + 1)->step >= 0)
            throw MeasureError("the ratio step at " + std::to_string(steps[s].time * 1e9) +
                               " ns has no whole divider period after it");
    }
    return periods;
}

std::vector<LockCycle> lock_sequence(const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                                     const std::vector<double>& time, const std::vector<double>& vctrl, double fref)
{
    if (div_edges.size() < 2)
        throw MeasureError(std::to_string(div_edges.size()) + " divider edges");

    const double half_period = 0.5 / fref;
    std::vector<LockCycle> sequence;
    for (std::size_t k = 0; k < ref_edges.size(); ++k) {
        const double edge = ref_edges[k];
        if (edge + half_period > time.back())
            break;

        // nearest divider edge
        auto next = std::lower_bound(div_edges.begin(), div_edges.end(), edge);
        double nearest;
        if (next == div_edges.end())
            nearest = div_edges.back();
        else if (next == div_edges.begin())
            nearest = *next;
        else
            nearest = *next - edge < edge - *(next - 1) ? *next : *(next - 1);

        LockCycle cycle;
        cycle.cycle = static_cast<int>(k);
        cycle.time = edge;
        cycle.offset = nearest - edge;
        cycle.vctrl = sample(time, vctrl, edge + half_period);
        sequence.push_back(cycle);
    }
    return sequence;
}

LockJudgement judge_lock(const std::vector<LockCycle>& sequence, int cycles)
{
    if (cycles < 1 || sequence.size() < static_cast<std::size_t>(cycles) + 1)
        throw MeasureError(std::to_string(sequence.size()) + " reference cycles, the lock window of " +
                           std::to_string(cycles) + " needs " + std::to_string(cycles + 1));

    const auto first = sequence.end() - cycles;
    const auto last = sequence.end() - 1;
    double offset_low = first->offset;
    double offset_high = first->offset;
    LockJudgement judgement;
    judgement.vctrl_min = first->vctrl;
    judgement.vctrl_max = first->vctrl;
    for (auto cycle = first; cycle != sequence.end(); ++cycle) {
        offset_low = std::min(offset_low, cycle->offset);
        offset_high = std::max(offset_high, cycle->offset);
        judgement.vctrl_min = std::min(judgement.vctrl_min, cycle->vctrl);
        judgement.vctrl_max = std::max(judgement.vctrl_max, cycle->vctrl);
        judgement.offset_max = std::max(judgement.offset_max, std::abs(cycle->offset));
    }
    judgement.offset_span = offset_high - offset_low;
    judgement.offset_drift = last->offset - first->offset;
    judgement.vctrl_span = judgement.vctrl_max - judgement.vctrl_min;
    judgement.window_from = first->time;
    judgement.window_to = last->time;
    judgement.window_periods = last->cycle - first->cycle;
    judgement.settled = judgement.offset_span < lock_offset_span_max && judgement.offset_max <= lock_offset_max &&
                        std::abs(judgement.offset_drift) < lock_offset_drift_max &&
                        judgement.vctrl_span < lock_vctrl_span_max && judgement.vctrl_min >= lock_vctrl_low &&
                        judgement.vctrl_max <= lock_vctrl_high;
    judgement.locked = false;
    return judgement;
}

// rising edges in [from, to)
int count_edges(const std::vector<double>& edges, double from, double to)
{
    if (!(to > from))
        throw MeasureError("an empty window counts no edges");
    const auto low = std::lower_bound(edges.begin(), edges.end(), from);
    const auto high = std::lower_bound(edges.begin(), edges.end(), to);
    return static_cast<int>(high - low);
}

// The window runs from the first to the last reference edge of the lock window, a whole number of
// reference periods, so a clock at exactly M times the reference gives exactly M edges a period.
void judge_clock(LockJudgement& judgement, const std::vector<double>& clock_edges, int ratio)
{
    if (ratio < 1)
        throw MeasureError("the ratio must be positive");
    if (clock_edges.empty() || clock_edges.front() > judgement.window_from || clock_edges.back() < judgement.window_to)
        throw MeasureError("the clock does not run over the whole lock window");
    judgement.clock_edges = count_edges(clock_edges, judgement.window_from, judgement.window_to);
    judgement.clock_expected = ratio * judgement.window_periods;
    judgement.clock_ok = judgement.clock_edges == judgement.clock_expected;
    judgement.locked = judgement.settled && judgement.clock_ok;
}

LockJudgement worst_lock(const std::vector<LockJudgement>& judgements)
{
    if (judgements.empty())
        throw MeasureError("no lock results");

    LockJudgement worst = judgements.front();
    for (const auto& each : judgements) {
        worst.offset_span = std::max(worst.offset_span, each.offset_span);
        worst.offset_max = std::max(worst.offset_max, each.offset_max);
        if (std::abs(each.offset_drift) > std::abs(worst.offset_drift))
            worst.offset_drift = each.offset_drift;
        worst.vctrl_span = std::max(worst.vctrl_span, each.vctrl_span);
        worst.vctrl_min = std::min(worst.vctrl_min, each.vctrl_min);
        worst.vctrl_max = std::max(worst.vctrl_max, each.vctrl_max);
        worst.settled = worst.settled && each.settled;
        worst.clock_ok = worst.clock_ok && each.clock_ok;
        worst.locked = worst.locked && each.locked;
    }
    return worst;
}

// The tank frequency over the two reference periods before the first detector event, as the drift of
// each DIV period against the reference.
double tank_drift(const std::vector<double>& tank_edges, double to, int ratio, double fref, double data_start)
{
    if (ratio < 1 || !(fref > 0))
        throw MeasureError("the ratio and the reference frequency must be positive");
    const double from = to - 2 / fref;
    if (from < data_start)
        throw MeasureError("the tank window from " + format_number(from) + " s starts before the data");
    const auto low = std::lower_bound(tank_edges.begin(), tank_edges.end(), from);
    const auto high = std::lower_bound(tank_edges.begin(), tank_edges.end(), to);
    const auto edges = high - low;
    if (edges < correction_least_tank_edges)
        throw MeasureError(std::to_string(edges) + " tank edges in the two reference periods before " +
                           format_number(to) + " s, " + std::to_string(correction_least_tank_edges) + " needed");
    const double frequency = (edges - 1) / (*(high - 1) - *low);
    return ratio / frequency - 1 / fref;
}

std::vector<CorrectionCycle> correction_sequence(const std::vector<double>& ref_edges,
                                                 const std::vector<double>& div_edges, const std::vector<double>& time,
                                                 const std::vector<double>& vctrl, double from, int cycles,
                                                 double fref)
{
    if (cycles < correction_least_cycles)
        throw MeasureError(std::to_string(cycles) + " cycles, the correction needs " +
                           std::to_string(correction_least_cycles));
    if (div_edges.size() < 2)
        throw MeasureError(std::to_string(div_edges.size()) + " divider edges");

    const double half_period = 0.5 / fref;
    const auto first = std::lower_bound(ref_edges.begin(), ref_edges.end(), from);
    std::vector<CorrectionCycle> sequence;
    for (auto edge = first; edge != ref_edges.end() && static_cast<int>(sequence.size()) < cycles; ++edge) {
        if (*edge + half_period > time.back())
            break;

        auto next = std::lower_bound(div_edges.begin(), div_edges.end(), *edge);
        double nearest;
        if (next == div_edges.end())
            nearest = div_edges.back();
        else if (next == div_edges.begin())
            nearest = *next;
        else
            nearest = *next - *edge < *edge - *(next - 1) ? *next : *(next - 1);
        if (std::abs(nearest - *edge) >= half_period)
            throw MeasureError("no divider edge within half a period of the reference edge at " +
                               format_number(*edge) + " s");

        // a DN pulse starts at the DIV edge, so an early divider moves the window ahead of it
        const double end = std::min(*edge, nearest) - correction_vctrl_guard;
        CorrectionCycle cycle;
        cycle.cycle = static_cast<int>(sequence.size());
        cycle.time = *edge;
        cycle.offset = nearest - *edge;
        cycle.vctrl = trapezoid_mean(time, vctrl, end - correction_vctrl_window, end);
        sequence.push_back(cycle);
    }
    if (static_cast<int>(sequence.size()) < cycles)
        throw MeasureError(std::to_string(sequence.size()) + " reference edges after " + format_number(from) +
                           " s, " + std::to_string(cycles) + " needed");
    return sequence;
}

// The offset's magnitude must fall: a least-squares line through its logarithm (floored, so that a zero
// crossing reads as small rather than as minus infinity) falls, and the last third of the cycles holds less
// than the first. The oscillator's gain is negative, so VCTRL must fall while DIV is late; VCTRL's change
// from the first cycle is fitted against the offset summed up to each cycle.
Correction judge_correction(const std::vector<CorrectionCycle>& sequence)
{
    const std::size_t n = sequence.size();
    if (n < static_cast<std::size_t>(correction_least_cycles))
        throw MeasureError(std::to_string(n) + " cycles, the correction needs " +
                           std::to_string(correction_least_cycles));
    double largest = 0;
    for (const auto& cycle : sequence)
        largest = std::max(largest, std::abs(cycle.offset));
    if (largest < correction_least_offset)
        throw MeasureError("the largest offset is " + format_number(largest * 1e12) + " ps, under the " +
                           format_number(correction_least_offset * 1e12) + " ps that the correction needs");

    Correction correction;
    correction.cycles = sequence;

    double mean_k = 0, mean_y = 0;
    std::vector<double> y(n);
    for (std::size_t k = 0; k < n; ++k) {
        y[k] = std::log(std::max(std::abs(sequence[k].offset), correction_floor));
        mean_k += k;
        mean_y += y[k];
    }
    mean_k /= n;
    mean_y /= n;
    double sxy = 0, sxx = 0;
    for (std::size_t k = 0; k < n; ++k) {
        sxy += (k - mean_k) * (y[k] - mean_y);
        sxx += (k - mean_k) * (k - mean_k);
    }
    correction.decay = std::exp(sxy / sxx);

    const std::size_t third = n / 3;
    for (std::size_t k = 0; k < third; ++k) {
        correction.first_third += std::abs(sequence[k].offset) / third;
        correction.last_third += std::abs(sequence[n - third + k].offset) / third;
    }
    correction.decaying = correction.decay < 1 && correction.last_third < correction.first_third;

    double summed = 0, ss = 0, sv = 0;
    for (std::size_t k = 1; k < n; ++k) {
        summed += sequence[k - 1].offset;
        ss += summed * summed;
        sv += summed * (sequence[k].vctrl - sequence[0].vctrl);
    }
    correction.direction = sv / ss;
    correction.right_way = correction.direction < 0;
    correction.ok = correction.decaying && correction.right_way;
    return correction;
}

// the slowest decay, the least negative direction and the largest drift either way
Correction worst_correction(const std::vector<Correction>& corrections)
{
    if (corrections.empty())
        throw MeasureError("no correction results");

    Correction worst = corrections.front();
    for (const auto& each : corrections) {
        worst.decay = std::max(worst.decay, each.decay);
        worst.direction = std::max(worst.direction, each.direction);
        if (std::abs(each.drift) > std::abs(worst.drift))
            worst.drift = each.drift;
        worst.decaying = worst.decaying && each.decaying;
        worst.right_way = worst.right_way && each.right_way;
        worst.ok = worst.ok && each.ok;
    }
    return worst;
}

double median_period(const std::vector<double>& rising)
{
    if (rising.size() < 2)
        throw MeasureError(std::to_string(rising.size()) + " rising edges make no period");

    std::vector<double> periods;
    for (std::size_t k = 1; k < rising.size(); ++k)
        periods.push_back(rising[k] - rising[k - 1]);
    std::sort(periods.begin(), periods.end());
    const std::size_t middle = periods.size() / 2;
    return periods.size() % 2 ? periods[middle] : 0.5 * (periods[middle - 1] + periods[middle]);
}

namespace {

// fraction of a period since the latest clock rising edge
double clock_phase(const std::vector<double>& clock_rises, double period, double at)
{
    auto next = std::upper_bound(clock_rises.begin(), clock_rises.end(), at);
    const double reference = next == clock_rises.begin() ? clock_rises.front() : *(next - 1);
    const double fraction = (at - reference) / period;
    return fraction - std::floor(fraction);
}

}

// The output is meant to run from its first rising edge within settle clock periods of the gate opening
// to its last falling edge within settle periods of the gate closing, or before the next opening if that
// comes sooner. Inside a run, the edges of one direction keep one phase to the clock, and each must land
// exactly one clock period after the previous one; a repeated or skipped period counts once per period.
// Outside the runs the gate is meant to be closed, and every output edge there is extra.
PulseReport judge_pulses(const std::vector<double>& clock_rises, const std::vector<Transition>& output,
                         const std::vector<Span>& open, int settle)
{
    if (clock_rises.size() < 11)
        throw MeasureError(std::to_string(clock_rises.size()) + " clock rising edges, 10 periods need 11");
    if (output.empty())
        throw MeasureError("the output has no edge");
    if (output.size() < 3)
        throw MeasureError(std::to_string(output.size()) + " output edges make no whole high and low pulse");
    if (open.empty())
        throw MeasureError("the gate is never opened");

    PulseReport report;
    report.period = median_period(clock_rises);
    report.clock_periods = static_cast<int>(clock_rises.size()) - 1;
    report.output_edges = static_cast<int>(output.size());

    // whole pulses
    const double never = std::numeric_limits<double>::infinity();
    report.shortest_high.width = never;
    report.shortest_low.width = never;
    for (std::size_t k = 1; k < output.size(); ++k) {
        const Pulse pulse{output[k - 1].time, output[k].time - output[k - 1].time};
        Pulse& shortest = output[k - 1].rising ? report.shortest_high : report.shortest_low;
        if (pulse.width < shortest.width)
            shortest = pulse;
    }

    // runs
    const double allowance = settle * report.period;
    std::vector<std::pair<std::size_t, std::size_t>> bounds;
    std::vector<bool> in_run(output.size(), false);
    std::size_t next = 0;
    for (std::size_t w = 0; w < open.size(); ++w) {
        const double reopen = w + 1 < open.size() ? open[w + 1].from : never;
        const double start_limit = std::min(open[w].from + allowance, reopen);
        const double end_limit = std::min(open[w].to + allowance, reopen);

        std::size_t first = next;
        while (first < output.size() && (output[first].time < open[w].from || !output[first].rising))
            ++first;
        if (first == output.size() || output[first].time > start_limit)
            throw MeasureError("the output does not start within " + std::to_string(settle) +
                               " clock periods of the gate opening at " + format_number(open[w].from) + " s");

        std::size_t last = first;
        for (std::size_t k = first + 1; k < output.size() && output[k].time <= end_limit; ++k)
            if (!output[k].rising)
                last = k;

        OutputRun run;
        run.open = open[w];
        run.first = output[first].time;
        run.last = output[last].time;
        run.edges = static_cast<int>(last - first + 1);
        report.runs.push_back(run);
        bounds.emplace_back(first, last);
        std::fill(in_run.begin() + first, in_run.begin() + last + 1, true);
        next = last + 1;
    }

    // phase of each direction, a circular mean over the runs
    const double turn = 2 * 3.14159265358979323846;
    double phase[2] = {0, 0};
    for (int direction = 0; direction < 2; ++direction) {
        double x = 0;
        double y = 0;
        for (std::size_t k = 0; k < output.size(); ++k)
            if (in_run[k] && output[k].rising == (direction == 1)) {
                const double angle = turn * clock_phase(clock_rises, report.period, output[k].time);
                x += std::cos(angle);
                y += std::sin(angle);
            }
        const double mean = std::atan2(y, x) / turn;
        phase[direction] = mean - std::floor(mean);
    }

    // clock period of an edge, counted so that its direction's phase falls mid-period
    auto period_index = [&](const Transition& edge) {
        const double shifted = edge.time - (phase[edge.rising ? 1 : 0] - 0.5) * report.period;
        return static_cast<long>(std::upper_bound(clock_rises.begin(), clock_rises.end(), shifted) -
                                 clock_rises.begin()) - 1;
    };
    for (std::size_t r = 0; r < bounds.size(); ++r) {
        long previous[2] = {0, 0};
        bool seen[2] = {false, false};
        for (std::size_t k = bounds[r].first; k <= bounds[r].second; ++k) {
            const int direction = output[k].rising ? 1 : 0;
            const long index = period_index(output[k]);
            if (seen[direction])
                report.runs[r].unmatched += static_cast<int>(std::labs(index - previous[direction] - 1));
            previous[direction] = index;
            seen[direction] = true;
        }
        report.unmatched += report.runs[r].unmatched;
    }
    report.closed_edges = static_cast<int>(std::count(in_run.begin(), in_run.end(), false));
    return report;
}

DutyRange clock_duty(const std::vector<double>& rises, const std::vector<double>& falls, double from, double to)
{
    DutyRange range;
    range.low = std::numeric_limits<double>::infinity();
    range.high = -range.low;
    for (std::size_t k = 0; k + 1 < rises.size(); ++k) {
        if (rises[k] < from || rises[k + 1] > to)
            continue;
        const auto fall = std::upper_bound(falls.begin(), falls.end(), rises[k]);
        if (fall == falls.end() || *fall >= rises[k + 1])
            throw MeasureError("the clock period from " + format_number(rises[k]) + " s has no falling edge");
        const double duty = (*fall - rises[k]) / (rises[k + 1] - rises[k]);
        range.low = std::min(range.low, duty);
        range.high = std::max(range.high, duty);
        ++range.periods;
    }
    if (range.periods == 0)
        throw MeasureError("no whole clock period between " + format_number(from) + " and " + format_number(to) + " s");
    return range;
}

double phase_gap(const std::vector<double>& clock_rises, double period, const std::vector<double>& edges)
{
    std::vector<double> phases;
    for (double edge : edges)
        if (edge >= clock_rises.front() && edge <= clock_rises.back())
            phases.push_back(clock_phase(clock_rises, period, edge));
    if (phases.empty())
        throw MeasureError("no enable edge while the clock runs");
    std::sort(phases.begin(), phases.end());
    double gap = phases.front() + 1 - phases.back();
    for (std::size_t k = 1; k < phases.size(); ++k)
        gap = std::max(gap, phases[k] - phases[k - 1]);
    return gap;
}
