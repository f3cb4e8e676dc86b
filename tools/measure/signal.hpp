#pragma once

#include <vector>

enum class Edge { rising, falling };

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value, double threshold,
                              Edge edge);
double sample(const std::vector<double>& time, const std::vector<double>& value, double at);
double mean_period(const std::vector<double>& edges, int cycles);
double trapezoid_mean(const std::vector<double>& time, const std::vector<double>& value, double from, double to);
