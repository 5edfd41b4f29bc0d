#pragma once

#include <array>
#include <cstddef>
#include <functional>
#include <vector>

#include "model/line.hpp"
#include "model/params.hpp"

namespace model {

constexpr double scan_step_s = 0.5e-12;

struct Eye {
    std::array<double, 3> height{};
    std::array<double, 3> width_ui{};
    double smallest_height = 0.0;
    double smallest_width_ui = 0.0;
};

// sample(j, shift) is the slicer input of symbol j at its sampling instant plus shift,
// levels[j] the index (0 for -3 to 3 for +3) of the level that symbol j carried
Eye measure_eye(const std::function<double(std::size_t, double)>& sample, const std::vector<int>& levels,
                double ui_s);

std::vector<int> prbs7_levels(std::size_t count);

// the eye of one lane at its own slicer clocks; symbol index i is sampled by phase (i - phase_origin) mod 4
Eye lane_eye(const Params& params, int lane, unsigned dly, long phase_origin = 0);

}  // namespace model
