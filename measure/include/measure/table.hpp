#pragma once

#include <cstddef>
#include <istream>
#include <string>
#include <vector>

namespace measure {

// ngspice wrdata output written with wr_singlescale and wr_vecnames
struct Table {
    std::string source;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    std::size_t find(const std::string& name) const;
    const std::vector<double>& column(const std::string& name) const;
    const std::vector<double>& time() const { return columns.front(); }
    std::size_t rows() const { return columns.front().size(); }
};

Table parse_table(std::istream& in, const std::string& source);
Table read_table(const std::string& path);

double interpolate(const std::vector<double>& time, const std::vector<double>& value, double at);

enum class Edge { rising, falling };

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge);

struct Pulse {
    double start;
    double end;
    double middle() const { return 0.5 * (start + end); }
};

// complete high pulses only; a pulse cut by either end of the table is dropped
std::vector<Pulse> high_pulses(const std::vector<double>& time, const std::vector<double>& value,
                               double level);

}  // namespace measure
