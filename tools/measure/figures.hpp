#pragma once

#include "signal.hpp"
#include "table.hpp"

#include <vector>

struct Band {
    int code = 0;
    std::vector<double> vctrl;
    std::vector<double> freq;
    std::vector<double> slopes;
    double fmin = 0;
    double fmax = 0;
    double centre = 0;
    double amp_min = 0;
    double amp_max = 0;
    double cvctrl_min = 0;
    double cvctrl_max = 0;
    double tail_min = 0;
    double tail_max = 0;
    double duty_min = 0;
    double duty_max = 0;

    double tuning_pct() const { return (fmax - fmin) / centre * 100; }
};

// the band and VCTRL at which the loop locks to a target, and the gain there
struct Preset {
    int code = 0;
    double vctrl = 0;
    double gain = 0;
};

std::vector<Band> collect_bands(const Table& table);
double target_margin_pct(const std::vector<Band>& bands, double target);
double overlap_min_pct(const std::vector<Band>& bands);
std::vector<const Band*> bands_near(const std::vector<Band>& bands, double target);
bool find_preset(const std::vector<Band>& bands, double target, double centre_vctrl, Preset& preset);

std::vector<int> divider_counts(const std::vector<double>& input_edges, const std::vector<double>& div_edges,
                                int skip);
std::vector<int> divider_counts_within(const std::vector<double>& input_edges, const std::vector<double>& div_edges,
                                       double from, double to);
bool divider_pass(const std::vector<int>& counts, int ratio, std::size_t minimum = 3);

struct DividerPoint {
    double fin = 0;
    int ratio = 0;
    bool pass = false;
};

double divider_fmax(const std::vector<DividerPoint>& points);

struct RatioStep {
    double time = 0;
    int ratio = 0;
};

struct ChangePeriod {
    double start = 0;
    double end = 0;
    int count = 0;
    int step = -1;    // the step inside this period, which may count either ratio
    int expected = 0;
    int before = 0;
    bool pass = false;
};

std::vector<ChangePeriod> judge_ratio_change(const std::vector<double>& input_edges,
                                             const std::vector<double>& div_edges, int skip, int first_ratio,
                                             const std::vector<RatioStep>& steps);

struct LockCycle {
    int cycle = 0;
    double time = 0;
    double offset = 0;
    double vctrl = 0;
};

struct LockJudgement {
    double offset_span = 0;
    double offset_max = 0;
    double offset_drift = 0;
    double vctrl_span = 0;
    double vctrl_min = 0;
    double vctrl_max = 0;
    double window_from = 0;
    double window_to = 0;
    int window_periods = 0;
    int clock_edges = -1;
    int clock_expected = 0;
    bool settled = false;
    bool clock_ok = false;
    bool locked = false;
};

// the lock rule
const double lock_offset_span_max = 20e-12;
const double lock_offset_max = 100e-12;
const double lock_offset_drift_max = 5e-12;
const double lock_vctrl_span_max = 2e-3;
const double lock_vctrl_low = 0.45;
const double lock_vctrl_high = 1.25;

std::vector<LockCycle> lock_sequence(const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                                     const std::vector<double>& time, const std::vector<double>& vctrl, double fref);
LockJudgement judge_lock(const std::vector<LockCycle>& sequence, int cycles);
int count_edges(const std::vector<double>& edges, double from, double to);
void judge_clock(LockJudgement& judgement, const std::vector<double>& clock_edges, int ratio);
LockJudgement worst_lock(const std::vector<LockJudgement>& judgements);

// The pump's correction of a deliberate start offset, one entry per reference edge from the pump's release.
// VCTRL is the mean over a window that ends just before the cycle's first detector edge.
struct CorrectionCycle {
    int cycle = 0;
    double time = 0;
    double offset = 0;
    double vctrl = 0;
};

struct Correction {
    std::vector<CorrectionCycle> cycles;
    double drift = 0;        // DIV period less the reference period, from the tank before the release
    double decay = 0;        // fitted ratio of successive offset magnitudes
    double first_third = 0;  // mean offset magnitude over the first and last thirds of the cycles
    double last_third = 0;
    double direction = 0;    // VCTRL change over the summed offset, negative for a negative oscillator gain
    bool decaying = false;
    bool right_way = false;
    bool ok = false;
};

const double correction_floor = 5e-12;
const double correction_least_offset = 50e-12;
const double correction_vctrl_window = 1e-9;
const double correction_vctrl_guard = 0.1e-9;
const int correction_least_cycles = 6;
const int correction_least_tank_edges = 20;

double tank_drift(const std::vector<double>& tank_edges, double to, int ratio, double fref, double data_start);
std::vector<CorrectionCycle> correction_sequence(const std::vector<double>& ref_edges,
                                                 const std::vector<double>& div_edges, const std::vector<double>& time,
                                                 const std::vector<double>& vctrl, double from, int cycles,
                                                 double fref);
Correction judge_correction(const std::vector<CorrectionCycle>& sequence);
Correction worst_correction(const std::vector<Correction>& corrections);

struct OutputRun {
    Span open;
    double first = 0;
    double last = 0;
    int edges = 0;
    int unmatched = 0;
};

struct Pulse {
    double start = 0;
    double width = 0;
};

struct PulseReport {
    double period = 0;
    int clock_periods = 0;
    int output_edges = 0;
    Pulse shortest_high;
    Pulse shortest_low;
    std::vector<OutputRun> runs;
    int closed_edges = 0;
    int unmatched = 0;

    int extra_edges() const { return closed_edges + unmatched; }
};

double median_period(const std::vector<double>& rising);
PulseReport judge_pulses(const std::vector<double>& clock_rises, const std::vector<Transition>& output,
                         const std::vector<Span>& open, int settle);

struct DutyRange {
    double low = 0;
    double high = 0;
    int periods = 0;
};

// high time over period of every whole clock period that starts inside [from, to]
DutyRange clock_duty(const std::vector<double>& rises, const std::vector<double>& falls, double from, double to);

// largest gap between the clock phases of a set of edges, as a fraction of a period
double phase_gap(const std::vector<double>& clock_rises, double period, const std::vector<double>& edges);
