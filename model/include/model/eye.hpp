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

// one phase's own samples: heights and level means at its instants, without any shift
struct PhaseEye {
    std::array<double, 3> height{};
    std::array<double, 4> mean{};
    double smallest_height = 0.0;
    std::size_t samples = 0;
};

// sample(j) is symbol j's slicer input at its own instant, phase_of[j] the phase (0 to 3) that samples it;
// every phase must hold every level
std::array<PhaseEye, phases> measure_phase_eyes(const std::function<double(std::size_t)>& sample, const std::vector<int>& levels,
                                                const std::vector<int>& phase_of);

// the phase with the smallest eye, the first of equals
std::size_t worst_phase(const std::array<PhaseEye, phases>& eyes);

std::vector<int> prbs7_levels(std::size_t count);

// one lane's slicer input in the eye that is compared with a transistor run: three periods of
// PRBS7, the neighbours carrying the lane's own sequence advanced by neighbour_shift_symbols, and
// slot n sampled by phase (n - phase_origin) mod 4 at that phase's own instant
class LaneSampling {
public:
    LaneSampling(const Params& params, int lane, const SlicerCodes& codes, int divider_state, long phase_origin);

    std::size_t size() const { return times_.size(); }
    long symbol(std::size_t j) const { return symbols_[j]; }
    const std::vector<int>& levels() const { return levels_; }
    double sample(std::size_t j, double shift) const { return line_.input(lane_, times_[j] + shift); }

    // every phase's instant moved by offset_s
    Eye eye(double offset_s = 0.0) const;
    std::array<PhaseEye, phases> phase_eyes() const;

private:
    Line line_;
    int lane_;
    std::vector<double> times_;
    std::vector<long> symbols_;
    std::vector<int> levels_;
    std::vector<int> phases_;
};

Eye lane_eye(const Params& params, int lane, const SlicerCodes& codes, int divider_state, long phase_origin,
             double offset_s = 0.0);

// the same with every phase trim at its preset and the divider in state 0
Eye lane_eye(const Params& params, int lane, unsigned dly, long phase_origin = 0);

}  // namespace model
