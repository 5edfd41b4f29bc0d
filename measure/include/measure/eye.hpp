#pragma once

#include <array>
#include <cstddef>
#include <vector>

namespace measure {

constexpr double unit_interval = 40e-12;
constexpr double scan_step = 0.5e-12;
// the eye scan against sampling time covers the central half of the unit interval
constexpr int scan_points_each_side = 10;
constexpr double scan_pitch = 1e-12;

// offset in seconds, smallest of the three heights in volts
struct ScanPoint {
    double offset = 0.0;
    double height = 0.0;
};

struct EyeSetup {
    double vth = 0.0;
    double aperture = 0.0;
    double from = 0.0;
    double to = 0.0;
};

// one slicer clock's own samples at its edges, without any shift
struct PhaseEye {
    std::array<double, 3> height{};
    std::array<double, 4> mean{};
    double smallest_height = 0.0;
    std::size_t samples = 0;
};

struct EyeResult {
    std::array<double, 3> height{};
    std::array<double, 3> width{};
    std::array<double, 4> mean{};
    double smallest_height = 0.0;
    double smallest_width = 0.0;
    std::size_t samples = 0;
    long offset = 0;
    double correlation = 0.0;
    // every sampling instant moved by the same offset
    std::vector<ScanPoint> scan;
    // one entry a clock, in the order given, and the clock whose own eye is smallest
    std::vector<PhaseEye> phases;
    std::size_t worst_phase = 0;
};

struct Instant {
    double time = 0.0;
    std::size_t clock = 0;
};

// every instant with the clock it came from, in time order
std::vector<Instant> clock_instants(const std::vector<double>& time, const std::vector<std::vector<double>>& clocks,
                                    const EyeSetup& setup);

std::vector<double> sampling_instants(const std::vector<double>& time,
                                      const std::vector<std::vector<double>>& clocks,
                                      const EyeSetup& setup);

// heights in volts, widths in unit intervals, eyes ordered low, mid, high
EyeResult measure_eye(const std::vector<double>& time, const std::vector<double>& signal,
                      const std::vector<std::vector<double>>& clocks, const std::vector<int>& levels,
                      const EyeSetup& setup);

}  // namespace measure
