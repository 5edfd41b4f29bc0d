#include "model/eye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

#include "model/json.hpp"

namespace model {

namespace {

std::array<double, 3> heights_at(const std::function<double(std::size_t, double)>& sample,
                                 const std::vector<int>& levels, double shift)
{
    std::array<double, 4> lowest, highest;
    lowest.fill(std::numeric_limits<double>::infinity());
    highest.fill(-std::numeric_limits<double>::infinity());
    for (std::size_t j = 0; j < levels.size(); ++j) {
        const double v = sample(j, shift);
        lowest[levels[j]] = std::min(lowest[levels[j]], v);
        highest[levels[j]] = std::max(highest[levels[j]], v);
    }
    return {lowest[1] - highest[0], lowest[2] - highest[1], lowest[3] - highest[2]};
}

}  // namespace

Eye measure_eye(const std::function<double(std::size_t, double)>& sample, const std::vector<int>& levels,
                double ui_s)
{
    std::array<std::size_t, 4> members{};
    for (const int level : levels) {
        if (level < 0 || level > 3)
            throw Error("level index " + std::to_string(level) + " is not 0 to 3");
        ++members[static_cast<std::size_t>(level)];
    }
    for (int i = 0; i < 4; ++i)
        if (members[i] == 0)
            throw Error("no symbol of level index " + std::to_string(i));

    const int reach = static_cast<int>(std::lround(0.5 * ui_s / scan_step_s));
    std::vector<std::array<double, 3>> scan;
    for (int k = -reach; k <= reach; ++k)
        scan.push_back(heights_at(sample, levels, k * scan_step_s));

    Eye eye;
    const auto centre = static_cast<std::size_t>(reach);
    eye.height = scan[centre];
    for (int e = 0; e < 3; ++e) {
        if (scan[centre][e] <= 0.0) {
            eye.width_ui[e] = 0.0;
            continue;
        }
        double edge[2];
        for (int side = 0; side < 2; ++side) {
            const int direction = side == 0 ? -1 : 1;
            const auto at = [&](int steps) { return scan[static_cast<std::size_t>(reach + direction * steps)][e]; };
            int k = 0;
            while (k < reach && at(k + 1) > 0.0)
                ++k;
            double distance = k * scan_step_s;
            if (k < reach)
                distance += scan_step_s * at(k) / (at(k) - at(k + 1));
            edge[side] = direction * distance;
        }
        eye.width_ui[e] = (edge[1] - edge[0]) / ui_s;
    }
    eye.smallest_height = *std::min_element(eye.height.begin(), eye.height.end());
    eye.smallest_width_ui = *std::min_element(eye.width_ui.begin(), eye.width_ui.end());
    return eye;
}

std::vector<int> prbs7_levels(std::size_t count)
{
    // x^7 + x^6 + 1 from all ones, bits paired msb first into Gray symbols
    unsigned state = 0x7f;
    const auto bit = [&]() {
        const unsigned out = ((state >> 6) ^ (state >> 5)) & 1u;
        state = ((state << 1) | out) & 0x7f;
        return out;
    };
    static const int level_of_gray[4] = {0, 1, 3, 2};
    std::vector<int> levels;
    for (std::size_t j = 0; j < count; ++j) {
        const unsigned msb = bit();
        const unsigned lsb = bit();
        levels.push_back(level_of_gray[2 * msb + lsb]);
    }
    return levels;
}

Eye lane_eye(const Params& params, int lane, unsigned dly, long phase_origin)
{
    // three periods of 127 symbols on every lane, the neighbours shifted so they are not copies
    constexpr long period = 127;
    const auto sequence = prbs7_levels(3 * period + 64);
    Line line(params);
    for (int l = 0; l < lanes; ++l)
        for (long k = 0; k < static_cast<long>(sequence.size()); ++k)
        {
            const int level = sequence[static_cast<std::size_t>((k + 17 * l) % (3 * period))];
            line.send(l, k, params.levels[static_cast<std::size_t>(level)], level);
        }

    std::vector<long> slots;
    std::vector<int> levels;
    for (long k = period; k < 2 * period; ++k) {
        const long slot = k - (line.sampled_symbol(0, dly));
        slots.push_back(slot);
        levels.push_back(sequence[static_cast<std::size_t>((k + 17 * lane) % (3 * period))]);
    }
    SlicerCodes codes;
    codes.dly = dly;
    const auto sample = [&](std::size_t j, double shift) {
        const auto phase = static_cast<int>(((slots[j] - phase_origin) % phases + phases) % phases);
        return line.input(lane, line.sample_time(slots[j], dly) + line.phase_lag(phase, codes) + shift);
    };
    return measure_eye(sample, levels, params.ui_s);
}

}  // namespace model
