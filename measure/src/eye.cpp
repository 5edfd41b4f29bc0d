#include "measure/eye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>

#include "measure/common.hpp"
#include "measure/table.hpp"

namespace measure {

namespace {

int level_index(int level) { return (level + 3) / 2; }

double correlation(const std::vector<double>& samples, const std::vector<int>& levels, std::size_t offset)
{
    const double n = static_cast<double>(samples.size());
    double sum_v = 0.0, sum_l = 0.0;
    for (std::size_t j = 0; j < samples.size(); ++j) {
        sum_v += samples[j];
        sum_l += levels[j + offset];
    }
    const double mean_v = sum_v / n, mean_l = sum_l / n;
    double cross = 0.0, var_v = 0.0, var_l = 0.0;
    for (std::size_t j = 0; j < samples.size(); ++j) {
        const double dv = samples[j] - mean_v;
        const double dl = levels[j + offset] - mean_l;
        cross += dv * dl;
        var_v += dv * dv;
        var_l += dl * dl;
    }
    if (var_v <= 0.0 || var_l <= 0.0)
        return std::numeric_limits<double>::quiet_NaN();
    return cross / std::sqrt(var_v * var_l);
}

std::array<double, 3> heights_at(const std::vector<double>& time, const std::vector<double>& signal,
                                 const std::vector<double>& instants, const std::vector<int>& assigned,
                                 double shift)
{
    std::array<double, 4> lowest, highest;
    lowest.fill(std::numeric_limits<double>::infinity());
    highest.fill(-std::numeric_limits<double>::infinity());
    for (std::size_t j = 0; j < instants.size(); ++j) {
        const double v = interpolate(time, signal, instants[j] + shift);
        const int index = assigned[j];
        lowest[index] = std::min(lowest[index], v);
        highest[index] = std::max(highest[index], v);
    }
    return {lowest[1] - highest[0], lowest[2] - highest[1], lowest[3] - highest[2]};
}

}  // namespace

std::vector<Instant> clock_instants(const std::vector<double>& time, const std::vector<std::vector<double>>& clocks,
                                    const EyeSetup& setup)
{
    if (!(setup.from < setup.to))
        throw Error("empty window: --from must be earlier than --to");
    if (clocks.empty())
        throw Error("no slicer clock given");

    std::vector<Instant> instants;
    for (std::size_t c = 0; c < clocks.size(); ++c)
        for (const double crossing : crossings(time, clocks[c], setup.vth, Edge::rising)) {
            const double t = crossing + setup.aperture;
            if (t >= setup.from && t <= setup.to)
                instants.push_back({t, c});
        }
    std::sort(instants.begin(), instants.end(), [](const Instant& a, const Instant& b) { return a.time < b.time; });
    if (instants.size() < 2)
        throw Error("fewer than two sampling instants in the window");

    // one symbol per instant only holds if the merged clocks tick once per unit interval
    for (std::size_t j = 1; j < instants.size(); ++j) {
        const double gap = instants[j].time - instants[j - 1].time;
        if (gap < 0.5 * unit_interval || gap > 1.5 * unit_interval) {
            std::ostringstream text;
            text << "sampling instants " << gap * 1e12 << " ps apart at " << instants[j].time
                 << " s, not one unit interval";
            throw Error(text.str());
        }
    }
    return instants;
}

std::vector<double> sampling_instants(const std::vector<double>& time,
                                      const std::vector<std::vector<double>>& clocks,
                                      const EyeSetup& setup)
{
    std::vector<double> instants;
    for (const auto& instant : clock_instants(time, clocks, setup))
        instants.push_back(instant.time);
    return instants;
}

EyeResult measure_eye(const std::vector<double>& time, const std::vector<double>& signal,
                      const std::vector<std::vector<double>>& clocks, const std::vector<int>& levels,
                      const EyeSetup& setup)
{
    const auto tagged = clock_instants(time, clocks, setup);
    std::vector<double> instants;
    for (const auto& instant : tagged)
        instants.push_back(instant.time);
    const std::size_t count = instants.size();
    if (levels.size() < count)
        throw Error(std::to_string(count) + " sampling instants but only " + std::to_string(levels.size()) +
                    " sent levels");
    for (const int level : levels)
        if (level != -3 && level != -1 && level != 1 && level != 3)
            throw Error("sent level " + std::to_string(level) + " is not -3, -1, 1 or 3");

    std::vector<double> samples;
    for (const double t : instants)
        samples.push_back(interpolate(time, signal, t));

    const auto spread = std::minmax_element(samples.begin(), samples.end());
    if (*spread.first == *spread.second)
        throw Error("the signal does not vary at the sampling instants");

    EyeResult result;
    result.samples = count;
    bool found = false;
    for (std::size_t offset = 0; offset + count <= levels.size(); ++offset) {
        const double r = correlation(samples, levels, offset);
        if (std::isnan(r))
            continue;
        if (!found || r > result.correlation + 1e-12) {
            found = true;
            result.correlation = r;
            result.offset = static_cast<long>(offset);
        }
    }
    if (!found)
        throw Error("the sent levels do not vary, so no symbol offset can be found");

    std::vector<int> assigned(count);
    std::array<double, 4> sum{};
    std::array<std::size_t, 4> members{};
    for (std::size_t j = 0; j < count; ++j) {
        assigned[j] = level_index(levels[j + static_cast<std::size_t>(result.offset)]);
        sum[assigned[j]] += samples[j];
        ++members[assigned[j]];
    }
    static const char* names[4] = {"-3", "-1", "+1", "+3"};
    for (int i = 0; i < 4; ++i) {
        if (members[i] == 0)
            throw Error(std::string("no sample of level ") + names[i] + " in the window");
        result.mean[i] = sum[i] / static_cast<double>(members[i]);
    }

    const int reach = static_cast<int>(std::lround(0.5 * unit_interval / scan_step));
    std::vector<std::array<double, 3>> scan;
    for (int k = -reach; k <= reach; ++k)
        scan.push_back(heights_at(time, signal, instants, assigned, k * scan_step));
    const auto centre = static_cast<std::size_t>(reach);
    result.height = scan[centre];

    for (int e = 0; e < 3; ++e) {
        if (scan[centre][e] <= 0.0) {
            result.width[e] = 0.0;
            continue;
        }
        double edge[2];
        for (int side = 0; side < 2; ++side) {
            const int direction = side == 0 ? -1 : 1;
            int k = 0;
            const auto at = [&](int steps) { return scan[static_cast<std::size_t>(reach + direction * steps)][e]; };
            while (k < reach && at(k + 1) > 0.0)
                ++k;
            double distance = k * scan_step;
            if (k < reach) {
                const double inside = at(k);
                const double outside = at(k + 1);
                distance += scan_step * inside / (inside - outside);
            }
            edge[side] = direction * distance;
        }
        result.width[e] = (edge[1] - edge[0]) / unit_interval;
    }

    for (int k = -scan_points_each_side; k <= scan_points_each_side; ++k) {
        const auto heights = heights_at(time, signal, instants, assigned, k * scan_pitch);
        result.scan.push_back({k * scan_pitch, *std::min_element(heights.begin(), heights.end())});
    }

    result.smallest_height = *std::min_element(result.height.begin(), result.height.end());
    result.smallest_width = *std::min_element(result.width.begin(), result.width.end());

    // each clock's own eye, with the levels that the common alignment gave
    for (std::size_t c = 0; c < clocks.size(); ++c) {
        PhaseEye phase;
        std::array<double, 4> lowest, highest, total{};
        std::array<std::size_t, 4> count_of{};
        lowest.fill(std::numeric_limits<double>::infinity());
        highest.fill(-std::numeric_limits<double>::infinity());
        for (std::size_t j = 0; j < count; ++j) {
            if (tagged[j].clock != c)
                continue;
            const int index = assigned[j];
            lowest[index] = std::min(lowest[index], samples[j]);
            highest[index] = std::max(highest[index], samples[j]);
            total[index] += samples[j];
            ++count_of[index];
            ++phase.samples;
        }
        for (int i = 0; i < 4; ++i) {
            if (count_of[i] == 0)
                throw Error("clock " + std::to_string(c + 1) + " has no sample of level " + names[i] + " in the window");
            phase.mean[i] = total[i] / static_cast<double>(count_of[i]);
        }
        for (int e = 0; e < 3; ++e)
            phase.height[e] = lowest[e + 1] - highest[e];
        phase.smallest_height = *std::min_element(phase.height.begin(), phase.height.end());
        if (c > 0 && phase.smallest_height < result.phases[result.worst_phase].smallest_height)
            result.worst_phase = c;
        result.phases.push_back(phase);
    }
    return result;
}

}  // namespace measure
