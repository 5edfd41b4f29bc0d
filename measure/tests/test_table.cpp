#include <sstream>

#include "check.hpp"
#include "measure/common.hpp"
#include "measure/table.hpp"

using namespace measure;

namespace {

Table parse(const std::string& text)
{
    std::istringstream in(text);
    return parse_table(in, "case");
}

const char* const ngspice_layout =
    " time            v(a)            v(xlane.w0)     i(vs)           \n"
    " 0.00000000e+00  0.00000000e+00  7.00000000e-01 -7.00000000e-03  \n"
    " 1.00000000e-12  2.00000000e-01  7.00000000e-01 -7.00000000e-03  \n"
    " 3.00000000e-12  6.00000000e-01  0.00000000e+00 -6.00000000e-03  \n";

}  // namespace

TEST_CASE(ngspice_layout_parses)
{
    const auto table = parse(ngspice_layout);
    CHECK_EQUAL(table.names.size(), std::size_t{4});
    CHECK_EQUAL(table.rows(), std::size_t{3});
    CHECK_NEAR(table.column("v(xlane.w0)")[2], 0.0, 0.0);
    CHECK_NEAR(table.column("I(VS)")[2], -6e-3, 1e-15);
    CHECK_NEAR(table.time()[2], 3e-12, 1e-24);
}

TEST_CASE(missing_column)
{
    const auto table = parse(ngspice_layout);
    CHECK_THROWS(table.column("v(b)"));
}

TEST_CASE(non_numeric_field)
{
    CHECK_THROWS(parse("time v(a)\n0 0\n1e-12 0.3V\n"));
    CHECK_THROWS(parse("time v(a)\n0 0\n1e-12 nan\n"));
}

TEST_CASE(short_row)
{
    CHECK_THROWS(parse("time v(a) v(b)\n0 0 0\n1e-12 0.3\n"));
}

TEST_CASE(time_backwards)
{
    CHECK_THROWS(parse("time v(a)\n0 0\n2e-12 0.3\n1e-12 0.2\n"));
}

TEST_CASE(no_data)
{
    CHECK_THROWS(parse(""));
    CHECK_THROWS(parse("time v(a)\n"));
    CHECK_THROWS(parse("time v(a)\n0 0\n"));
}

TEST_CASE(first_column_not_time)
{
    CHECK_THROWS(parse("v(a) time\n0 0\n1 1\n"));
}

TEST_CASE(duplicate_column)
{
    CHECK_THROWS(parse("time v(a) V(A)\n0 0 0\n1 1 1\n"));
}

TEST_CASE(missing_file)
{
    CHECK_THROWS(read_table("no_such_table.txt"));
}

TEST_CASE(interpolation)
{
    const std::vector<double> time = {0.0, 1.0, 3.0};
    const std::vector<double> value = {0.0, 2.0, -2.0};
    CHECK_NEAR(interpolate(time, value, 0.5), 1.0, 1e-12);
    CHECK_NEAR(interpolate(time, value, 2.5), -1.0, 1e-12);
    CHECK_NEAR(interpolate(time, value, 3.0), -2.0, 1e-12);
    CHECK_THROWS(interpolate(time, value, -0.1));
    CHECK_THROWS(interpolate(time, value, 3.1));
}

TEST_CASE(rising_and_falling_edges)
{
    // rises through 0.25 at 5 and falls through it at 37.5
    const std::vector<double> time = {0.0, 20.0, 30.0, 40.0};
    const std::vector<double> value = {0.0, 1.0, 1.0, 0.0};
    const auto rising = crossings(time, value, 0.25, Edge::rising);
    const auto falling = crossings(time, value, 0.25, Edge::falling);
    CHECK_EQUAL(rising.size(), std::size_t{1});
    CHECK_EQUAL(falling.size(), std::size_t{1});
    CHECK_NEAR(rising[0], 5.0, 1e-12);
    CHECK_NEAR(falling[0], 37.5, 1e-12);
}

TEST_CASE(cut_pulses_dropped)
{
    // starts high, then one whole pulse from 25 to 45, then high again at the end
    const std::vector<double> time = {0, 10, 20, 30, 40, 50, 60, 70};
    const std::vector<double> value = {1, 1, 0, 1, 1, 0, 0, 1};
    const auto pulses = high_pulses(time, value, 0.5);
    CHECK_EQUAL(pulses.size(), std::size_t{1});
    CHECK_NEAR(pulses[0].start, 25.0, 1e-12);
    CHECK_NEAR(pulses[0].end, 45.0, 1e-12);
    CHECK_NEAR(pulses[0].middle(), 35.0, 1e-12);
}

int main(int argc, char** argv) { return check::main(argc, argv); }
