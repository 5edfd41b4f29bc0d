#pragma once

#include <algorithm>
#include <array>
#include <cmath>
#include <vector>

#include "measure/eye.hpp"
#include "measure/prbs.hpp"

// a lane's slicer input and its four clocks with known levels, for the eye tests
namespace synthetic {

constexpr double ui = 40e-12;
constexpr double start = 100e-12;
constexpr double flat = 5e-12;
constexpr double step = 0.5e-12;
constexpr double vdd = 0.7;
constexpr int first_sampled = 50;
constexpr int last_sampled = 449;

using Volts = std::array<double, 4>;
using PhaseVolts = std::array<Volts, 4>;

inline double centre(long j) { return start + (j + 0.5) * ui; }

struct Wave {
    std::vector<double> time;
    std::vector<double> signal;
    std::vector<std::vector<double>> clocks;
};

// symbol j carries the levels of phase j mod 4, flat for 5 ps either side of its centre, then a linear ramp
inline double symbol_wave(const std::vector<int>& levels, const PhaseVolts& volts, double t)
{
    const auto at = [&](long j) {
        j = std::max(0L, std::min(j, static_cast<long>(levels.size()) - 1));
        return volts[static_cast<std::size_t>(j % 4)][static_cast<std::size_t>((levels[j] + 3) / 2)];
    };
    const long j = static_cast<long>(std::floor((t - start) / ui - 0.5));
    const double into = t - centre(j);
    if (into <= flat)
        return at(j);
    if (into >= ui - flat)
        return at(j + 1);
    return at(j) + (at(j + 1) - at(j)) * (into - flat) / (ui - 2 * flat);
}

// rising through vdd/2 on the centres of symbols j = phase mod 4, high for 60 ps
inline double clock_wave(int phase, double t, double shift = 0.0)
{
    const double period = 4 * ui;
    double into = std::fmod(t - (centre(phase) - 5e-12 + shift), period);
    if (into < 0)
        into += period;
    if (into < 10e-12)
        return vdd * into / 10e-12;
    if (into < 60e-12)
        return vdd;
    if (into < 70e-12)
        return vdd * (1.0 - (into - 60e-12) / 10e-12);
    return 0.0;
}

inline Wave build(const std::vector<int>& levels, const PhaseVolts& volts, double clock_shift = 0.0)
{
    Wave wave;
    wave.clocks.resize(4);
    const double stop = start + levels.size() * ui + 100e-12;
    for (long r = 0; r * step <= stop; ++r) {
        const double t = r * step;
        wave.time.push_back(t);
        wave.signal.push_back(symbol_wave(levels, volts, t));
        for (int i = 0; i < 4; ++i)
            wave.clocks[i].push_back(clock_wave(i, t, clock_shift));
    }
    return wave;
}

inline Wave build(const std::vector<int>& levels, const Volts& volts, double clock_shift = 0.0)
{
    return build(levels, PhaseVolts{volts, volts, volts, volts}, clock_shift);
}

inline measure::EyeSetup window()
{
    measure::EyeSetup setup;
    setup.vth = vdd / 2;
    setup.from = centre(first_sampled) - 1e-12;
    setup.to = centre(last_sampled) + 1e-12;
    return setup;
}

inline std::vector<int> sent_levels() { return measure::symbol_levels(measure::prbs7_words(16)); }

}  // namespace synthetic
