#include "table.hpp"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace {

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

}

std::size_t Table::rows() const
{
    return columns.empty() ? 0 : columns.front().size();
}

const std::vector<double>& Table::column(const std::string& name) const
{
    // ngspice writes vector names in lower case
    for (std::size_t k = 0; k < names.size(); ++k)
        if (lower(names[k]) == lower(name))
            return columns[k];

    std::string known;
    for (const auto& each : names)
        known += " " + each;
    throw MeasureError(path + ": no column '" + name + "' (columns:" + known + ")");
}

const std::vector<double>& Table::time() const
{
    const auto& time = column("time");
    if (time.size() < 2)
        throw MeasureError(path + ": fewer than 2 time points");
    for (std::size_t k = 1; k < time.size(); ++k)
        if (time[k] < time[k - 1])
            throw MeasureError(path + ": time goes backwards at data row " + std::to_string(k + 1));
    return time;
}

std::string format_number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

double parse_number(const std::string& text, const std::string& where)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || !std::isfinite(value))
        throw MeasureError(where + ": cannot read '" + text + "' as a number");
    return value;
}

Table parse_table(std::istream& in, const std::string& path)
{
    Table table;
    table.path = path;

    std::string line;
    std::size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        const auto fields = split(line);
        if (fields.empty())
            continue;

        // header
        if (table.names.empty()) {
            for (std::size_t k = 0; k < fields.size(); ++k)
                for (std::size_t j = 0; j < k; ++j)
                    if (lower(fields[j]) == lower(fields[k]))
                        throw MeasureError(path + ": column '" + fields[k] +
                                           "' appears twice (write the table with wr_singlescale)");
            table.names = fields;
            table.columns.assign(fields.size(), {});
            continue;
        }

        const std::string where = path + " line " + std::to_string(number);
        if (fields.size() != table.names.size())
            throw MeasureError(where + ": " + std::to_string(fields.size()) + " fields where the header has " +
                               std::to_string(table.names.size()));
        for (std::size_t k = 0; k < fields.size(); ++k)
            table.columns[k].push_back(parse_number(fields[k], where));
    }

    if (table.names.empty())
        throw MeasureError(path + ": empty file");
    if (table.rows() == 0)
        throw MeasureError(path + ": no data rows");
    return table;
}

Table read_table(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw MeasureError(path + ": cannot open");
    return parse_table(in, path);
}
