#include "measure/sample.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "measure/common.hpp"
#include "measure/prbs.hpp"

namespace measure {

namespace {

struct Strobe {
    double time;
    bool high_half;
};

std::string seconds(double t)
{
    std::ostringstream text;
    text << t << " s";
    return text.str();
}

std::uint64_t sample_half(const Table& table, const std::vector<std::size_t>& bit_columns, int first_bit,
                          double at, const SampleSetup& setup)
{
    std::uint64_t half = 0;
    for (int j = first_bit; j < first_bit + word_bits / 2; ++j) {
        const double v = interpolate(table.time(), table.columns[bit_columns[j]], at);
        if (std::fabs(v - setup.vth) < setup.guard) {
            std::ostringstream text;
            text << "bit " << j << " is undecided at " << seconds(at) << " (" << v << " V)";
            throw Error(text.str());
        }
        if (v >= setup.vth)
            half |= std::uint64_t{1} << j;
    }
    return half;
}

}  // namespace

std::vector<std::uint64_t> sample_words(const Table& table, const SampleSetup& setup)
{
    if (setup.guard < 0.0)
        throw Error("guard band must not be negative");

    std::vector<std::size_t> bit_columns;
    for (int j = 0; j < word_bits; ++j)
        bit_columns.push_back(table.find("v(" + setup.prefix + std::to_string(j) + ")"));
    const auto& low = table.column(setup.strobe_low);
    const auto& high = table.column(setup.strobe_high);

    std::vector<Strobe> strobes;
    for (const auto& pulse : high_pulses(table.time(), low, setup.vth))
        strobes.push_back({pulse.middle(), false});
    for (const auto& pulse : high_pulses(table.time(), high, setup.vth))
        strobes.push_back({pulse.middle(), true});
    std::sort(strobes.begin(), strobes.end(),
              [](const Strobe& a, const Strobe& b) { return a.time < b.time; });

    // a half cut off at either end of the record is dropped, a missing half in between is an error
    const bool first_is_high = setup.order == HalfOrder::high_first;
    std::vector<std::uint64_t> words;
    bool pending = false;
    std::uint64_t pending_half = 0;
    for (std::size_t i = 0; i < strobes.size(); ++i) {
        const Strobe& strobe = strobes[i];
        const bool opens = strobe.high_half == first_is_high;
        const std::uint64_t half =
            sample_half(table, bit_columns, strobe.high_half ? word_bits / 2 : 0, strobe.time, setup);
        if (opens) {
            if (pending)
                throw Error("two strobes of the same half without the other between them, at " +
                            seconds(strobe.time));
            pending = true;
            pending_half = half;
        } else if (pending) {
            words.push_back(pending_half | half);
            pending = false;
        } else if (i > 0) {
            throw Error("a strobe without its partner half before it, at " + seconds(strobe.time));
        }
    }
    if (words.empty())
        throw Error(table.source + ": no complete word between the strobes");
    return words;
}

}  // namespace measure
