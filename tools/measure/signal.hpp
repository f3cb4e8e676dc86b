#pragma once

#include <vector>

enum class Edge { rising, falling };

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value, double threshold,
                              Edge edge);
double sample(const std::vector<double>& time, const std::vector<double>& value, double at);
double mean_period(const std::vector<double>& edges, int cycles);
double trapezoid_mean(const std::vector<double>& time, const std::vector<double>& value, double from, double to);

struct Tone {
    double amplitude = 0;
    double low = 0;
    double high = 0;
};

Tone tone(const std::vector<double>& time, const std::vector<double>& value, double frequency, double from, double to);

struct Transition {
    double time = 0;
    bool rising = false;
};

struct Span {
    double from = 0;
    double to = 0;
};

std::vector<Transition> transitions(const std::vector<double>& time, const std::vector<double>& value,
                                    double threshold);
std::vector<Span> high_spans(const std::vector<double>& time, const std::vector<double>& value, double threshold);
std::vector<Span> subtract_spans(const std::vector<Span>& spans, const std::vector<Span>& removed);
