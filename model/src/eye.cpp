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

std::array<PhaseEye, phases> measure_phase_eyes(const std::function<double(std::size_t)>& sample, const std::vector<int>& levels,
                                                const std::vector<int>& phase_of)
{
    if (phase_of.size() != levels.size())
        throw Error(std::to_string(levels.size()) + " levels but " + std::to_string(phase_of.size()) + " phases");
    std::array<PhaseEye, phases> eyes{};
    std::array<std::array<double, 4>, phases> lowest, highest, total{};
    std::array<std::array<std::size_t, 4>, phases> members{};
    for (auto& row : lowest)
        row.fill(std::numeric_limits<double>::infinity());
    for (auto& row : highest)
        row.fill(-std::numeric_limits<double>::infinity());
    for (std::size_t j = 0; j < levels.size(); ++j) {
        const int level = levels[j];
        const int phase = phase_of[j];
        if (level < 0 || level > 3)
            throw Error("level index " + std::to_string(level) + " is not 0 to 3");
        if (phase < 0 || phase >= phases)
            throw Error("phase " + std::to_string(phase) + " is not 0 to 3");
        const double v = sample(j);
        const auto p = static_cast<std::size_t>(phase);
        const auto l = static_cast<std::size_t>(level);
        lowest[p][l] = std::min(lowest[p][l], v);
        highest[p][l] = std::max(highest[p][l], v);
        total[p][l] += v;
        ++members[p][l];
        ++eyes[p].samples;
    }
    for (std::size_t p = 0; p < phases; ++p) {
        for (std::size_t l = 0; l < 4; ++l) {
            if (members[p][l] == 0)
                throw Error("phase " + std::to_string(p) + " has no symbol of level index " + std::to_string(l));
            eyes[p].mean[l] = total[p][l] / static_cast<double>(members[p][l]);
        }
        for (std::size_t e = 0; e < 3; ++e)
            eyes[p].height[e] = lowest[p][e + 1] - highest[p][e];
        eyes[p].smallest_height = *std::min_element(eyes[p].height.begin(), eyes[p].height.end());
    }
    return eyes;
}

std::size_t worst_phase(const std::array<PhaseEye, phases>& eyes)
{
    std::size_t worst = 0;
    for (std::size_t p = 1; p < eyes.size(); ++p)
        if (eyes[p].smallest_height < eyes[worst].smallest_height)
            worst = p;
    return worst;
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

LaneSampling::LaneSampling(const Params& params, int lane, const SlicerCodes& codes, int divider_state,
                           long phase_origin)
    : line_(params), lane_(lane)
{
    constexpr long period = 127;
    const auto sequence = prbs7_levels(period);
    const auto level_at = [&](long k) { return sequence[static_cast<std::size_t>((k % period + period) % period)]; };

    // the neighbours as in the transistor run, the other lanes apart from them
    std::array<long, lanes> advance{};
    for (int l = 0; l < lanes; ++l)
        advance[static_cast<std::size_t>(l)] = 17 * ((l - lane + lanes) % lanes);
    advance[static_cast<std::size_t>((lane + lanes - 1) % lanes)] = params.neighbour_shift_symbols[0];
    advance[static_cast<std::size_t>((lane + 1) % lanes)] = params.neighbour_shift_symbols[1];
    for (int l = 0; l < lanes; ++l)
        for (long k = 0; k < 3 * period + 64; ++k) {
            const int level = level_at(k + advance[static_cast<std::size_t>(l)]);
            line_.send(l, k, params.levels[static_cast<std::size_t>(level)], level);
        }

    // each slot is credited with the symbol nearest its own phase's instant
    line_.set_divider_state(divider_state);
    const double ui = params.ui_s;
    for (long n = period - 8; n < 2 * period + 8; ++n) {
        const auto p = static_cast<int>(((n - phase_origin) % phases + phases) % phases);
        const double lag = line_.phase_lag(p, codes);
        const long k = n + std::lround((line_.sample_offset(codes.dly) + lag) / ui);
        if (k < period || k >= 2 * period)
            continue;
        times_.push_back(line_.sample_time(n, codes.dly) + lag);
        symbols_.push_back(k);
        levels_.push_back(level_at(k));
        phases_.push_back(p);
    }
}

Eye LaneSampling::eye(double offset_s) const
{
    return measure_eye([&](std::size_t j, double shift) { return sample(j, shift + offset_s); }, levels_,
                       line_.params().ui_s);
}

std::array<PhaseEye, phases> LaneSampling::phase_eyes() const
{
    return measure_phase_eyes([&](std::size_t j) { return sample(j, 0.0); }, levels_, phases_);
}

Eye lane_eye(const Params& params, int lane, const SlicerCodes& codes, int divider_state, long phase_origin,
             double offset_s)
{
    return LaneSampling(params, lane, codes, divider_state, phase_origin).eye(offset_s);
}

Eye lane_eye(const Params& params, int lane, unsigned dly, long phase_origin)
{
    SlicerCodes codes;
    codes.dly = dly;
    return lane_eye(params, lane, codes, 0, phase_origin);
}

}  // namespace model
