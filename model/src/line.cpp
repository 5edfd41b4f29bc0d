#include "model/line.hpp"

#include <cmath>
#include <string>

#include "model/json.hpp"

namespace model {

int level_index(unsigned b1, unsigned b0) { return static_cast<int>(2 * (b1 & 1u) + (b0 & 1u)); }

unsigned gray_of_level(int index)
{
    static const unsigned gray[4] = {0u, 1u, 3u, 2u};
    return gray[index & 3];
}

Line::Line(const Params& params) : params_(params), cursor_s_(params.pulses[0].peak_s()), random_(params.seed)
{
    for (auto& lane : symbols_)
        lane.assign(depth, 0.0);
    for (auto& lane : levels_)
        lane.assign(depth, -1);
    last_.fill(-1);
}

void Line::send(int lane, long index, double amplitude, int level)
{
    if (index != last_[lane] + 1 && last_[lane] >= 0)
        throw Error("lane " + std::to_string(lane) + ": symbol " + std::to_string(index) + " sent out of order");
    symbols_[lane][static_cast<std::size_t>(index % depth)] = amplitude;
    levels_[lane][static_cast<std::size_t>(index % depth)] = level;
    last_[lane] = index;
}

int Line::level(int lane, long index) const
{
    if (index < 0 || last_[lane] < 0 || index < last_[lane] - depth + 64 || index > last_[lane])
        return -1;
    return levels_[lane][static_cast<std::size_t>(index % depth)];
}

double Line::amplitude(int lane, long index) const
{
    if (index < 0 || last_[lane] < 0)
        return 0.0;
    if (index <= last_[lane] - depth)
        throw Error("lane " + std::to_string(lane) + ": symbol " + std::to_string(index) + " is no longer held");
    if (index > last_[lane])
        throw Error("lane " + std::to_string(lane) + ": symbol " + std::to_string(index) +
                    " sampled before the transmitter sent it");
    return symbols_[lane][static_cast<std::size_t>(index % depth)];
}

// symbol k leaves on driver k mod 4, so it takes that driver's pulse
double Line::input(int lane, double t) const
{
    const double ui = params_.ui_s;
    double y = 0.0;
    const auto add = [&](int source, const Response& response, long first_index, long stride) {
        long first = static_cast<long>(std::ceil((t - response.end_s()) / ui));
        const long last = static_cast<long>(std::floor((t - response.start_s) / ui));
        first += ((first_index - first) % stride + stride) % stride;
        for (long k = first; k <= last; k += stride)
            y += amplitude(source, k) * response.at(t - static_cast<double>(k) * ui);
    };
    for (int d = 0; d < phases; ++d)
        add(lane, params_.pulses[static_cast<std::size_t>(d)], d, phases);
    add((lane + lanes - 1) % lanes, params_.crosstalk[0], 0, 1);
    add((lane + 1) % lanes, params_.crosstalk[1], 0, 1);
    return y;
}

double Line::sample_offset(unsigned dly) const
{
    return params_.t0_s + params_.delay_s[dly % delay_codes] - params_.delay_s[0];
}

double Line::sample_time(long index, unsigned dly) const
{
    return static_cast<double>(index) * params_.ui_s + cursor_s_ + sample_offset(dly);
}

// sclk<p>'s lag in the present divider state, plus its trim relative to the preset code
double Line::phase_lag(int phase, const SlicerCodes& codes) const
{
    const auto p = static_cast<std::size_t>(phase);
    return params_.phase_skew_s[static_cast<std::size_t>(divider_state_)][p] +
           params_.phase_trim_s[codes.ptrim[p] % ptrim_codes] - params_.phase_trim_s[ptrim_mid];
}

long Line::sampled_symbol(long index, unsigned dly) const
{
    return index + std::lround(sample_offset(dly) / params_.ui_s);
}

std::array<bool, 3> Line::decide(int lane, double t, int phase, const SlicerCodes& codes)
{
    t += phase_lag(phase, codes);
    if (params_.jitter_s > 0.0)
        t += params_.jitter_s * gauss_(random_);
    double y = input(lane, t);
    if (params_.noise_v > 0.0)
        y += params_.noise_v * gauss_(random_);

    std::array<bool, 3> decision{};
    for (int k = 0; k < slicers_per_phase; ++k) {
        const int s = 3 * phase + k;
        const double threshold = thr_volts(params_, codes.thr[s]) + params_.offsets_v[lane][s] +
                                 trim_volts(params_, codes.trim[s]);
        decision[k] = y > threshold;
    }
    return decision;
}

}  // namespace model
