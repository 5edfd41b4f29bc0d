#pragma once

#include <array>
#include <random>
#include <vector>

#include "model/params.hpp"

namespace model {

struct SlicerCodes {
    std::array<unsigned, slicers> trim{};
    std::array<unsigned, slicers> thr{};
    unsigned dly = 0;
    std::array<unsigned, phases> ptrim{ptrim_mid, ptrim_mid, ptrim_mid, ptrim_mid};
};

// the eight lines and their slicers
class Line {
public:
    explicit Line(const Params& params);

    void send(int lane, long index, double amplitude, int level);
    long sent(int lane) const { return last_[lane]; }

    double input(int lane, double t) const;
    double sample_offset(unsigned dly) const;
    double sample_time(long index, unsigned dly) const;
    double phase_lag(int phase, const SlicerCodes& codes) const;
    long sampled_symbol(long index, unsigned dly) const;
    double amplitude(int lane, long index) const;
    int level(int lane, long index) const;

    std::array<bool, 3> decide(int lane, double t, int phase, const SlicerCodes& codes);

    const Params& params() const { return params_; }
    void move_sampling(double seconds) { params_.t0_s += seconds; }
    void set_noise(double volts) { params_.noise_v = volts; }
    void set_divider_state(int state) { divider_state_ = state & 1; }
    int divider_state() const { return divider_state_; }

private:
    static constexpr long depth = 16384;
    Params params_;
    double cursor_s_;
    int divider_state_ = 0;
    std::array<std::vector<double>, lanes> symbols_;
    std::array<std::vector<int>, lanes> levels_;
    std::array<long, lanes> last_;
    std::mt19937_64 random_;
    std::normal_distribution<double> gauss_{0.0, 1.0};
};

int level_index(unsigned b1, unsigned b0);
unsigned gray_of_level(int index);

}  // namespace model
