#pragma once

#include <string>
#include <utility>
#include <vector>

#include "measure/table.hpp"

namespace measure {

double window_integral(const std::vector<double>& time, const std::vector<double>& value, double from,
                       double to);
double peak_to_peak(const std::vector<double>& time, const std::vector<double>& value, double from,
                    double to);

struct Supply {
    std::string current;
    std::string voltage;
};

struct EnergyResult {
    double energy_per_bit = 0.0;
    double power = 0.0;
    double ripple = 0.0;
    std::vector<double> supply_power;
    std::vector<double> column_ripple;
};

// ngspice gives a source's current flowing into its + terminal, so a source delivers -v*i
EnergyResult measure_energy(const Table& table, const std::vector<Supply>& supplies,
                            const std::vector<std::string>& ripple_columns, double from, double to,
                            double bit_rate);

}  // namespace measure
