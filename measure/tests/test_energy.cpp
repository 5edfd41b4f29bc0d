#include "check.hpp"
#include "measure/common.hpp"
#include "measure/energy.hpp"

using namespace measure;

namespace {

Table make(const std::vector<std::string>& names, const std::vector<std::vector<double>>& columns)
{
    Table table;
    table.source = "built";
    table.names = names;
    table.columns = columns;
    return table;
}

// two supplies and two rails; supply a draws 10 mA at 0.7 V, supply b 4 mA at 0.75 V
Table two_supplies(double ripple_a, double ripple_b)
{
    const std::vector<double> time = {0, 0.2e-9, 0.5e-9, 0.7e-9, 1.0e-9, 1.1e-9, 1.2e-9};
    const std::vector<double> spike = {0, 0, 1, -1, 0, 0, 0};
    std::vector<double> rail_a, rail_b;
    for (double s : spike) {
        rail_a.push_back(0.68 + 0.5 * ripple_a * s);
        rail_b.push_back(0.73 + 0.5 * ripple_b * s);
    }
    // a large step after the window must not count
    rail_a.back() = 0.2;
    rail_b.back() = 0.2;
    return make({"time", "i(vsupa)", "v(vdda_src)", "i(vsupb)", "v(vddb_src)", "v(vdda)", "v(vddb)"},
                {time, std::vector<double>(7, -10e-3), std::vector<double>(7, 0.7),
                 std::vector<double>(7, -4e-3), std::vector<double>(7, 0.75), rail_a, rail_b});
}

const std::vector<Supply> both = {{"i(vsupa)", "v(vdda_src)"}, {"i(vsupb)", "v(vddb_src)"}};
const std::vector<std::string> rails = {"v(vdda)", "v(vddb)"};

}  // namespace

TEST_CASE(constant_power)
{
    // 7 mW for 1 ns at 50 Gb/s is 7 pJ over 50 bits
    const auto table = make({"time", "i(vsup)", "v(vdd_src)"},
                            {{0, 0.3e-9, 1e-9}, {-10e-3, -10e-3, -10e-3}, {0.7, 0.7, 0.7}});
    const auto result = measure_energy(table, {{"i(vsup)", "v(vdd_src)"}}, {"v(vdd_src)"}, 0, 1e-9, 50e9);
    CHECK_NEAR(result.energy_per_bit, 0.14e-12, 1e-20);
    CHECK_NEAR(result.power, 7e-3, 1e-12);
    CHECK_NEAR(result.ripple, 0.0, 0.0);
}

TEST_CASE(absorbing_source_is_negative)
{
    const auto table = make({"time", "i(vsup)", "v(vdd_src)"},
                            {{0, 1e-9}, {10e-3, 10e-3}, {0.7, 0.7}});
    const auto result = measure_energy(table, {{"i(vsup)", "v(vdd_src)"}}, {"v(vdd_src)"}, 0, 1e-9, 50e9);
    CHECK_NEAR(result.power, -7e-3, 1e-12);
}

TEST_CASE(ramp_on_uneven_points)
{
    // current ramps from 2 mA to 10 mA over 1 ns; 0.2..0.8 ns averages 6 mA, so 2.52 pJ over 30 bits
    const std::vector<double> time = {0, 0.1e-9, 0.35e-9, 0.4e-9, 0.9e-9, 1.0e-9};
    std::vector<double> current;
    for (double t : time)
        current.push_back(-(2e-3 + 8e-3 * t / 1e-9));
    const auto table = make({"time", "i(vsup)", "v(vdd_src)"}, {time, current, std::vector<double>(6, 0.7)});
    const auto result =
        measure_energy(table, {{"i(vsup)", "v(vdd_src)"}}, {"v(vdd_src)"}, 0.2e-9, 0.8e-9, 50e9);
    CHECK_NEAR(result.power, 4.2e-3, 1e-12);
    CHECK_NEAR(result.energy_per_bit, 0.084e-12, 1e-20);
}

TEST_CASE(supplies_add)
{
    const auto result = measure_energy(two_supplies(0.02, 0.005), both, rails, 0.1e-9, 1.1e-9, 50e9);
    CHECK_NEAR(result.supply_power[0], 7e-3, 1e-12);
    CHECK_NEAR(result.supply_power[1], 3e-3, 1e-12);
    CHECK_NEAR(result.power, 10e-3, 1e-12);
    CHECK_NEAR(result.energy_per_bit, 0.2e-12, 1e-20);
}

TEST_CASE(ripple_worst_first)
{
    const auto result = measure_energy(two_supplies(0.02, 0.005), both, rails, 0.1e-9, 1.1e-9, 50e9);
    CHECK_NEAR(result.ripple, 0.02, 1e-12);
    CHECK_NEAR(result.column_ripple[0], 0.02, 1e-12);
    CHECK_NEAR(result.column_ripple[1], 0.005, 1e-12);
}

TEST_CASE(ripple_worst_second)
{
    const auto result = measure_energy(two_supplies(0.006, 0.03), both, rails, 0.1e-9, 1.1e-9, 50e9);
    CHECK_NEAR(result.ripple, 0.03, 1e-12);
    CHECK_NEAR(result.column_ripple[0], 0.006, 1e-12);
}

TEST_CASE(ripple_window_ends_interpolated)
{
    // the rail rises 10 mV from 0.2 to 0.5 ns and a window ending at 0.35 ns sees half of that rise
    const auto result = measure_energy(two_supplies(0.02, 0.0), both, rails, 0.1e-9, 0.35e-9, 50e9);
    CHECK_NEAR(result.ripple, 0.005, 1e-12);
}

TEST_CASE(empty_window)
{
    CHECK_THROWS(measure_energy(two_supplies(0.02, 0.005), both, rails, 0.5e-9, 0.5e-9, 50e9));
    CHECK_THROWS(measure_energy(two_supplies(0.02, 0.005), both, rails, 0.6e-9, 0.5e-9, 50e9));
}

TEST_CASE(window_outside_table)
{
    CHECK_THROWS(measure_energy(two_supplies(0.02, 0.005), both, rails, 0.1e-9, 1.3e-9, 50e9));
    CHECK_THROWS(measure_energy(two_supplies(0.02, 0.005), both, rails, -0.1e-9, 1.0e-9, 50e9));
}

TEST_CASE(missing_columns)
{
    const auto table = two_supplies(0.02, 0.005);
    CHECK_THROWS(measure_energy(table, {{"i(vsupc)", "v(vdda_src)"}}, rails, 0.1e-9, 1.1e-9, 50e9));
    CHECK_THROWS(measure_energy(table, both, {"v(vddc)"}, 0.1e-9, 1.1e-9, 50e9));
    CHECK_THROWS(measure_energy(table, {}, rails, 0.1e-9, 1.1e-9, 50e9));
    CHECK_THROWS(measure_energy(table, both, {}, 0.1e-9, 1.1e-9, 50e9));
}

TEST_CASE(bad_bit_rate)
{
    CHECK_THROWS(measure_energy(two_supplies(0.02, 0.005), both, rails, 0.1e-9, 1.1e-9, 0.0));
    CHECK_THROWS(measure_energy(two_supplies(0.02, 0.005), both, rails, 0.1e-9, 1.1e-9, -50e9));
}

int main(int argc, char** argv) { return check::main(argc, argv); }
