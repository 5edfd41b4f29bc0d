#include <array>
#include <cmath>
#include <random>

#include "check.hpp"
#include "synthetic_eye.hpp"
#include "measure/common.hpp"
#include "measure/eye.hpp"
#include "measure/prbs.hpp"

using namespace measure;
using namespace synthetic;

namespace {

const Volts even = {-0.150, -0.050, 0.050, 0.150};

double smallest_gap(const Volts& volts) { return std::min({volts[1] - volts[0], volts[2] - volts[1], volts[3] - volts[2]}); }

EyeResult measured(const PhaseVolts& volts, const std::vector<int>& levels = sent_levels())
{
    const auto wave = build(levels, volts);
    return measure_eye(wave.time, wave.signal, wave.clocks, levels, window());
}

}  // namespace

TEST_CASE(each_phase_known_answer)
{
    const PhaseVolts volts = {{{-0.150, -0.050, 0.050, 0.150},
                               {-0.140, -0.060, 0.050, 0.150},
                               {-0.150, -0.050, 0.060, 0.130},
                               {-0.160, -0.045, 0.055, 0.160}}};
    const auto eye = measured(volts);
    CHECK_EQUAL(eye.phases.size(), std::size_t{4});
    for (std::size_t p = 0; p < 4; ++p) {
        CHECK_EQUAL(eye.phases[p].samples, std::size_t{100});
        for (int i = 0; i < 4; ++i)
            CHECK_NEAR(eye.phases[p].mean[i], volts[p][i], 1e-9);
        for (int e = 0; e < 3; ++e)
            CHECK_NEAR(eye.phases[p].height[e], volts[p][e + 1] - volts[p][e], 1e-9);
        CHECK_NEAR(eye.phases[p].smallest_height, smallest_gap(volts[p]), 1e-9);
    }
    // the common eye meets the clusters of every phase: -0.045 against +0.050 less the spread
    CHECK_NEAR(eye.height[1], 0.050 - (-0.045), 1e-9);
    CHECK_NEAR(eye.height[0], -0.060 - (-0.140), 1e-9);
    CHECK_NEAR(eye.height[2], 0.130 - 0.060, 1e-9);
    CHECK_NEAR(eye.phases[2].smallest_height, 0.070, 1e-9);
    CHECK_EQUAL(eye.worst_phase, std::size_t{2});
}

TEST_CASE(twice_the_swing_twice_the_eye)
{
    PhaseVolts volts = {even, even, even, even};
    const auto once = measured(volts);
    for (auto& value : volts[1])
        value *= 2;
    const auto twice = measured(volts);
    CHECK_NEAR(once.phases[1].smallest_height, 0.100, 1e-9);
    CHECK_NEAR(twice.phases[1].smallest_height, 0.200, 1e-9);
    CHECK_NEAR(twice.phases[1].mean[3], 0.300, 1e-9);
    CHECK_NEAR(twice.phases[0].smallest_height, 0.100, 1e-9);
    CHECK_EQUAL(twice.worst_phase, std::size_t{0});
}

TEST_CASE(inverted_signal_closes_every_phase)
{
    const PhaseVolts volts = {even, even, even, even};
    const auto levels = sent_levels();
    auto wave = build(levels, volts);
    for (auto& value : wave.signal)
        value = -value;
    const auto eye = measure_eye(wave.time, wave.signal, wave.clocks, levels, window());
    for (const auto& phase : eye.phases)
        CHECK(phase.smallest_height < 0.0);
}

TEST_CASE(falling_edges_sample_the_transitions)
{
    // inverted clocks rise 60 ps after the centres, half way through the next symbol's ramp
    const PhaseVolts volts = {even, even, even, even};
    const auto levels = sent_levels();
    auto wave = build(levels, volts);
    for (auto& clock : wave.clocks)
        for (auto& value : clock)
            value = vdd - value;
    const auto eye = measure_eye(wave.time, wave.signal, wave.clocks, levels, window());
    for (const auto& phase : eye.phases)
        CHECK(phase.smallest_height < 0.0);
}

TEST_CASE(worst_phase_in_either_order)
{
    const Volts narrow = {-0.150, -0.030, 0.050, 0.150};
    const Volts narrower = {-0.150, -0.050, 0.050, 0.120};
    const auto first = measured({even, narrow, even, narrower});
    CHECK_EQUAL(first.worst_phase, std::size_t{3});
    CHECK_NEAR(first.phases[first.worst_phase].smallest_height, 0.070, 1e-9);
    const auto second = measured({even, narrower, even, narrow});
    CHECK_EQUAL(second.worst_phase, std::size_t{1});
    CHECK_NEAR(second.phases[second.worst_phase].smallest_height, 0.070, 1e-9);
    const auto third = measured({narrower, even, narrow, even});
    CHECK_EQUAL(third.worst_phase, std::size_t{0});
}

TEST_CASE(phase_without_a_level_fails)
{
    // random levels, with phase 2's symbols never at +3
    std::mt19937 draw(5);
    std::vector<int> levels(sent_levels().size());
    for (std::size_t j = 0; j < levels.size(); ++j) {
        levels[j] = 2 * static_cast<int>(draw() % 4) - 3;
        if (j % 4 == 2 && levels[j] == 3)
            levels[j] = 1;
    }
    const PhaseVolts volts = {even, even, even, even};
    const auto wave = build(levels, volts);
    CHECK_THROWS(measure_eye(wave.time, wave.signal, wave.clocks, levels, window()));
}

TEST_CASE(missing_phase_fails)
{
    const PhaseVolts volts = {even, even, even, even};
    const auto levels = sent_levels();
    auto wave = build(levels, volts);
    wave.clocks.erase(wave.clocks.begin() + 2);
    CHECK_THROWS(measure_eye(wave.time, wave.signal, wave.clocks, levels, window()));
}

TEST_CASE(instants_carry_their_clock)
{
    const PhaseVolts volts = {even, even, even, even};
    const auto wave = build(sent_levels(), volts);
    const auto instants = clock_instants(wave.time, wave.clocks, window());
    CHECK_EQUAL(instants.size(), std::size_t{last_sampled - first_sampled + 1});
    for (std::size_t j = 0; j < instants.size(); ++j)
        CHECK_EQUAL(instants[j].clock, static_cast<std::size_t>((first_sampled + static_cast<long>(j)) % 4));
}

int main(int argc, char** argv) { return check::main(argc, argv); }
