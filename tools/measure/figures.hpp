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

    double tuning_pct() const { return (fmax - fmin) / centre * 100; }
};

std::vector<Band> collect_bands(const Table& table);
double target_margin_pct(const std::vector<Band>& bands, double target);
double overlap_min_pct(const std::vector<Band>& bands);

std::vector<int> divider_counts(const std::vector<double>& input_edges, const std::vector<double>& div_edges,
                                int skip);
bool divider_pass(const std::vector<int>& counts, int ratio);

struct DividerPoint {
    double fin = 0;
    int ratio = 0;
    bool pass = false;
};

double divider_fmax(const std::vector<DividerPoint>& points);

struct LockCycle {
    int cycle = 0;
    double time = 0;
    double offset = 0;
    double vctrl = 0;
};

struct LockJudgement {
    double offset_span = 0;
    double offset_max = 0;
    double vctrl_span = 0;
    bool locked = false;
};

std::vector<LockCycle> lock_sequence(const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                                     const std::vector<double>& time, const std::vector<double>& vctrl, double fref);
LockJudgement judge_lock(const std::vector<LockCycle>& sequence, int cycles);
LockJudgement worst_lock(const std::vector<LockJudgement>& judgements);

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
