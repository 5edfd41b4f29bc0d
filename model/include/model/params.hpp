#pragma once

#include <array>
#include <cstdint>
#include <string>
#include <vector>

namespace model {

constexpr int lanes = 8;
constexpr int phases = 4;
constexpr int slicers_per_phase = 3;
constexpr int slicers = phases * slicers_per_phase;
constexpr int delay_codes = 128;
constexpr int symbols_per_word = 32;
constexpr int thr_bits = 7;
constexpr int trim_bits = 6;
constexpr int ptrim_bits = 5;
constexpr int ptrim_codes = 1 << ptrim_bits;
constexpr unsigned ptrim_mid = ptrim_codes / 2;

struct Response {
    double start_s = 0.0;
    double step_s = 0.0;
    std::vector<double> values_v;

    double at(double t) const;
    double end_s() const { return start_s + step_s * static_cast<double>(values_v.size() - 1); }
    double peak_s() const;
};

struct Wake {
    int bias_words = 0;
    int clock_path_words = 0;
    int lane_rx_words = 0;
    int driver_words = 0;
};

struct Params {
    std::string source;
    double ui_s = 40e-12;
    std::array<Response, phases> pulses;
    std::array<Response, 2> crosstalk;
    std::array<long, 2> neighbour_shift_symbols{};
    std::array<double, 4> levels{};
    double thr_lsb_v = 0.0;
    double trim_lsb_v = 0.0;
    std::array<std::array<double, slicers>, lanes> offsets_v{};
    std::array<double, delay_codes> delay_s{};
    double t0_s = 0.0;
    std::array<std::array<double, phases>, 2> phase_skew_s{};
    std::array<double, ptrim_codes> phase_trim_s{};
    double noise_v = 0.0;
    double jitter_s = 0.0;
    double ref_clock_ppm = 0.0;
    std::uint64_t seed = 1;
    Wake wake;
};

Params read_params(const std::string& path);
Params parse_params(const std::string& text);

int signed_code(unsigned code, int bits);
double thr_volts(const Params& params, unsigned code);
double trim_volts(const Params& params, unsigned code);

// die_b's LEVEL code: the +3 level at driver 0's pulse peak, averaged over the four drivers, in
// threshold steps, 1 to 127
unsigned level_code(const Params& params);

}  // namespace model
