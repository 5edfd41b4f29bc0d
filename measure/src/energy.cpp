#include "measure/energy.hpp"

#include <algorithm>

#include "measure/common.hpp"

namespace measure {

namespace {

struct Window {
    std::vector<double> time;
    std::vector<double> value;
};

// the table's own points inside the window, with both ends interpolated
Window cut(const std::vector<double>& time, const std::vector<double>& value, double from, double to)
{
    if (!(from < to))
        throw Error("empty window: --from must be earlier than --to");
    if (from < time.front() || to > time.back())
        throw Error("window reaches outside the table");
    Window window;
    window.time.push_back(from);
    window.value.push_back(interpolate(time, value, from));
    for (std::size_t i = 0; i < time.size(); ++i)
        if (time[i] > from && time[i] < to) {
            window.time.push_back(time[i]);
            window.value.push_back(value[i]);
        }
    window.time.push_back(to);
    window.value.push_back(interpolate(time, value, to));
    return window;
}

}  // namespace

double window_integral(const std::vector<double>& time, const std::vector<double>& value, double from,
                       double to)
{
    const auto window = cut(time, value, from, to);
    double sum = 0.0;
    for (std::size_t i = 1; i < window.time.size(); ++i)
        sum += 0.5 * (window.value[i] + window.value[i - 1]) * (window.time[i] - window.time[i - 1]);
    return sum;
}

double peak_to_peak(const std::vector<double>& time, const std::vector<double>& value, double from,
                    double to)
{
    const auto window = cut(time, value, from, to);
    const auto range = std::minmax_element(window.value.begin(), window.value.end());
    return *range.second - *range.first;
}

EnergyResult measure_energy(const Table& table, const std::vector<Supply>& supplies,
                            const std::vector<std::string>& ripple_columns, double from, double to,
                            double bit_rate)
{
    if (supplies.empty())
        throw Error("no supply given");
    if (ripple_columns.empty())
        throw Error("no ripple column given");
    if (!(bit_rate > 0.0))
        throw Error("bit rate must be positive");

    EnergyResult result;
    double energy = 0.0;
    for (const auto& supply : supplies) {
        const auto& current = table.column(supply.current);
        const auto& voltage = table.column(supply.voltage);
        std::vector<double> power(table.rows());
        for (std::size_t i = 0; i < power.size(); ++i)
            power[i] = -voltage[i] * current[i];
        const double supply_energy = window_integral(table.time(), power, from, to);
        energy += supply_energy;
        result.supply_power.push_back(supply_energy / (to - from));
    }
    result.power = energy / (to - from);
    result.energy_per_bit = energy / (bit_rate * (to - from));

    for (const auto& name : ripple_columns) {
        result.column_ripple.push_back(peak_to_peak(table.time(), table.column(name), from, to));
        result.ripple = std::max(result.ripple, result.column_ripple.back());
    }
    return result;
}

}  // namespace measure
