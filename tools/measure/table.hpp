#pragma once

#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Table {
    std::string path;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    std::size_t rows() const;
    const std::vector<double>& column(const std::string& name) const;
    const std::vector<double>& time() const;
};

std::string format_number(double value);
double parse_number(const std::string& text, const std::string& where);
Table parse_table(std::istream& in, const std::string& path);
Table read_table(const std::string& path);
