#include <cmath>

#include "check.hpp"
#include "measure/common.hpp"
#include "measure/prbs.hpp"
#include "measure/sample.hpp"

using namespace measure;

namespace {

constexpr double vdd = 0.7;
constexpr double step = 1e-12;
constexpr double word_time = 1280e-12;
constexpr double low_centre = 250e-12;
constexpr double high_centre = 890e-12;
constexpr double edge = 10e-12;
constexpr int periods = 4;

// a half holds its word only within 40 ps of its strobe's centre and the complement elsewhere,
// so a sample away from the middle of the high pulse comes out wrong
double half_bit(const std::vector<std::uint64_t>& words, int bit, double t)
{
    const long p = static_cast<long>(std::floor(t / word_time));
    const double phase = t - p * word_time;
    const double centre = bit < 32 ? low_centre : high_centre;
    const std::uint64_t word = p < static_cast<long>(words.size()) ? words[p] : 0;
    const bool value = (word >> bit) & 1;
    const bool own = std::fabs(phase - centre) <= 40e-12;
    return vdd * ((own ? value : !value) ? 1.0 : 0.0);
}

// 100 ps pulse with 10 ps edges, crossing vdd/2 at 50 ps either side of the centre
double strobe(double t, double centre)
{
    const double phase = std::fmod(t, word_time) - (centre - 55e-12);
    if (phase < 0 || phase > 100e-12 + edge)
        return 0.0;
    if (phase < edge)
        return vdd * phase / edge;
    if (phase > 100e-12)
        return vdd * (1.0 - (phase - 100e-12) / edge);
    return vdd;
}

Table build(const std::vector<std::uint64_t>& words)
{
    Table table;
    table.source = "built";
    table.names.push_back("time");
    for (int j = 0; j < 64; ++j)
        table.names.push_back("v(xlane.w" + std::to_string(j) + ")");
    table.names.push_back("v(slot2)");
    table.names.push_back("v(slot6)");
    table.columns.resize(table.names.size());

    const long rows = std::lround(periods * word_time / step);
    for (long r = 0; r <= rows; ++r) {
        const double t = r * step;
        table.columns[0].push_back(t);
        for (int j = 0; j < 64; ++j)
            table.columns[1 + j].push_back(half_bit(words, j, t));
        table.columns[65].push_back(strobe(t, low_centre));
        table.columns[66].push_back(strobe(t, high_centre));
    }
    return table;
}

SampleSetup setup(HalfOrder order)
{
    SampleSetup s;
    s.prefix = "xlane.w";
    s.strobe_low = "v(slot2)";
    s.strobe_high = "v(slot6)";
    s.vth = 0.35;
    s.guard = 0.07;
    s.order = order;
    return s;
}

const std::uint64_t low_mask = 0xffffffffULL;

}  // namespace

TEST_CASE(low_first_words)
{
    const auto words = prbs7_words(periods);
    const auto sampled = sample_words(build(words), setup(HalfOrder::low_first));
    CHECK_EQUAL(sampled.size(), words.size());
    for (std::size_t i = 0; i < words.size(); ++i)
        CHECK_EQUAL(sampled[i], words[i]);
}

TEST_CASE(high_first_words)
{
    // the high half of word p goes with the low half of word p + 1
    const auto words = prbs7_words(periods);
    const auto sampled = sample_words(build(words), setup(HalfOrder::high_first));
    CHECK_EQUAL(sampled.size(), words.size() - 1);
    for (std::size_t i = 0; i + 1 < words.size(); ++i)
        CHECK_EQUAL(sampled[i], (words[i] & ~low_mask) | (words[i + 1] & low_mask));
}

TEST_CASE(undecided_bit)
{
    auto table = build(prbs7_words(periods));
    for (auto& v : table.columns[1 + 40])
        v = 0.3;
    CHECK_THROWS(sample_words(table, setup(HalfOrder::low_first)));
}

TEST_CASE(missing_bit_column)
{
    auto table = build(prbs7_words(periods));
    table.names.erase(table.names.begin() + 1 + 40);
    table.columns.erase(table.columns.begin() + 1 + 40);
    CHECK_THROWS(sample_words(table, setup(HalfOrder::low_first)));
}

TEST_CASE(wrong_prefix)
{
    auto s = setup(HalfOrder::low_first);
    s.prefix = "w";
    CHECK_THROWS(sample_words(build(prbs7_words(periods)), s));
}

TEST_CASE(missing_strobe)
{
    auto s = setup(HalfOrder::low_first);
    s.strobe_high = "v(slot5)";
    CHECK_THROWS(sample_words(build(prbs7_words(periods)), s));
}

TEST_CASE(extra_strobe_pulse)
{
    // a second low-half pulse at 1780 ps, between the low and high captures of word 1
    auto table = build(prbs7_words(periods));
    for (std::size_t r = 0; r < table.rows(); ++r) {
        const double t = table.time()[r];
        if (t > 1775e-12 && t < 1785e-12)
            table.columns[65][r] = vdd;
    }
    CHECK_THROWS(sample_words(table, setup(HalfOrder::low_first)));
}

TEST_CASE(no_strobe_pulse)
{
    auto table = build(prbs7_words(periods));
    for (auto& v : table.columns[65])
        v = 0.0;
    CHECK_THROWS(sample_words(table, setup(HalfOrder::low_first)));
}

int main(int argc, char** argv) { return check::main(argc, argv); }
